# Runner probe for a listed case that passes

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

test probe-fixed-pass {a plain case that passes} -body {
    expr {2 * 3}
} -result 6

test probe-fixed {a listed case that has been fixed} -body {
    expr {0.64}
} -result 0.64

cleanupTests
