# Runner probe: listed misses that crash

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

test probe-pass {a plain case that passes} -body {
    expr {1 + 1}
} -result 2

test probe-wrong {a listed case that gives a wrong result} -body {
    expr {0.71}
} -result 0.64

test probe-missing-file {a listed case whose input is missing} -body {
    error "cannot read the extraction rules"
} -result 1

test probe-unknown-command {a listed case that calls an unknown command} -body {
    nokit_search 16
} -result 15.12

test probe-setup-error {a listed case whose set-up fails} -setup {
    open /nonexistent/nokit.rules
} -body {
    expr {1}
} -result 2

test probe-expected-error-crash {a listed case that expects a refusal and crashes instead} -body {
    nokit_check 1000.01
} -returnCodes error -result {x is 1000.01, outside -1000 to 1000}

cleanupTests
