# Runner probe for a case whose clean-up fails

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

test probe-cleanup-pass {a plain case that passes} -body {
    expr {2 * 3}
} -result 6

test probe-cleanup {a case that passes but cannot close its scratch file} -body {
    expr {1}
} -cleanup {
    close nokit_channel
} -result 1

cleanupTests
