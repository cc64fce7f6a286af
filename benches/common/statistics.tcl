# Mean, sample sigma, lowest and highest of a list of numbers.
proc statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values]/double($count)}]
    set square 0.0
    foreach value $values {set square [expr {$square + ($value - $mean)**2}]}
    set sigma [expr {sqrt($square/($count - 1))}]
    return [list $mean $sigma [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}
