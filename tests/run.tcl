# delta-zeros test runner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# Read the listed misses
set misses [dict create]
set misses_file [file join $here misses]
if {[file exists $misses_file]} {
    set handle [open $misses_file]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            puts "misses: line without a reason: $line"
            exit 1
        }
        dict set misses $name $reason
    }
    close $handle
}

set passed 0
set failed 0
set missed 0
set seen [dict create]

# Run one test file in its own interpreter and read its results
proc run_file {file} {
    global passed failed missed misses seen
    puts "running [file tail $file]"
    set command [list [info nameofexecutable] $file -verbose pe]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 0]
    } else {
        set status OK
    }

    set results [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            dict set results $name pass
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            dict set results $name fail
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            dict set results $name skip
        }
    }

    # A file that did not finish counts as one failure
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total npass nskip nfail]} {
        puts "  FAIL [file tail $file]: the file did not finish ($status)"
        puts [join [lrange [split $output \n] end-15 end] \n]
        incr failed
        return
    }
    if {$nskip > 0} {
        puts "  FAIL [file tail $file]: $nskip tests were skipped"
        incr failed $nskip
    }

    dict for {name result} $results {
        dict set seen $name 1
        set listed [dict exists $misses $name]
        if {$result eq "pass" && !$listed} {
            puts "  pass $name"
            incr passed
        } elseif {$result eq "pass"} {
            puts "  FAIL $name: passes but is listed in tests/misses"
            incr failed
        } elseif {$result eq "fail" && $listed} {
            puts "  miss $name: [dict get $misses $name]"
            incr missed
        } elseif {$result eq "fail"} {
            puts "  FAIL $name"
            incr failed
        }
    }
    if {$nfail > 0 && $nfail > [llength [lsearch -all [dict values $results] fail]]} {
        puts [join [lrange [split $output \n] 0 40] \n]
    }
}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap pattern $argv {file join $here $pattern}]
}
foreach file $files {
    run_file $file
    flush stdout
}

# A listed miss that no file ran is stale
dict for {name reason} $misses {
    if {![dict exists $seen $name] && ![llength $argv]} {
        puts "  FAIL $name: listed in tests/misses but no test has that name"
        incr failed
    }
}

puts "$missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
