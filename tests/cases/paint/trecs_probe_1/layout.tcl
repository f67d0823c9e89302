set width 1.38

foreach x {0.2 0.4} {
    if {$x > 0.3} {
        box $x 1 0.3 2
    }
}
