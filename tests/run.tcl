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

set passed 0
set failed 0
set missed 0
set seen [dict create]

# Read the listed misses
# A line without a reason fails the run, but its name stays listed, so that its
# case is still judged as a miss and not reported twice.
set misses [dict create]
if {[file exists $misses_file]} {
    set handle [open $misses_file]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            set name $line
            set reason "no reason given"
            puts "  FAIL $name: listed in tests/misses without a reason"
            incr failed
        }
        dict set misses $name $reason
    }
}

# Name the kind of a failure from its block: a wrong result, or an error in
# the body, the set-up or the clean-up
proc failure_kind {block} {
    if {[regexp -line {^---- Test setup failed} $block]} {
        return setup
    }
    if {[regexp -line {^---- (Test generated|errorInfo:|Error testing)} $block]} {
        return error
    }
    if {[regexp -line {^---- Test cleanup failed} $block]} {
        return cleanup
    }
    return fail
}

# Read tcltest's lines into a list of name, result and detail
# A failure's block opens with "==== NAME DESCRIPTION FAILED" and closes with
# "==== NAME FAILED". Both can hold spaces, so the name is taken from the
# closing line, which must begin the opening one.
proc read_results {output} {
    set results {}
    set header ""
    set block ""
    foreach line [split $output \n] {
        if {$header ne ""} {
            if {[regexp {^==== (.+) FAILED$} $line -> name] && [string first "$name " $header] == 0} {
                lappend results $name [failure_kind $block] ""
                set header ""
            } else {
                append block $line \n
            }
        } elseif {[regexp {^==== (.+) FAILED$} $line -> header]} {
            set block ""
        } elseif {[regexp {^\+\+\+\+ (.+) PASSED$} $line -> name]} {
            lappend results $name pass ""
        } elseif {[regexp {^\+\+\+\+ (.+?) SKIPPED: (.*)$} $line -> name reason]} {
            lappend results $name skip $reason
        }
    }
    return $results
}

# Print the lines of a file's output, indented apart from the runner's own
proc print_output {lines} {
    foreach line $lines {
        puts "    $line"
    }
}

# Run one test file in its own interpreter and judge its results
proc run_file {file} {
    global passed failed missed misses seen
    set tail [file tail $file]
    puts "running $tail"
    set command [list [info nameofexecutable] $file -verbose pes]
    set status "exit code 0"
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status "exit code [lindex $code 2]"
        } else {
            set status $code
        }
    }
    set results [read_results $output]

    # Judge each case
    set count [dict create pass 0 fail 0 skip 0]
    foreach {name result detail} $results {
        dict set seen $name 1
        dict incr count [expr {$result in {pass skip} ? $result : "fail"}]
        set listed [dict exists $misses $name]
        switch -- $result,$listed {
            pass,0 {
                puts "  pass $name"
                incr passed
                continue
            }
            fail,1 {
                puts "  miss $name: [dict get $misses $name]"
                incr missed
                continue
            }
            pass,1 {
                set why "passes but is listed in tests/misses"
            }
            fail,0 {
                set why "gave a wrong result"
            }
            skip,0 - skip,1 {
                set why "was skipped ($detail)"
            }
            error,0 {
                set why "raised an error"
            }
            setup,0 {
                set why "its set-up failed"
            }
            cleanup,0 {
                set why "its clean-up failed"
            }
            default {
                set why "listed in tests/misses, but it raised an error instead of giving a wrong result"
            }
        }
        puts "  FAIL $name: $why"
        incr failed
    }

    # Fail a file that stopped before tcltest's summary
    set totals [regexp -all -inline -line {:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $output]
    if {![llength $totals]} {
        puts "  FAIL $tail: the file stopped before its summary ($status)"
        print_output [lrange [split $output \n] end-15 end]
        incr failed
        return
    }

    # Fail a file that ran no cases
    lassign [lrange $totals end-3 end] ntotal npass nskip nfail
    if {$ntotal == 0} {
        puts "  FAIL $tail: the file ran no cases"
        incr failed
    }

    # Compare the cases read with tcltest's own tally
    # Every case tcltest counted but the runner did not read counts as one failure.
    set unread 0
    foreach {result number} [list pass $npass skip $nskip fail $nfail] {
        incr unread [expr {max(0, $number - [dict get $count $result])}]
    }
    if {$npass != [dict get $count pass] || $nskip != [dict get $count skip] || $nfail != [dict get $count fail]} {
        puts "  FAIL $tail: tcltest counted $npass passed, $nskip skipped and $nfail failed,\
            but the runner read [dict get $count pass], [dict get $count skip] and [dict get $count fail]"
        print_output [lrange [split $output \n] 0 40]
        incr failed [expr {max(1, $unread)}]

        # Take back the passes that tcltest did not count
        # Anything in the file can print a pass line, so only tcltest's tally is trusted.
        incr passed [expr {min(0, $npass - [dict get $count pass])}]
    }
}

# Take the first word of a test command, with its brackets and braces whole
proc first_word {text} {
    if {[string index $text 0] eq "\""} {
        return [string range $text 0 [string first "\"" $text 1]]
    }
    set depth 0
    set word ""
    foreach char [split $text ""] {
        if {$depth == 0 && [string is space $char]} break
        switch -- $char {
            "\[" - "\{" {incr depth}
            "\]" - "\}" {incr depth -1}
        }
        append word $char
    }
    return $word
}

# Collect the test names that a file defines, as glob patterns
# A name built from variables or commands matches any text in their place.
proc defined_names {file} {
    set patterns {}
    if {![file readable $file]} {
        return $patterns
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    foreach {- rest} [regexp -all -inline -line {^\s*test\s+(.*)$} $text] {
        set word [first_word $rest]
        if {[string index $word 0] eq "\{"} {
            lappend patterns [string range $word 1 end-1]
            continue
        }
        set word [string trim $word \"]
        while {[regsub -all {\[[^][]*\]} $word * word]} {}
        regsub -all {\$(\{[^\}]*\}|[\w:]+(\([^)]*\))?)} $word * word
        lappend patterns $word
    }
    return $patterns
}

# Tell whether any pattern of a list matches a name
proc matches_any {patterns name} {
    foreach pattern $patterns {
        if {[string match $pattern $name]} {
            return 1
        }
    }
    return 0
}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap pattern $argv {file join $here $pattern}]
}
foreach file $files {
    run_file $file
    flush stdout
}

# Sort the names that the test files define by whether their file ran
set ran [lmap file $files {file normalize $file}]
set ran_names {}
set other_names {}
foreach file [lsort -unique [concat [glob -nocomplain -directory $here *.test] $ran]] {
    if {$file in $ran} {
        lappend ran_names {*}[defined_names $file]
    } else {
        lappend other_names {*}[defined_names $file]
    }
}

# Fail a listed miss that no test ran
# With file arguments the other files did not run, so only a name that one of
# them defines is left alone. A name that a file which ran defines is a case
# that was never reached, as in dead code.
dict for {name reason} $misses {
    if {[dict exists $seen $name]} continue
    if {[matches_any $ran_names $name]} {
        puts "  FAIL $name: listed in tests/misses, but its case did not run"
        incr failed
    } elseif {![matches_any $other_names $name]} {
        puts "  FAIL $name: listed in tests/misses but no test has that name"
        incr failed
    }
}

puts "$missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
