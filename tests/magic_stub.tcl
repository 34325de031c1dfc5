# Magic commands recorded instead of drawn

set ::drawn {}
set ::stub_box {0 0 0 0}

foreach command {paint erase label port getcell gds cellname load select findlabel property} {
    proc ::$command {args} [format {lappend ::drawn [list %s {*}$args]; return ""} $command]
}

proc ::box {args} {
    if {[lindex $args 0] eq "values" && [llength $args] == 5} {
        set ::stub_box [lmap value [lrange $args 1 end] {string map {um ""} $value}]
    }
    return $::stub_box
}

proc reset_drawn {} {
    set ::drawn {}
}

proc painted_layers {} {
    lsort -unique [lmap call $::drawn {
        if {[lindex $call 0] ne "paint"} continue
        lindex $call 1
    }]
}
