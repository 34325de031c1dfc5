# Equalizer bench session

package require Tcl 8.6
package require deltazeros::model
package require deltazeros::figures

namespace eval dz::session {
    variable channel {}
    variable runs 0
    variable limit 100
    variable folder {}
    variable points {}
    variable bench_parameters {}
    variable vdd 1.5
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable osdi {psp103 psp103_nqs r3_cmc mosvar}
    variable sweep {ac dec 40 100meg 60g}
    variable cascade_sweep {ac dec 60 100meg 60g}
    variable cascade_limit 50
    variable trim_sweep {ac dec 20 1g 60g}
    variable probes {
        stage1 {(v(xdut.xlp.s1p)-v(xdut.xlp.s1n))/(v(inp)-v(inn))}
        base {(v(xdut.xhp.bp)-v(xdut.xhp.bn))/(v(inp)-v(inn))}
    }
}

# Read a whole file or stop with its name
proc dz::session::read_text {path} {
    if {[catch {open $path} handle]} {
        error "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# Take one value of the environment that signoff sets
proc dz::session::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set; run the bench under signoff, or set it as signoff would"
    }
    return $env($name)
}

# Names of the subcircuits that a netlist defines
proc dz::session::subcircuits {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# Build the run's deck: signoff's header and netlist, then the bench's own
# lines, without its copies of the cells and without its control block
proc dz::session::deck {bench_file header_file netlist_file {extra {}}} {
    set netlist [dz::session::read_text $netlist_file]
    set bench [dz::session::read_text $bench_file]
    set defined [dz::session::subcircuits $netlist]
    if {"equalizer" ni $defined} {
        error "$netlist_file has no .subckt equalizer"
    }

    set lines [split $bench \n]
    set title [string trim [lindex $lines 0]]
    if {$title eq "" || [string index $title 0] eq "."} {
        error "$bench_file does not begin with a title line"
    }
    set body {}
    set skipping 0
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [regexp -inline {^\s*(\S*)} $line] 1]]
        if {$skipping} {
            if {$word eq ".ends" || $word eq ".endc"} {
                set skipping 0
            }
            continue
        }
        if {$word eq ".subckt"} {
            set name [string tolower [lindex $line 1]]
            if {$name in $defined} {
                set skipping 1
                continue
            }
        }
        if {$word eq ".control"} {
            set skipping 1
            continue
        }
        if {$word eq ".end"} continue
        lappend body $line
    }
    if {![llength [lsearch -all -regexp $body {(?i)^\s*xdut\s}]]} {
        error "$bench_file has no instance xdut"
    }
    join [list $title ".include $header_file" ".include $netlist_file" {*}$body {*}$extra ".end"] \n
}

# Find the kit's ngspice folder, as the Makefile does
proc dz::session::kit {folder} {
    global env
    set pdk_root /opt/pdk
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        set pdk_root $env(PDK_ROOT)
    }
    file join $pdk_root ihp-sg13g2 libs.tech ngspice $folder
}

# Write a header for a run outside signoff, with the corner's libraries
proc dz::session::corner_header {path corner vdd} {
    set models [dz::session::kit models]
    dict with corner {}
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "* [file rootname [file tail $path]]"
    puts $handle ".lib $models/cornerMOSlv.lib mos_$mos"
    puts $handle ".lib $models/cornerRES.lib res_$res"
    puts $handle ".lib $models/cornerCAP.lib cap_$cap"
    puts $handle ".lib $models/cornerHBT.lib hbt_$hbt"
    puts $handle ".temp $temp"
    puts $handle ".param vdd=$vdd"
    close $handle
    return $path
}

# Start ngspice on a deck in a run folder, reading commands from a pipe
proc dz::session::start {deck_text run_folder} {
    variable channel
    variable folder
    variable osdi
    variable runs
    file mkdir $run_folder
    set folder [file normalize $run_folder]
    set kit [dz::session::kit osdi]
    foreach model $osdi {
        if {![file readable [file join $kit $model.osdi]]} {
            error "cannot read the kit's model [file join $kit $model.osdi]"
        }
    }
    set handle [open [file join $folder .spiceinit] w]

    # Keep ngspice to one thread. It ignores OMP_NUM_THREADS and runs two by
    # default, whose spinning made a run 30 times slower when two shared two cores.
    puts $handle "set num_threads=1"
    foreach model $osdi {
        puts $handle "osdi '[file join $kit $model.osdi]'"
    }
    close $handle
    set handle [open [file join $folder run.spice] w]
    puts $handle $deck_text
    close $handle

    set here [pwd]
    cd $folder
    set channel [open "|stdbuf -oL ngspice -p run.spice 2>@1" r+]
    cd $here
    fconfigure $channel -buffering line
    set runs 0

    # Load and check the circuit with one operating point
    dz::session::command op
    return $folder
}

# Send one command and return its output. An error line stops the bench,
# because a run that ngspice refused has no figures.
proc dz::session::command {text} {
    variable channel
    variable folder
    puts $channel $text
    puts $channel "echo @@done"
    set output {}
    while {1} {
        if {[gets $channel line] < 0} {
            set log [file join $folder ngspice.log]
            dz::session::save_log $log [join $output \n]
            error "ngspice ended during '$text' (see $log)"
        }
        if {$line eq "@@done"} break
        lappend output $line
    }
    set bad [lsearch -all -inline -regexp $output {(?i)^\s*error|aborted|assumes default}]
    if {[llength $bad]} {
        error "ngspice failed on '$text': [string trim [lindex $bad 0]]"
    }
    join $output \n
}

proc dz::session::save_log {path text} {
    set handle [open $path a]
    puts $handle $text
    close $handle
}

proc dz::session::stop {} {
    variable channel
    variable points
    if {$points ne ""} {
        catch {close $points}
        set points {}
    }
    if {$channel eq ""} return
    catch {puts $channel quit}
    catch {close $channel}
    set channel {}
}

# Drive the code inputs of one word at CMOS levels
proc dz::session::set_code {prefix bits code} {
    variable vdd
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
        error "set_code: $prefix code '$code' is outside 0 to [expr {(1 << $bits) - 1}]"
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        dz::session::command [format "alter v%s%d dc=%g" $prefix $bit [expr {(($code >> $bit) & 1) * $vdd}]]
    }
}

proc dz::session::set_itune {itune} {
    dz::session::command [format "alter vitune dc=%g" $itune]
}

# Read the band of an AC analysis line: start and stop in Hz, and the least
# last frequency that still covers the band, one step under the stop. ngspice
# runs a garbled line with default values and only a warning, so the line is
# checked here first.
proc dz::session::analysis_band {text} {
    set value {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?(meg|[fpnumkgt])?$}
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set fields [regexp -all -inline {\S+} $text]
    if {[llength $fields] != 5 || [string tolower [lindex $fields 0]] ne "ac"} {
        error "'$text' is not an AC analysis of the form 'ac dec|oct|lin POINTS START STOP'"
    }
    lassign $fields - kind points start stop
    set kind [string tolower $kind]
    if {$kind ni {dec oct lin}} {
        error "'$text' has the sweep type '$kind', not dec, oct or lin"
    }
    if {![regexp {^[0-9]+$} $points] || [scan $points %d] < 1} {
        error "'$text' asks for '$points' points, not a whole number of at least 1"
    }
    set points [scan $points %d]
    set band [dict create]
    foreach {name field} [list start $start stop $stop] {
        if {![regexp -nocase $value $field -> mantissa exponent suffix]} {
            error "'$text' has the $name frequency '$field', which is not a number"
        }
        set hertz [expr {double("$mantissa$exponent")}]
        if {$suffix ne ""} {
            set hertz [expr {$hertz * [dict get $scales [string tolower $suffix]]}]
        }
        if {$hertz <= 0.0} {
            error "'$text' has the $name frequency '$field', which is not above zero"
        }
        dict set band $name $hertz
    }
    dict with band {}

    # Take one point at one frequency, else a rising band
    if {$kind eq "lin" && $points == 1} {
        if {$start != $stop} {
            error "'$text' asks for one point between two frequencies"
        }
    } elseif {$start >= $stop} {
        error "'$text' starts at or above its stop frequency"
    }
    switch -- $kind {
        dec {dict set band last_from [expr {$stop / pow(10.0, 1.0 / $points)}]}
        oct {dict set band last_from [expr {$stop / pow(2.0, 1.0 / $points)}]}
        lin {dict set band last_from $stop}
    }
    return $band
}

# Check that a sweep ran from its start frequency to within one step of its stop
proc dz::session::check_band {text band first last} {
    dict with band {}
    set tolerance 1e-6
    if {![string is double -strict $first] || ![string is double -strict $last] ||
        abs($first - $start) > $tolerance * $start ||
        $last < $last_from * (1 - $tolerance) || $last > $stop * (1 + $tolerance)} {
        error [format "'%s' ran from %s to %s Hz, not from %g to %g Hz" $text $first $last $start $stop]
    }
}

# Run one AC sweep and write each named expression to its file
proc dz::session::ac {outputs {analysis {}}} {
    variable sweep
    variable runs
    variable limit
    if {$runs >= $limit} {
        error "the bench has used its $limit AC runs"
    }
    if {$analysis eq ""} {
        set analysis $sweep
    }
    set band [dz::session::analysis_band $analysis]
    dz::session::command $analysis
    incr runs

    # Read the sweep's lowest and highest frequency
    dz::session::command "let dz_first = vecmin(real(frequency))"
    dz::session::command "let dz_last = vecmax(real(frequency))"
    set output [dz::session::command "print dz_first dz_last"]
    set first {}
    set last {}
    regexp -line {^\s*dz_first\s*=\s*(\S+)} $output -> first
    regexp -line {^\s*dz_last\s*=\s*(\S+)} $output -> last
    dz::session::check_band $analysis $band $first $last

    # Write each output
    foreach {file expression} $outputs {
        dz::session::command "let dz_out = $expression"
        dz::session::command "wrdata $file dz_out"
    }
}

# Read a wrdata file into samples {f_ghz re im}
proc dz::session::samples {file} {
    variable folder
    set samples {}
    foreach sample [dz::fit::read_response [file join $folder $file]] {
        lappend samples $sample
    }
    return $samples
}

# Take a parameter of the bench that signoff may set (a row's "at"): the
# value of SIGNOFF_<NAME>, which must be a positive number, or "" where it is
# not set
proc dz::session::parameter {name} {
    global env
    set variable SIGNOFF_[string toupper $name]
    if {![info exists env($variable)]} {
        return {}
    }
    set value $env($variable)
    if {![dz::figures::is_number $value] || $value <= 0} {
        error "$variable is '$value', which is not a positive number"
    }
    return [expr {double($value)}]
}

# Put each value of a dict NAME -> VALUE on the deck's one ".param NAME=..."
# line; a value "" keeps the line's own. signoff's header defines the same
# names before the bench, and ngspice takes the last definition, so the
# bench's own line must carry signoff's value. Returns {deck values}.
proc dz::session::set_parameters {deck parameters} {
    set lines [split $deck \n]
    set values [dict create]
    dict for {name value} $parameters {
        set pattern "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$"
        set found [lsearch -all -nocase -regexp $lines $pattern]
        if {[llength $found] != 1} {
            error "the bench has [llength $found] lines '.param $name=VALUE' where one is expected"
        }
        set index [lindex $found 0]
        regexp -nocase $pattern [lindex $lines $index] -> own
        if {![dz::figures::is_number $own] || $own <= 0} {
            error "the bench's '.param $name=$own' is not a positive number"
        }
        if {$value eq ""} {
            set value [expr {double($own)}]
        }
        lset lines $index ".param $name=$value"
        dict set values $name $value
    }
    list [join $lines \n] $values
}

# Open the run that signoff asked for: its deck, its folder and its supply.
# Each name of parameters is a bench parameter that a row may set; the values
# taken are kept in dz::session::bench_parameters.
proc dz::session::begin {bench_file {extra {}} {parameters {}}} {
    variable vdd
    variable bench_parameters
    set run_folder [dz::session::environment SIGNOFF_DIR]
    set vdd [dz::session::environment SIGNOFF_VDD]
    set deck [dz::session::deck $bench_file [dz::session::environment SIGNOFF_HEADER] \
        [dz::session::environment SIGNOFF_NETLIST] $extra]
    set wanted [dict create]
    foreach name $parameters {
        dict set wanted $name [dz::session::parameter $name]
    }
    lassign [dz::session::set_parameters $deck $wanted] deck bench_parameters
    dz::session::start $deck $run_folder
}

# Run one setting of Z and ITUNE, write its response and list it in points.txt
proc dz::session::run_point {stem expression code itune} {
    variable folder
    variable points
    if {$points eq ""} {
        set points [open [file join $folder points.txt] w]
        puts $points "# z_code itune_ua file"
    }
    set file [format "%s_z%02d_i%.4f.dat" $stem $code $itune]
    dz::session::set_code z 5 $code
    dz::session::set_itune $itune
    dz::session::ac [list $file $expression]
    puts $points "$code $itune $file"
    flush $points
    return $file
}

# Say where the trim landed
proc dz::session::describe_trim {trim} {
    format "trimmed P to code %d: stage-1 pole %.4g GHz against %.4g GHz" \
        [dict get $trim code] [dict get $trim pole] [dict get $trim target]
}

# Measure the stage-1 pole at the P code that is set, into one file
proc dz::session::stage1_measure {file} {
    variable probes
    variable trim_sweep
    dz::session::ac [list $file [dict get $probes stage1]] $trim_sweep
    dz::figures::real_pole [dz::session::samples $file]
}

# Measure the stage-1 pole at one P code
proc dz::session::stage1_pole {code} {
    dz::session::set_code p 4 $code
    dz::session::stage1_measure trim_stage1_p$code.dat
}

# Trim P onto the passive network's pole, probing both nodes
proc dz::session::trim {} {
    variable probes
    variable trim_sweep
    dz::session::ac [list trim_base.dat [dict get $probes base]] $trim_sweep
    set target [dz::figures::real_pole [dz::session::samples trim_base.dat]]
    set result [dz::figures::trim_code dz::session::stage1_pole $target 0 15]
    dz::session::set_code p 4 [dict get $result code]
    dz::session::confirm_trim $result
    dict set result target $target
    return $result
}

# Probe stage 1 again at the P code that is set, and hold its pole to the
# trim's within 0.1%, so that a bench never runs on a code it did not report
proc dz::session::confirm_trim {result} {
    set pole [dz::session::stage1_measure trim_stage1_final.dat]
    set reported [dict get $result pole]
    if {abs($pole - $reported) > 1e-3 * $reported} {
        error [format "the stage-1 pole reads %.4g GHz after the trim, not the %.4g GHz of P code %d" \
            $pole $reported [dict get $result code]]
    }
    return $pole
}

# Impedance of the summing node to a differential current at ITUNE 0, the
# input held quiet; the deck needs "Iout OUTP OUTN dc 0 ac 0". Leaves the
# input driven again and the current source off.
proc dz::session::output_impedance {} {
    dz::session::set_itune 0
    dz::session::command "alter vin ac=0"
    dz::session::command "alter iout ac=1"
    dz::session::ac [list zout.dat {v(outn)-v(outp)}]
    dz::session::command "alter iout ac=0"
    dz::session::command "alter vin ac=0.5"
    dz::session::samples zout.dat
}

# Sweep the cascade densely enough for its peak, and hold a bench that
# calibrates it to 50 AC runs: the P trim's 7 and its check, the coarse pass's
# 27 and the bisection's 12, 47 in all, with three to spare
proc dz::session::cascade_runs {} {
    variable sweep
    variable limit
    variable cascade_sweep
    variable cascade_limit
    set sweep $cascade_sweep
    set limit $cascade_limit
}

# Trim, calibrate the cascade and set the chosen setting. Returns a dict of
# the trim, every setting measured and the chosen one.
proc dz::session::calibrate {{report puts}} {
    set trim [dz::session::trim]
    {*}$report [dz::session::describe_trim $trim]
    set settings [dz::figures::calibrate dz::session::measure_cascade $dz::figures::calibration_codes \
        $dz::figures::calibration_itunes $dz::figures::calibration_steps $report]
    set chosen [dz::figures::choose $settings]
    dz::session::set_code z 5 [dict get $chosen z_code]
    dz::session::set_itune [dict get $chosen itune_ua]
    {*}$report [format "chose Z code %d, ITUNE %g uA" [dict get $chosen z_code] [dict get $chosen itune_ua]]
    dict create trim $trim settings $settings chosen $chosen
}

# Measure the cascade at one setting
proc dz::session::measure_cascade {code itune} {
    set file [dz::session::run_point cascade {v(light)} $code $itune]
    dz::figures::bandwidth [dz::session::samples $file]
}

# Set the temperature of the runs that follow, in degrees C
proc dz::session::set_temperature {celsius} {
    if {![dz::figures::is_number $celsius]} {
        error "set_temperature: '$celsius' is not a number"
    }
    dz::session::command "option temp=$celsius"
}

# Run one transient and write each named expression to its file, as pairs
# of time and value. The run must reach its stop time.
proc dz::session::transient {step stop outputs} {
    foreach {name value} [list step $step stop $stop] {
        if {![dz::figures::is_number $value] || $value <= 0} {
            error "transient: the $name time '$value' is not a positive number of seconds"
        }
    }
    # Send the times in full, and hold the end to the seven digits that
    # print gives
    dz::session::command [format "tran %.12g %.12g 0 %.12g" $step $stop $step]
    set output [dz::session::command "print vecmax(time)"]
    if {![regexp -line {=\s*(\S+)\s*$} $output -> last] || ![dz::figures::is_number $last] ||
        $last < $stop * (1 - 1e-6)} {
        error "the transient stopped before [format %g $stop] s: $output"
    }
    foreach {file expression} $outputs {
        dz::session::command "let dz_out = $expression"
        dz::session::command "wrdata $file dz_out"
    }
}

# Read a wrdata file of a transient into {t v} pairs
proc dz::session::waveform {file} {
    variable folder
    set path [file join $folder $file]
    set pairs {}
    foreach line [split [dz::session::read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![dz::figures::is_number [lindex $fields 0]] ||
            ![dz::figures::is_number [lindex $fields 1]]} {
            error "$path has a line that is not a time and a value: '$line'"
        }
        lappend pairs $fields
    }
    if {[llength $pairs] < 2} {
        error "$path holds fewer than two samples"
    }
    return $pairs
}

package provide deltazeros::session 0.1
