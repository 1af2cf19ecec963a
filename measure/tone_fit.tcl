namespace eval tone_fit {}

# Least-squares fit of a cos(angle) + b sin(angle) + c to the values; returns a and b.
proc tone_fit::fit {angles values} {
    if {[llength $angles] != [llength $values]} {
        error "tone_fit: [llength $angles] angles against [llength $values] values"
    }
    foreach name {cc cs c ss s one vc vs v} { set sum($name) 0.0 }
    foreach angle $angles value $values {
        set cosine [expr {cos($angle)}]
        set sine [expr {sin($angle)}]
        set sum(cc) [expr {$sum(cc) + $cosine*$cosine}]
        set sum(cs) [expr {$sum(cs) + $cosine*$sine}]
        set sum(c) [expr {$sum(c) + $cosine}]
        set sum(ss) [expr {$sum(ss) + $sine*$sine}]
        set sum(s) [expr {$sum(s) + $sine}]
        set sum(one) [expr {$sum(one) + 1.0}]
        set sum(vc) [expr {$sum(vc) + $value*$cosine}]
        set sum(vs) [expr {$sum(vs) + $value*$sine}]
        set sum(v) [expr {$sum(v) + $value}]
    }

    # normal equations, by Cramer's rule
    set matrix [list [list $sum(cc) $sum(cs) $sum(c)] [list $sum(cs) $sum(ss) $sum(s)] [list $sum(c) $sum(s) $sum(one)]]
    set right [list $sum(vc) $sum(vs) $sum(v)]
    set determinant [determinant $matrix]
    if {$sum(one) < 3 || abs($determinant) < 1e-9*$sum(one)**3} {
        error "tone_fit: the angles do not determine a tone"
    }
    set result {}
    foreach column {0 1} {
        set replaced {}
        foreach row $matrix entry $right {
            lappend replaced [lreplace $row $column $column $entry]
        }
        lappend result [expr {[determinant $replaced]/$determinant}]
    }
    return $result
}

proc tone_fit::determinant {matrix} {
    lassign $matrix first second third
    lassign $first a b c
    lassign $second d e f
    lassign $third g h i
    return [expr {$a*($e*$i - $f*$h) - $b*($d*$i - $f*$g) + $c*($d*$h - $e*$g)}]
}
