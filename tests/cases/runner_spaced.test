# Runner probe for a failing case with spaces in its name

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

test probe-spaced-pass {a plain case that passes} -body {
    expr {2 * 3}
} -result 6

test {probe spaced wrong} {an unlisted case that gives a wrong result} -body {
    expr {0.71}
} -result 0.64

cleanupTests
