# Runner probe for an unlisted case that raises an error

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

test probe-error-pass {a plain case that passes} -body {
    expr {2 * 3}
} -result 6

test probe-error {an unlisted case whose rules are missing} -body {
    error "cannot read the nokit extraction rules"
} -result 1

cleanupTests
