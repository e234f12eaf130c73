* One static state: DC operating point, VPWR current and each output's voltage.
@ALTER_INPUTS@
op
let ivpwr = vpwr#branch
echo @V @ID@ ivpwr $&ivpwr@OUTPUTS@
destroy all
