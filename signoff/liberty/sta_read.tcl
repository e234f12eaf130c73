# OpenSTA read gate (Library specification, §8): read one Liberty file, list what was read.
# Run by sta_read.py as `sta -no_init -no_splash -exit sta_read.tcl` with LIBERTY_FILE set;
# sta_read.py reads the verdict from this output (OpenSTA exits 0 after an error).
set f $env(LIBERTY_FILE)
set before {}  ;# a fresh OpenSTA holds no library
if {[catch {read_liberty $f} err]} {
  puts "STA_READ_ERROR $err"
  exit 1
}
set new {}
foreach l [get_libs *] {
  if {[lsearch -exact $before $l] < 0} { lappend new $l }
}
foreach l $new {
  set name [get_name $l]
  set cells {}
  foreach c [get_lib_cells $name/*] { lappend cells [get_name $c] }
  puts "STA_READ_LIB $name [llength $cells] [join $cells ,]"
}
puts "STA_READ_DONE [llength $new]"
