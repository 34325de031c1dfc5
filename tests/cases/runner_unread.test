# Runner probe for a failure that tcltest counts but does not print

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

test probe-unread-pass {a plain case that passes} -body {
    expr {2 * 3}
} -result 6

# Send one failure's report nowhere, so that only tcltest's tally shows it
tcltest::configure -outfile /dev/null
test probe-unread-wrong {a case whose wrong result is not printed} -body {
    expr {0.71}
} -result 0.64
tcltest::configure -outfile stdout

cleanupTests
