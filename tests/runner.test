# Test runner

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Run the runner on the probe with its own misses and return its exit code and lines
proc run_probe {} {
    set command [list [info nameofexecutable] [file join $::root tests run.tcl] \
        -misses [file join $::root tests cases runner_misses] cases/runner_probe.test]
    set code [catch {exec {*}$command 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code [split $output \n]
}

puts "running the runner on tests/cases/runner_probe.test"
lassign [run_probe] probe_code probe_lines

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

test runner-misses-missing {a misses file that cannot be read stops the runner} -body {
    set code [catch {exec [info nameofexecutable] [file join $root tests run.tcl] -misses [file join $root tests cases nokit_misses] 2>@1} output]
    list $code [lindex [split $output \n] 0]
} -match glob -result {1 {run.tcl: cannot read */tests/cases/nokit_misses}}

cleanupTests
