package require tcltest 2.5
namespace import tcltest::*

cleanupTests
