# The platform's tapcell puts the first tap one distance into each row, so a row shorter than
# that distance gets none. Taps therefore also serve as the endcaps at both ends of every row.
tapcell -distance 14 -tapcell_master $::env(TAP_CELL_NAME) -endcap_master $::env(TAP_CELL_NAME)
