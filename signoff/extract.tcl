# Magic extraction of one cell, once, written twice: the LVS netlist (devices only) and the
# simulation netlist (every parasitic capacitance kept: cthresh 0). Both are flat.
# Run from signoff/extract.sh, which checks the completion line (Magic exits 0 on script errors).
#   env IR_CELL, IR_LAYDIR (folder with the cell's .mag), IR_OUT (folder for ext/ and pex/)
set cell $env(IR_CELL)
set out $env(IR_OUT)
file mkdir $out/ext $out/pex
cd $env(IR_LAYDIR)
load $cell -silent
select top cell
extract path $out/pex
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -p $out/pex -o $out/ext/$cell.spice
ext2spice cthresh 0
ext2spice -p $out/pex -o $out/pex/$cell.spice
puts "irowretarget: extracted $cell"
quit -noprompt
