# Runner probe for a listed case without a reason

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

test probe-noreason-pass {a plain case that passes} -body {
    expr {2 * 3}
} -result 6

test probe-noreason-wrong {a listed case that gives a wrong result} -body {
    expr {0.71}
} -result 0.64

cleanupTests
