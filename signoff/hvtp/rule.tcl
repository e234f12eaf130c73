# Reads one named rule of the kit's layout rules for the HVTP gate (signoff/hvtp/hvtp.py):
#   tclsh rule.tcl RULES_FILE NAME
# sources the rules file (retarget/rules.tcl), takes the rule from its dict ir::rules and prints
#   value V       its value in um
#   kit_rule R    the kit's rule it stands for
# A rules file that does not source, no dict ir::rules, or no rule NAME is an error (exit 1),
# never a default.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh rule.tcl RULES_FILE NAME"
    exit 1
}
lassign $argv file name
if {[catch {source $file} msg]} {
    puts stderr "rules file $file: $msg"
    exit 1
}
if {![info exists ::ir::rules] || [catch {dict size $::ir::rules}]} {
    puts stderr "rules file $file: no dict ir::rules"
    exit 1
}
if {![dict exists $::ir::rules $name]} {
    puts stderr "rules file $file: no rule named $name"
    exit 1
}
set r [dict get $::ir::rules $name]
if {[catch {llength $r} n] || $n != 2} {
    puts stderr "rules file $file: rule $name {$r}: expected {VALUE KIT_RULE}"
    exit 1
}
puts "value [lindex $r 0]"
puts "kit_rule [lindex $r 1]"
