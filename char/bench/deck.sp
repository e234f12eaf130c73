* irowretarget characterizer bench: @CELL@ at @CORNER@ (models loaded once per session)
* Supplies (spec, §7): VPWR = VPB = VDD, VGND = VNB = 0. Each input is a PWL source whose
* points the session rewrites with `alter`; each output has a load capacitor likewise.
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.option noinit
* A junction gmin of 1e-12 S would leak as much as the devices themselves at 1.8 V.
.option gmin=1e-18
vpwr n_vpwr 0 @VDD@
vpb n_vpb 0 @VDD@
vgnd n_vgnd 0 0
vnb n_vnb 0 0
@INPUTS@
@LOADS@
xdut @PORTS@ @CELL@
.end
