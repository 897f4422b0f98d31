# tune: the trap's tuning over its 32 codes, in both calm states, and its net resistance, at the
# trim code g by the AC rule (sim::g_by_ac: the g whose notch at code 16 lies nearest 2.44 GHz).
#
# 1. notch   The whole circuit, AC 0.8-6.0 GHz in 5 MHz steps, at every code with calm low and
#            high. The centre of each notch is found by the notch finder (a parabola in |H|^2
#            through the least point and its neighbours). Prints f0_ghz, f16_ghz, f31_ghz,
#            halfspan_pct = (f(0) - f(31)) / (f(0) + f(31)), step_max_pct and step_mean_pct
#            (the relative step between adjacent codes), calm_shift_pct (the largest
#            |f(calm high) / f(calm low) - 1| over the 32 codes) and calm_shift_best_pct (at the
#            best code, the least gain at 2.44 GHz with calm low). A code with no notch in the
#            sweep is counted in codes_without_notch, and the figures that need it are not printed.
# 2. tone    The whole circuit in calibration mode under the -15 dBm tone, at the small-signal
#            best code with calm high, the tone stepped over the notch: tone_shift_pct, the
#            notch's move under the tone (second review, case 1).
# 3. rnet    The bias block and the trap alone, driven at out by an AC current: Z = v(out).
#            At each code the series resonance is where Im Z crosses zero (interpolated); R_net
#            is Re Z there. Prints rnet_best_ohm (at the best code) and rnet_min_ohm (over the
#            codes), and z0_ohm at the best code, from the slope of Im Z: Z0 = (w / 2) dX/dw;
#            then R_net at the best code of g - 1 and of g + 1 (rnet_best_lo_ohm,
#            rnet_best_hi_ohm), where those trim codes exist (DR-22). codes_without_resonance
#            counts the codes where Im Z does not cross zero in the sweep.
set root [pwd]
source [file join $root tcl raw.tcl]
source [file join $root tcl notch.tcl]
source [file join $root tcl sim.tcl]

sim::setup
set vdd [sim::get vdd]
set g [lindex [sim::g_by_ac] 0]
sim::figure g $g

# ---- 1. the notch of the whole circuit at each code and calm state
set plots {}
foreach calm {0 1} {
    lappend plots {*}[sim::scan notch$calm "[sim::frame {vemf emf 0 dc 0 ac 1} {calm 0 0}]
[sim::code_sources 0 $calm][sim::g_sources $g]" "ac lin 1041 0.8e9 6.0e9"]
}
# A code with no notch inside the sweep leaves its centre out; the figures that need it are then
# not printed (their rows get no value) and codes_without_notch counts them.
set i 0
set missing {}
foreach calm {0 1} {
    for {set k 0} {$k < 32} {incr k} {
        set pl [lindex $plots $i]
        set f [sim::reals [raw::vector $pl frequency]]
        set h [sim::mags [raw::vector $pl v(out)]]
        if {[catch {notch::find $f $h} n]} {
            puts "tune: code $k, calm $calm: $n"
            lappend missing "$k/$calm"
        } else {
            set centre($calm,$k) [dict get $n centre]
        }
        set g244($calm,$k) [notch::gain_db $f $h 2.44e9]
        incr i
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
set best 0
set best_calm 0
for {set k 1} {$k < 32} {incr k} {
    if {$g244(0,$k) < $g244(0,$best)} {
        set best $k
    }
    if {$g244(1,$k) < $g244(1,$best_calm)} {
        set best_calm $k
    }
}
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

# ---- 2. the notch under the calibration tone: calm high, the -15 dBm tone on, at the
# small-signal best code with calm high. The tone is stepped over the small-signal notch,
# f_c (1 + d) with d from -3 % to +3 % in 1 % steps, and the amplitude of v(out) at the tone is
# its Fourier component over the last whole periods in 20-30 ns of a 30 ns transient. The
# notch finder's centre of that amplitude against f_c is the notch's move under the tone. A
# least amplitude at either end of the steps makes 3 % a lower bound (tone_min_at_edge = 1).
if {![have 1,$best_calm]} {
    error "tune: no notch at the calm-high best code $best_calm for the tone runs"
}
set fc $centre(1,$best_calm)
set dlist {-0.03 -0.02 -0.01 0 0.01 0.02 0.03}
set body "[sim::frame {vemf emf 0 dc 0 sin(0 0.1125 2.44e9 0 0 0)} {calm 0 0}]
[sim::code_sources $best_calm 1][sim::g_sources $g]
* trapezoidal, reltol 1e-4, 5 ps steps, as in the transient decks (Design failures, B3)
.option method=trap reltol=1e-4 klu
.control
set num_threads=1
"
set i 0
foreach d $dlist {
    set f [expr {$fc * (1 + $d)}]
    set n [expr {int(10e-9 * $f)}]
    set t0 [expr {30e-9 - $n / $f}]
    append body "alter @vemf\[sin\] = \[ 0 0.1125 $f 0 0 0 \]
save out
tran 5p 30n 0 5p
linearize out
let c1 = v(out) * cos(2 * pi * $f * time)
let s1 = v(out) * sin(2 * pi * $f * time)
meas tran tc integ c1 from=$t0 to=30n
meas tran ts integ s1 from=$t0 to=30n
let amp = 2 / (30n - $t0) * sqrt(tc^2 + ts^2)
echo \"tone_amp $i = \$&amp\"
destroy all
"
    incr i
}
append body ".endc\n"
set log [sim::run tone $body]
set fs {}
set amps {}
foreach line [split $log \n] {
    if {[regexp {^tone_amp (\d+) = (\S+)} $line -> i a]} {
        lappend fs [expr {$fc * (1 + [lindex $dlist $i])}]
        lappend amps $a
    }
}
if {[llength $amps] != [llength $dlist]} {
    error "tune: the tone runs gave [llength $amps] amplitudes, not [llength $dlist]"
}
sim::figure best_calm_code $best_calm
if {[catch {notch::find $fs $amps} n]} {
    sim::figure tone_min_at_edge 1
    sim::figure tone_shift_pct 3.0
} else {
    sim::figure tone_min_at_edge 0
    sim::figure tone_shift_pct [expr {100.0 * abs([dict get $n centre] / $fc - 1)}]
}

# ---- 3. the trap alone: its impedance at each code
proc trap_alone {g code} {
    set vdd [sim::get vdd]
    return "vdd vdd 0 $vdd
iiref vdd iref 50u
xbias iref 0 g0 g1 g2 g3 trim_int trim_cmp vdd 0 vbn vbc vbt vbd vbp bias
xtrap out code0 code1 code2 code3 code4 g0 g1 g2 g3 vdd 0 vbt trap
* out held near the LNA's DC level through 1 Gohm; the AC current drives it
vodc odc 0 0.95
rodc odc out 1e9
iac 0 out dc 0 ac 1
[sim::code_sources $code 0][sim::g_sources $g]"
}

# Series resonance of a Z sweep: {f_res R_net Z0}, or an error naming the code.
proc resonance {pl code} {
    set f [sim::reals [raw::vector $pl frequency]]
    set z [raw::vector $pl v(out)]
    for {set i 1} {$i < [llength $f]} {incr i} {
        set xa [lindex $z [expr {$i - 1}] 1]
        set xb [lindex $z $i 1]
        if {$xa < 0 && $xb >= 0} {
            set u [expr {-$xa / ($xb - $xa)}]
            set ra [lindex $z [expr {$i - 1}] 0]
            set rb [lindex $z $i 0]
            set fa [lindex $f [expr {$i - 1}]]
            set fb [lindex $f $i]
            # Z0 = sqrt(L / C) = (w / 2) dX/dw at resonance
            return [list [expr {$fa + $u * ($fb - $fa)}] [expr {$ra + $u * ($rb - $ra)}] \
                        [expr {0.5 * ($fa + $fb) / 2.0 * ($xb - $xa) / ($fb - $fa)}]]
        }
    }
    error "tune: code $code: the trap has no series resonance in 0.8-6.0 GHz"
}

set plots [sim::scan ztrap [trap_alone $g 0] "ac lin 1041 0.8e9 6.0e9"]
set rmin 1e99
set nores {}
for {set k 0} {$k < 32} {incr k} {
    if {[catch {resonance [lindex $plots $k] $k} r]} {
        puts $r
        lappend nores $k
        continue
    }
    lassign $r fres($k) rnet($k) z0($k)
    set rmin [expr {min($rmin, $rnet($k))}]
}
sim::figure codes_without_resonance [llength $nores]
if {[info exists rnet($best)]} {
    sim::figure rnet_best_ohm $rnet($best)
    sim::figure z0_ohm $z0($best)
    sim::figure fres_best_ghz [expr {$fres($best) / 1e9}]
}
if {[llength $nores] == 0} {
    sim::figure rnet_min_ohm $rmin
}
foreach {dg name} {-1 lo 1 hi} {
    set gx [expr {$g + $dg}]
    if {$gx < 0 || $gx > 15} {
        continue
    }
    set bx [sim::best_code $gx]
    sim::run zg$name "[trap_alone $gx $bx]
.control
set num_threads=1
set filetype=binary
ac lin 1041 0.8e9 6.0e9
write [sim::raw zg$name.raw] v(out)
.endc
" [list zg$name.raw]
    sim::figure best_code_$name $bx
    if {[catch {resonance [raw::plot [sim::raw zg$name.raw]] $bx} r]} {
        puts $r
    } else {
        sim::figure rnet_best_${name}_ohm [lindex $r 1]
    }
}
