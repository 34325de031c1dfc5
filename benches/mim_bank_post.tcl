# MiM bank figures of a run folder

# Stop on input that cannot be read
proc stop {message} {
    puts stderr "mim_bank_post: $message"
    exit 1
}

# Take plain decimal numbers only, so that inf, hex and garbled digits are refused
proc is_number {value} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] && abs($value) < 1e300}
}

if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    stop "usage: tclsh benches/mim_bank_post.tcl \[DIR\], or SIGNOFF_DIR set"
}

# Read one line for each code from the run's log
set log [file join $folder run.log]
if {[catch {open $log} handle]} {
    stop "cannot read $log"
}
set text [read $handle]
close $handle
set codes [dict create]
foreach line [split $text \n] {
    if {![regexp {^\s*code\s+(\S+):\s+c_ff\s+(\S+)\s+q\s+(\S+)\s*$} $line -> code capacitance quality]} continue
    if {![string is integer -strict $code] || $code < 0} {
        stop "code '$code' in $log is not a code"
    }
    if {[dict exists $codes $code]} {
        stop "code $code appears twice in $log"
    }
    if {![is_number $capacitance]} {
        stop "the capacitance of code $code is '$capacitance', which is not a number"
    }

    # Let nan through as a Q without a value. A negative Q means a negative real
    # part, power flowing out of a passive bank, so the deck or the model is wrong.
    if {[regexp -nocase {^[-+]?nan$} $quality]} {
        set quality nan
    } elseif {![is_number $quality]} {
        stop "the Q of code $code is '$quality', which is not a number"
    } elseif {$quality < 0} {
        stop "the Q of code $code is $quality: the admittance has a negative real part, which a passive bank cannot have"
    }
    dict set codes $code [dict create c_ff $capacitance q $quality]
}
set count [dict size $codes]
if {$count < 2 || ($count & ($count - 1)) != 0} {
    stop "$log holds $count codes, where a power of two from 2 up is expected"
}
for {set code 0} {$code < $count} {incr code} {
    if {![dict exists $codes $code]} {
        stop "code $code is missing from $log"
    }
}
puts "read $count codes from $log"

# Print each code, then the range, the steps and the Q of the largest code
set values {}
for {set code 0} {$code < $count} {incr code} {
    set capacitance [dict get $codes $code c_ff]
    lappend values $capacitance
    puts [format "c_code%d_ff = %.4f" $code $capacitance]
}
set steps {}
for {set code 1} {$code < $count} {incr code} {
    lappend steps [expr {[lindex $values $code] - [lindex $values $code-1]}]
}
set last [expr {$count - 1}]
puts [format "c_min_ff = %.4f" [lindex $values 0]]
puts [format "c_max_ff = %.4f" [lindex $values end]]
puts [format "lsb_ff = %.4f" [expr {([lindex $values end] - [lindex $values 0]) / $last}]]
puts [format "step_min_ff = %.4f" [tcl::mathfunc::min {*}$steps]]
puts [format "step_max_ff = %.4f" [tcl::mathfunc::max {*}$steps]]
set quality [dict get $codes $last q]
if {$quality eq "nan"} {
    puts "q_max_code has no value: ngspice gave nan for the Q of code $last"
} else {
    puts [format "q_max_code = %.3f" $quality]
}
exit 0
