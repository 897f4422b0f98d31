# Tests of the notch finder on an analytic series RLC notch with known centre and depth.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl notch.tcl]

# A series R-L-C from a node to ground, driven through Rs: H = Z / (Z + Rs).
# The least |H| lies exactly at w0 = 1/sqrt(LC), where |H| = R / (R + Rs).
set R 3.0
set Rs 125.0
set L 29e-9
set f0 2.44e9
set C [expr {1.0 / (pow(2 * acos(-1) * $f0, 2) * $L)}]

proc rlc {f} {
    global R Rs L C
    set w [expr {2 * acos(-1) * $f}]
    set x [expr {$w * $L - 1.0 / ($w * $C)}]
    return [expr {hypot($R, $x) / hypot($R + $Rs, $x)}]
}
# sweep from fa to fb in n points; the frequencies need not fall on the centre
proc sweep {fa fb n} {
    set f {}
    set h {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$fa + ($fb - $fa) * $i / ($n - 1)}]
        lappend f $x
        lappend h [rlc $x]
    }
    return [list $f $h]
}
lassign [sweep 1.5e9 4.5e9 301] F H
set Fd [lreverse $F]
set Hd [lreverse $H]
set min_db [expr {20 * log10($R / ($R + $Rs))}]
set ref_db [expr {20 * log10([rlc 4e9])}]

test notch-1.1 {centre of an RLC notch, ascending sweep, within 0.02%} -body {
    set c [dict get [notch::find $F $H] centre]
    expr {abs($c / $f0 - 1) < 2e-4}
} -result 1

test notch-1.2 {centre of an RLC notch, descending sweep, same as ascending} -body {
    set a [dict get [notch::find $F $H] centre]
    set d [dict get [notch::find $Fd $Hd] centre]
    expr {abs($a - $d) < 1e-3 && abs($d / $f0 - 1) < 2e-4}
} -result 1

test notch-1.3 {depth at the centre, R/(R+Rs), within 0.2 dB, both orders} -body {
    set a [dict get [notch::find $F $H] min_db]
    set d [dict get [notch::find $Fd $Hd] min_db]
    list [expr {abs($a - $min_db) < 0.2}] [expr {abs($d - $min_db) < 0.2}]
} -result {1 1}

test notch-1.4 {depth against the 4 GHz reference, both orders} -body {
    set want [expr {$ref_db - $min_db}]
    list [expr {abs([notch::depth $F $H 4e9] - $want) < 0.2}] \
        [expr {abs([notch::depth $Fd $Hd 4e9] - $want) < 0.2}]
} -result {1 1}

test notch-1.5 {centre between sweep points: a coarse sweep offset from the centre} -body {
    lassign [sweep 2.0017e9 2.9017e9 31] f h
    set c [dict get [notch::find $f $h] centre]
    expr {abs($c / $f0 - 1) < 2e-3}
} -result 1

test notch-2.1 {rejection over 2.40-2.48 GHz against a dense evaluation, both orders} -body {
    set worst -1e9
    for {set i 0} {$i <= 800} {incr i} {
        set g [expr {20 * log10([rlc [expr {2.40e9 + 0.08e9 * $i / 800}]])}]
        if {$g > $worst} { set worst $g }
    }
    set want [expr {$ref_db - $worst}]
    list [expr {abs([notch::rejection $F $H 4e9 2.40e9 2.48e9] - $want) < 0.1}] \
        [expr {abs([notch::rejection $Fd $Hd 4e9 2.48e9 2.40e9] - $want) < 0.1}]
} -result {1 1}

test notch-2.2 {gain between points is interpolated, and equal in both orders} -body {
    set a [notch::gain_db $F $H 3.333e9]
    set d [notch::gain_db $Fd $Hd 3.333e9]
    list [expr {abs($a - $d) < 1e-12}] [expr {abs($a - 20 * log10([rlc 3.333e9])) < 0.01}]
} -result {1 1}

test notch-2.3 {complex points are taken as magnitudes} -body {
    set hc {}
    foreach h $H { lappend hc [list [expr {$h * 0.6}] [expr {$h * 0.8}]] }
    expr {abs([dict get [notch::find $F $hc] centre] - [dict get [notch::find $F $H] centre]) < 1e-3}
} -result 1

test notch-3.1 {a minimum at the end of the sweep is no notch} -body {
    lassign [sweep 2.6e9 4.0e9 50] f h
    notch::find $f $h
} -returnCodes error -match glob -result {*sweep's end*}

test notch-3.2 {unequal lists fail} -body {
    notch::find {1 2 3} {1 2}
} -returnCodes error -match glob -result {*3 frequencies against 2 magnitudes*}

test notch-3.3 {a frequency given twice fails} -body {
    notch::find {1e9 2e9 2e9 3e9} {1 0.5 0.4 1}
} -returnCodes error -match glob -result {*given twice*}

test notch-3.4 {a reference outside the sweep fails} -body {
    notch::gain_db $F $H 5e9
} -returnCodes error -match glob -result {*outside the sweep*}

test notch-3.5 {a zero magnitude fails} -body {
    notch::find {1e9 2e9 3e9} {1 0 1}
} -returnCodes error -match glob -result {*positive magnitude*}

cleanupTests
