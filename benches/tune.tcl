# tune: the trap's tuning over its 32 codes, in both calm states, at the trim code g by the AC
# rule (sim::g_by_ac: the g whose notch at code 16 lies nearest 2.44 GHz).
#
# notch  The whole circuit, AC 0.8-6.0 GHz in 5 MHz steps, at every code with calm low and high
#        (sim::notch_scan). The centre of each notch is found by the notch finder (a parabola in
#        |H|^2 through the least point and its neighbours). Prints f0_ghz, f16_ghz, f31_ghz,
#        halfspan_pct = (f(0) - f(31)) / (f(0) + f(31)), step_max_pct and step_mean_pct (the
#        relative step between adjacent codes), calm_shift_pct (the largest
#        |f(calm high) / f(calm low) - 1| over the 32 codes), best_code (the least gain at
#        2.44 GHz with calm low) and calm_shift_best_pct (at the best code). A code with no notch
#        in the sweep is counted in codes_without_notch, and the figures that need it are not
#        printed.
# The notch under the calibration tone is the tone bench's, and the trap's net resistance the
# rnet bench's.
set root [pwd]
source [file join $root tcl raw.tcl]
source [file join $root tcl notch.tcl]
source [file join $root tcl sim.tcl]

sim::setup
set g [lindex [sim::g_by_ac] 0]
sim::figure g $g

# A code with no notch inside the sweep leaves its centre out; the figures that need it are then
# not printed (their rows get no value) and codes_without_notch counts them.
set missing {}
foreach calm {0 1} {
    set codes($calm) [sim::notch_scan $g $calm]
    for {set k 0} {$k < 32} {incr k} {
        set c [lindex $codes($calm) $k]
        if {[dict exists $c centre]} {
            set centre($calm,$k) [dict get $c centre]
        } else {
            puts "tune: code $k, calm $calm: [dict get $c no_notch]"
            lappend missing "$k/$calm"
        }
    }
}
sim::figure codes_without_notch [llength $missing]
proc have {args} {
    foreach key $args {
        if {![info exists ::centre($key)]} {
            return 0
        }
    }
    return 1
}
set best [sim::least_g244 $codes(0)]
sim::figure best_code $best
foreach k {0 16 31} {
    if {[have 0,$k]} {
        sim::figure f${k}_ghz [expr {$centre(0,$k) / 1e9}]
    }
}
if {[have 0,0 0,31]} {
    sim::figure halfspan_pct [expr {100.0 * ($centre(0,0) - $centre(0,31)) / ($centre(0,0) + $centre(0,31))}]
}
if {[llength $missing] == 0} {
    set steps {}
    set shift_max 0
    for {set k 0} {$k < 32} {incr k} {
        if {$k < 31} {
            lappend steps [expr {100.0 * ($centre(0,$k) - $centre(0,[expr {$k + 1}])) / $centre(0,$k)}]
        }
        set shift_max [expr {max($shift_max, 100.0 * abs($centre(1,$k) / $centre(0,$k) - 1))}]
    }
    sim::figure step_max_pct [tcl::mathfunc::max {*}$steps]
    sim::figure step_min_pct [tcl::mathfunc::min {*}$steps]
    sim::figure step_mean_pct [expr {[::tcl::mathop::+ {*}$steps] / 31.0}]
    sim::figure calm_shift_pct $shift_max
} else {
    puts "tune: steps and calm_shift_pct not measured: no notch at code/calm [join $missing {, }]"
}
if {[have 0,$best 1,$best]} {
    sim::figure calm_shift_best_pct [expr {100.0 * abs($centre(1,$best) / $centre(0,$best) - 1)}]
}
