# Runner probe for a skipped case

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

test probe-skip-pass {a plain case that passes} -body {
    expr {2 * 3}
} -result 6

test probe-skip {a case that needs a kit that is not installed} -constraints nokitInstalled -body {
    expr {1}
} -result 1

cleanupTests
