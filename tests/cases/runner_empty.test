# Runner probe for a file without cases

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

cleanupTests
