# delta-zeros test runner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# Take another misses file when asked, for the runner's own tests
set misses_file [file join $here misses]
if {[lindex $argv 0] eq "-misses"} {
    if {[llength $argv] < 2} {
        puts "run.tcl: -misses needs a file"
        exit 1
    }
    set misses_file [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
    if {![file readable $misses_file]} {
        puts "run.tcl: cannot read $misses_file"
        exit 1
    }
}

# Read the listed misses
set misses [dict create]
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

# Tell whether a failure's block says that the case raised an error, or that
# its set-up or clean-up failed
proc is_error {block} {
    regexp -line {^---- (Test generated error|Test setup failed|Test cleanup failed|errorInfo)} $block
}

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

    # Tell a failure by a wrong result from one by an error, which tcltest
    # reports inside the failure's block
    set results [dict create]
    set block ""
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            dict set results $name pass
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            dict set results $name [expr {[is_error $block] ? "error" : "fail"}]
            set block ""
        } elseif {[regexp {^==== \S+ .* FAILED$} $line]} {
            set block ""
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            dict set results $name skip
        } else {
            append block $line \n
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

    set reasons {
        "pass 1" ": passes but is listed in tests/misses"
        "fail 0" ""
        "error 1" ": listed in tests/misses, but it raised an error instead of giving a wrong result"
        "error 0" ": raised an error"
    }
    dict for {name result} $results {
        dict set seen $name 1
        set listed [dict exists $misses $name]
        if {$result eq "pass" && !$listed} {
            puts "  pass $name"
            incr passed
        } elseif {$result eq "fail" && $listed} {
            puts "  miss $name: [dict get $misses $name]"
            incr missed
        } elseif {$result ne "skip"} {
            puts "  FAIL $name[dict get $reasons "$result $listed"]"
            incr failed
        }
    }
    set counted [llength [lsearch -all -regexp [dict values $results] {^(fail|error)$}]]
    if {$nfail > 0 && $nfail > $counted} {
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
