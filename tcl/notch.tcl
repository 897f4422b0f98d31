# notch.tcl: a notch's centre and depth, and the rejection over a band, from a sweep.
#
# A sweep is two lists: frequencies (Hz, in either order) and magnitudes |H| (linear, or
# {re im} pairs, which are turned into magnitudes). Gains are 20 log10 |H|.
#
#   notch::find F H             -> dict centre (Hz), min_db, index
#       The discrete minimum and its two neighbours are fitted with a parabola in |H|^2,
#       which is what a series resonance gives near its centre:
#       |H|^2 ~ (R^2 + (2 L w0 d)^2) / ((R + Rs)^2 + ...), quadratic in the detuning d.
#       The vertex is the centre and its value the depth. A minimum at either end of the
#       sweep is an error: the notch is not inside it.
#   notch::gain_db F H FX       -> gain at FX, linear in dB between the points around it
#   notch::band_max_db F H F1 F2 -> the largest gain over [F1, F2], band edges interpolated
#   notch::rejection F H FREF F1 F2 -> gain(FREF) less the largest gain over [F1, F2], dB
#   notch::depth F H FREF       -> gain(FREF) less the notch's gain at its centre, dB
#
# Every procedure raises an error for an empty or unequal pair of lists, a frequency given
# twice, a non-positive magnitude, and a frequency outside the sweep.

namespace eval notch {
    namespace export find gain_db band_max_db rejection depth
}

proc notch::Fail {msg} {
    return -code error -errorcode [list NOTCH] "notch: $msg"
}

# Sorted {f mag} pairs, ascending in f.
proc notch::Sweep {freqs mags} {
    if {[llength $freqs] == 0 || [llength $freqs] != [llength $mags]} {
        Fail "[llength $freqs] frequencies against [llength $mags] magnitudes"
    }
    set pairs {}
    foreach f $freqs m $mags {
        if {[llength $m] == 2} {
            lassign $m re im
            set m [expr {hypot($re, $im)}]
        }
        if {![string is double -strict $f] || ![string is double -strict $m]} {
            Fail "non-numeric point '$f' '$m'"
        }
        if {$m <= 0} {
            Fail "magnitude $m at $f Hz: a gain in dB needs a positive magnitude"
        }
        lappend pairs [list [expr {double($f)}] [expr {double($m)}]]
    }
    set pairs [lsort -real -index 0 $pairs]
    for {set i 1} {$i < [llength $pairs]} {incr i} {
        if {[lindex $pairs $i 0] == [lindex $pairs [expr {$i - 1}] 0]} {
            Fail "frequency [lindex $pairs $i 0] Hz given twice"
        }
    }
    return $pairs
}

proc notch::Db {m} {
    return [expr {20.0 * log10($m)}]
}

proc notch::find {freqs mags} {
    set s [Sweep $freqs $mags]
    set n [llength $s]
    if {$n < 3} {
        Fail "a notch needs at least 3 points, got $n"
    }
    set imin 0
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $s $i 1] < [lindex $s $imin 1]} {
            set imin $i
        }
    }
    if {$imin == 0 || $imin == $n - 1} {
        Fail "the least gain lies at the sweep's end ([lindex $s $imin 0] Hz): no notch inside it"
    }
    lassign [lindex $s [expr {$imin - 1}]] x0 m0
    lassign [lindex $s $imin] x1 m1
    lassign [lindex $s [expr {$imin + 1}]] x2 m2
    # parabola through (x, |H|^2), x taken from x1 for conditioning
    set a0 [expr {$x0 - $x1}]
    set a2 [expr {$x2 - $x1}]
    set y0 [expr {$m0 * $m0}]
    set y1 [expr {$m1 * $m1}]
    set y2 [expr {$m2 * $m2}]
    # y = y1 + b x + c x^2 through the two outer points
    set det [expr {$a0 * $a2 * ($a2 - $a0)}]
    set b [expr {(($y0 - $y1) * $a2 * $a2 - ($y2 - $y1) * $a0 * $a0) / $det}]
    set c [expr {(($y2 - $y1) * $a0 - ($y0 - $y1) * $a2) / $det}]
    if {$c <= 0} {
        Fail "no minimum in the parabola at [lindex $s $imin 0] Hz"
    }
    set xv [expr {-$b / (2.0 * $c)}]
    set yv [expr {$y1 + $b * $xv + $c * $xv * $xv}]
    if {$yv <= 0} {
        # a notch deeper than the sampling resolves: keep the sampled minimum
        set yv $y1
    }
    return [dict create centre [expr {$x1 + $xv}] min_db [expr {10.0 * log10($yv)}] index $imin]
}

proc notch::gain_db {freqs mags fx} {
    set s [Sweep $freqs $mags]
    set n [llength $s]
    if {$fx < [lindex $s 0 0] || $fx > [lindex $s end 0]} {
        Fail "$fx Hz lies outside the sweep [lindex $s 0 0]..[lindex $s end 0] Hz"
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lindex $s $i] fa ma
        lassign [lindex $s [expr {$i + 1}]] fb mb
        if {$fx >= $fa && $fx <= $fb} {
            set t [expr {($fx - $fa) / ($fb - $fa)}]
            return [expr {(1.0 - $t) * [Db $ma] + $t * [Db $mb]}]
        }
    }
    return [Db [lindex $s end 1]]
}

proc notch::band_max_db {freqs mags f1 f2} {
    if {$f1 > $f2} {
        lassign [list $f2 $f1] f1 f2
    }
    set best [gain_db $freqs $mags $f1]
    set g2 [gain_db $freqs $mags $f2]
    if {$g2 > $best} {
        set best $g2
    }
    foreach p [Sweep $freqs $mags] {
        lassign $p f m
        if {$f > $f1 && $f < $f2 && [Db $m] > $best} {
            set best [Db $m]
        }
    }
    return $best
}

proc notch::rejection {freqs mags fref f1 f2} {
    return [expr {[gain_db $freqs $mags $fref] - [band_max_db $freqs $mags $f1 $f2]}]
}

proc notch::depth {freqs mags fref} {
    set n [find $freqs $mags]
    return [expr {[gain_db $freqs $mags $fref] - [dict get $n min_db]}]
}
