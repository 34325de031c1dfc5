# Runner probe with one passing case

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

test probe-clean-pass {a plain case that passes} -body {
    expr {2 * 3}
} -result 6

cleanupTests
