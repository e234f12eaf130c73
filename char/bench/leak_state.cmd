* One static input state: DC operating point, VPWR current.
@ALTER_INPUTS@
op
let ivpwr = vpwr#branch
echo @V @ID@ ivpwr $&ivpwr
destroy all
