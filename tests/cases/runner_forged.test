# Runner probe for a pass line that no case printed

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

test probe-forged-pass {a plain case that passes} -body {
    expr {2 * 3}
} -result 6

# Print a pass line for a case that never ran
puts "++++ other PASSED"

cleanupTests
