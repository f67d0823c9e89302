package require tcltest 2.5
namespace import tcltest::*

test runner-stop-1.1 {passes before the file stops} -body {
    expr {2 * 2}
} -result 4

error "the file stops here"
