# Test runner

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Run the runner on one probe file with its own misses and return its exit code and lines
proc run_probe {misses probe} {
    puts "running the runner on tests/cases/$probe with tests/cases/$misses"
    set command [list [info nameofexecutable] [file join $::root tests run.tcl] \
        -misses [file join $::root tests cases $misses] cases/$probe]
    set code [catch {exec {*}$command 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code [split $output \n]
}

lassign [run_probe runner_misses runner_probe.test] probe_code probe_lines

# Pick the runner's line for one case
proc probe_line {name} {
    lsearch -inline -regexp $::probe_lines "^  \\S+ ${name}(:|\$)"
}

test runner-listed-wrong-result {a listed case with a wrong result is a miss} -body {
    probe_line probe-wrong
} -result {  miss probe-wrong: the probe's wrong result}

test runner-listed-missing-file {a listed case that raises an error is a failure} -body {
    probe_line probe-missing-file
} -result {  FAIL probe-missing-file: listed in tests/misses, but it raised an error instead of giving a wrong result}

test runner-listed-unknown-command {a listed case that calls an unknown command is a failure} -body {
    probe_line probe-unknown-command
} -result {  FAIL probe-unknown-command: listed in tests/misses, but it raised an error instead of giving a wrong result}

test runner-listed-setup-error {a listed case whose set-up fails is a failure} -body {
    probe_line probe-setup-error
} -result {  FAIL probe-setup-error: listed in tests/misses, but it raised an error instead of giving a wrong result}

test runner-listed-expected-error-crash {a listed case that expects an error and crashes is a failure} -body {
    probe_line probe-expected-error-crash
} -match glob -result {  FAIL probe-expected-error-crash*}

test runner-probe-pass {an unlisted case that passes is counted} -body {
    probe_line probe-pass
} -result {  pass probe-pass}

test runner-probe-exit {the probe's run fails, with its one pass counted} -body {
    list $probe_code [regexp -inline {^\d+ passed} [lindex $probe_lines end]]
} -result {1 {{1 passed}}}

# Run each fault alone, next to a passing case, and one clean run
set fault_runs {
    clean runner_clean_misses runner_clean.test
    error runner_clean_misses runner_error.test
    skip runner_clean_misses runner_skip.test
    early runner_clean_misses runner_early.test
    spaced runner_clean_misses runner_spaced.test
    stale runner_stale_misses runner_clean.test
    fixed runner_fixed_misses runner_fixed.test
    noreason runner_noreason_misses runner_noreason.test
    cleanup runner_clean_misses runner_cleanup.test
    unread runner_clean_misses runner_unread.test
    forged runner_clean_misses runner_forged.test
    empty runner_clean_misses runner_empty.test
    dead runner_dead_misses runner_dead.test
    elsewhere runner_elsewhere_misses runner_clean.test
    pattern runner_pattern_misses runner_clean.test
}
foreach {fault misses probe} $fault_runs {
    set fault_result($fault) [run_probe $misses $probe]
}

# Give a run's exit code, whether it holds a line, and its closing tally
proc fault_check {fault line} {
    lassign $::fault_result($fault) code lines
    list $code [expr {$line in $lines}] [lindex $lines end]
}

test runner-clean-run {a file that passes, with no misses, gives a clean run} -body {
    lassign $fault_result(clean) code lines
    list $code [lrange $lines end-2 end]
} -result {0 {{  pass probe-clean-pass} {0 listed misses} {1 passed, 0 failed}}}

test runner-unlisted-error {an unlisted case that raises an error is a failure} -body {
    fault_check error {  FAIL probe-error: raised an error}
} -result {1 1 {1 passed, 1 failed}}

test runner-skipped-case {a skipped case is a failure} -body {
    fault_check skip {  FAIL probe-skip: was skipped (nokitInstalled)}
} -result {1 1 {1 passed, 1 failed}}

test runner-early-stop {a file that stops before its summary is a failure} -body {
    fault_check early {  FAIL runner_early.test: the file stopped before its summary (exit code 1)}
} -result {1 1 {1 passed, 1 failed}}

test runner-spaced-name {a failing case with spaces in its name is read as a failure} -body {
    fault_check spaced {  FAIL probe spaced wrong: gave a wrong result}
} -result {1 1 {1 passed, 1 failed}}

test runner-stale-miss {a listed miss that no test file defines is a failure} -body {
    fault_check stale {  FAIL probe-nokit-case: listed in tests/misses but no test has that name}
} -result {1 1 {1 passed, 1 failed}}

test runner-listed-pass {a listed miss whose case passes is a failure} -body {
    fault_check fixed {  FAIL probe-fixed: passes but is listed in tests/misses}
} -result {1 1 {1 passed, 1 failed}}

test runner-miss-without-reason {a listed miss without a reason is a failure} -body {
    fault_check noreason {  FAIL probe-noreason-wrong: listed in tests/misses without a reason}
} -result {1 1 {1 passed, 1 failed}}

test runner-cleanup-error {a case whose clean-up fails is a failure} -body {
    fault_check cleanup {  FAIL probe-cleanup: its clean-up failed}
} -result {1 1 {1 passed, 1 failed}}

test runner-unread-failure {a failure that tcltest counted and the runner did not read is a failure} -body {
    fault_check unread {  FAIL runner_unread.test: tcltest counted 1 passed, 0 skipped and 1 failed, but the runner read 1, 0 and 0}
} -result {1 1 {1 passed, 1 failed}}

test runner-forged-pass {a pass line that no case printed fails the file and adds no pass} -body {
    fault_check forged {  FAIL runner_forged.test: tcltest counted 1 passed, 0 skipped and 0 failed, but the runner read 2, 0 and 0}
} -result {1 1 {1 passed, 1 failed}}

test runner-empty-file {a file that runs no cases is a failure} -body {
    fault_check empty {  FAIL runner_empty.test: the file ran no cases}
} -result {1 1 {0 passed, 1 failed}}

test runner-dead-miss {a listed miss whose case did not run in a file that ran is a failure} -body {
    fault_check dead {  FAIL probe-dead-wrong: listed in tests/misses, but its case did not run}
} -result {1 1 {1 passed, 1 failed}}

test runner-miss-elsewhere {a listed miss of a file that was not run is left alone} -body {
    lassign $fault_result(elsewhere) code lines
    list $code [lrange $lines end-2 end]
} -result {0 {{  pass probe-clean-pass} {0 listed misses} {1 passed, 0 failed}}}

# This case is named from a variable, so the runner reads its name as the
# pattern runner-named-*, which the listed name must match
foreach kind {pattern} {
    test runner-named-$kind {a listed miss of a file that was not run, named there from a variable, is left alone} -body {
        lassign $fault_result(pattern) code lines
        list $code [lrange $lines end-2 end]
    } -result {0 {{  pass probe-clean-pass} {0 listed misses} {1 passed, 0 failed}}}
}

test runner-misses-missing {a misses file that cannot be read stops the runner} -body {
    set code [catch {exec [info nameofexecutable] [file join $root tests run.tcl] -misses [file join $root tests cases nokit_misses] 2>@1} output]
    list $code [lindex [split $output \n] 0]
} -match glob -result {1 {run.tcl: cannot read */tests/cases/nokit_misses}}

cleanupTests
