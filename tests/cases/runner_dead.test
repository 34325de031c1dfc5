# Runner probe for a listed case that never runs

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

test probe-dead-pass {a plain case that passes} -body {
    expr {2 * 3}
} -result 6

# Leave a listed case in dead code
if {0} {
    test probe-dead-wrong {a listed case that gives a wrong result} -body {
        expr {0.71}
    } -result 0.64
}

cleanupTests
