package require tcltest 2.5
namespace import ::tcltest::*

# globals that the runner's own state once shared
set failures {}
set broken {}
set results {}
set unlisted {}
set listed {clobber-1}

test clobber-1 "fails on purpose" -body { expr {1 + 1} } -result 3
test clobber-2 "passes" -body { expr {1 + 1} } -result 2
cleanupTests
