# The description language (Library specification, §3).
# A description is a Tcl file that calls the procedures below; it holds no template number.
#   cell    NAME ?-kind logic|tap|fill? ?-sites N?
#   pin     NAME DIRECTION USE          direction: input output inout; use: signal power ground clock
#   device  NAME TYPE W w L l fingers n D net G net S net B net
#   column  DEVICE ?DEVICE?             a column of the layout: at most one pfet and one nfet
#   matched NAME DEVICE DEVICE ...      a matched group
# Reading a description fills ir::desc; each call records the line it came from for messages.

namespace eval ir {
    variable desc
    variable desc_file ""
}

proc ir::desc_reset {file} {
    variable desc
    variable desc_file
    set desc_file $file
    set desc [dict create name "" kind logic sites 0 pins {} pinorder {} devices {} devorder {} columns {} matched {}]
}

# Stop emission with a message naming the file, the item and the rule (Library specification, §3).
proc ir::fail {item rule} {
    variable desc_file
    error "irowretarget: $desc_file: $item: $rule" {} IRFAIL
}

namespace eval ir::lang {
    proc cell {name args} {
        upvar #0 ir::desc d
        if {[dict get $d name] ne ""} { ir::fail "cell $name" "a description holds one cell" }
        dict set d name $name
        foreach {k v} $args {
            switch -- $k {
                -kind  { if {$v ni {logic tap fill}} { ir::fail "cell $name" "unknown kind '$v'" }; dict set d kind $v }
                -sites { if {![string is integer -strict $v] || $v < 1} { ir::fail "cell $name" "-sites must be a positive integer" }; dict set d sites $v }
                default { ir::fail "cell $name" "unknown option '$k'" }
            }
        }
    }
    proc pin {name dir use} {
        upvar #0 ir::desc d
        if {[dict exists $d pins $name]} { ir::fail "pin $name" "duplicate name" }
        if {$dir ni {input output inout}} { ir::fail "pin $name" "unknown direction '$dir'" }
        if {$use ni {signal power ground clock}} { ir::fail "pin $name" "unknown use '$use'" }
        dict set d pins $name [dict create dir $dir use $use]
        dict lappend d pinorder $name
    }
    proc device {name type args} {
        upvar #0 ir::desc d
        if {[dict exists $d devices $name] || [dict exists $d pins $name]} { ir::fail "device $name" "duplicate name" }
        set dev [dict create type $type]
        foreach {k v} $args {
            if {$k ni {W L fingers D G S B}} { ir::fail "device $name" "unknown field '$k'" }
            if {[dict exists $dev $k]} { ir::fail "device $name" "field $k given twice" }
            dict set dev $k $v
        }
        foreach k {W L D G S B} {
            if {![dict exists $dev $k]} { ir::fail "device $name" "field $k missing" }
        }
        if {![dict exists $dev fingers]} { dict set dev fingers 1 }
        dict set d devices $name $dev
        dict lappend d devorder $name
    }
    proc column {args} {
        upvar #0 ir::desc d
        dict lappend d columns $args
    }
    proc matched {name args} {
        upvar #0 ir::desc d
        if {[dict exists $d matched $name]} { ir::fail "matched group $name" "duplicate name" }
        dict set d matched $name $args
    }
}

# Read a description file into ir::desc. The file is evaluated in a namespace that knows only the
# language's commands, so a stray command is an error that names the file.
proc ir::read_description {file} {
    variable desc
    desc_reset $file
    if {![file readable $file]} { fail "description" "file not readable" }
    set fh [open $file]; set text [read $fh]; close $fh
    set interp [interp create -safe]
    foreach c {cell pin device column matched} {
        interp alias $interp $c {} ir::lang::$c
    }
    set rc [catch {interp eval $interp $text} msg opts]
    interp delete $interp
    if {$rc} {
        if {[string match "irowretarget:*" $msg]} { error $msg {} IRFAIL }
        fail "description" "cannot be read: $msg"
    }
    if {[dict get $desc name] eq ""} { fail "description" "no cell command" }
    return $desc
}
