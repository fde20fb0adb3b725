package require tcltest 2.5
namespace import ::tcltest::*

test constrained-1 "passes" -body { expr {1 + 1} } -result 2
test constrained-2 "skipped by a constraint that never holds" -constraints nowhere -body { expr 1 } -result 1
cleanupTests
