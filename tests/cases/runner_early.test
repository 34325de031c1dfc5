# Runner probe for a file that stops early

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

test probe-early-pass {a plain case that passes} -body {
    expr {2 * 3}
} -result 6

package require nokit_package

test probe-early-late {a case that never runs} -body {
    expr {1}
} -result 1

cleanupTests
