# Model run folders for the post scripts

# The settings follow the test model of the equalizer: p1 36, p2 48 and
# z1 1 GHz, the Z code mapped geometrically onto z2 from 2.7 to 12.5 GHz and
# ITUNE from 0 to 100 uA mapped linearly onto A from 0.08 to 0.80. A z2 scale
# other than 1 stands for a changed degeneration resistor.
namespace eval cases {
    variable p1 36.0
    variable p2 48.0
    variable z1 1.0
}

proc cases::z2 {code {scale 1.0}} {
    expr {$scale * 2.7 * pow(12.5 / 2.7, $code / 31.0)}
}

proc cases::gain {itune} {
    expr {0.08 + 0.72 * $itune / 100.0}
}

proc cases::params {code itune {scale 1.0}} {
    variable p1
    variable p2
    variable z1
    dict create p1 $p1 p2 $p2 z1 $z1 z2 [cases::z2 $code $scale] A [cases::gain $itune]
}

# Sample frequencies as ngspice's "ac dec" gives them, in GHz
proc cases::frequencies {per_decade {low 0.1} {high 40.0}} {
    set frequencies {}
    set count [expr {int(floor($per_decade * log10($high / $low) + 1e-9))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend frequencies [expr {$low * pow(10.0, double($k) / $per_decade)}]
    }
    if {[lindex $frequencies end] < $high * (1 - 1e-9)} {
        lappend frequencies $high
    }
    return $frequencies
}

# Write a response as ngspice's wrdata does: Hz, real, imaginary
proc cases::write_wrdata {path response frequencies} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    foreach f $frequencies {
        lassign [{*}$response $f] re im
        puts $handle [format " %.8e  %.8e %.8e " [expr {$f * 1e9}] $re $im]
    }
    close $handle
}

# Write the equalizer responses of a Z and ITUNE grid with their points.txt
proc cases::write_tuning_run {folder codes itunes {scale 1.0} {per_decade 20}} {
    cases::write_run $folder eq $codes $itunes $per_decade \
        [list apply {{scale code itune} {
            list dz::eq::equalizer [cases::params $code $itune $scale]
        }} $scale]
}

# Write the cascade responses with the reference VCSEL and their points.txt
proc cases::write_cascade_run {folder codes itunes {per_decade 100}} {
    cases::write_run $folder cascade $codes $itunes $per_decade \
        {apply {{code itune} {
            list dz::eq::cascade [cases::params $code $itune] [dz::eq::reference_vcsel]
        }}}
}

# Write one response for each Z code and ITUNE, from a command that gives
# the response command of a setting
proc cases::write_run {folder prefix codes itunes per_decade response_of} {
    file mkdir $folder
    set frequencies [cases::frequencies $per_decade]
    set lines {}
    foreach code $codes {
        foreach itune $itunes {
            set name [format "%s_z%02d_i%s.txt" $prefix $code $itune]
            cases::write_wrdata [file join $folder $name] [{*}$response_of $code $itune] $frequencies
            lappend lines "$code $itune $name"
        }
    }
    cases::write_points $folder $lines
}

proc cases::write_points {folder lines} {
    set handle [open [file join $folder points.txt] w]
    puts $handle [join $lines \n]
    close $handle
}
