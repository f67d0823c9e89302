source [file join [file dirname [info script]] supplies.tcl]

set_voltage_domain -name CORE -power VPWR -ground VGND

define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 5.44 -offset 0 -followpins
# The met4 pitch is 10.88 um, not the platform's 27.14 um, so that a die of about 20 um
# carries straps of both supplies.
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 10.88 -offset 2.0
add_pdn_connect -grid grid -layers {met1 met4}
