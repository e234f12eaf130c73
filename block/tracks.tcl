# Reads one row template's OpenROAD set-up for block/tracks.py (Library specification, §4):
#   tclsh tracks.tcl TEMPLATE_FILE TEMPLATE
# sources the template file, takes the template with ir::templates::get and prints
#   height H
#   site NAME WIDTH HEIGHT
#   tracks LAYER xoffset V xpitch V yoffset V ypitch V      (one line per layer of its `tracks`)
# A missing key, a `tracks` that is not a dict of layers, or a layer without exactly the four
# keys xoffset xpitch yoffset ypitch is an error (exit 1), never a default.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tracks.tcl TEMPLATE_FILE TEMPLATE"
    exit 1
}
lassign $argv file name
if {[catch {source $file} msg]} {
    puts stderr "template file $file: $msg"
    exit 1
}
if {[catch {ir::templates::get $name} t]} {
    puts stderr "template $name: $t"
    exit 1
}
foreach key {height site tracks} {
    if {![dict exists $t $key]} {
        puts stderr "template $name: no key $key"
        exit 1
    }
}
set site [dict get $t site]
if {[llength $site] != 3} {
    puts stderr "template $name: site {$site}: expected {NAME WIDTH HEIGHT}"
    exit 1
}
puts "height [dict get $t height]"
puts "site [join $site]"
set tracks [dict get $t tracks]
if {[catch {dict size $tracks} n] || $n == 0} {
    puts stderr "template $name: tracks {$tracks}: expected {LAYER {xoffset V xpitch V yoffset V ypitch V} ...}"
    exit 1
}
set keys {xoffset xpitch yoffset ypitch}
dict for {layer v} $tracks {
    if {[catch {dict size $v} n] || $n != 4 || [lsort [dict keys $v]] ne [lsort $keys]} {
        puts stderr "template $name: tracks of $layer {$v}: expected exactly the keys $keys"
        exit 1
    }
    set line [list tracks $layer]
    foreach k $keys { lappend line $k [dict get $v $k] }
    puts [join $line]
}
