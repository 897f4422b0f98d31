# tune: the trap's tuning over its 32 codes, in both calm states, and its net resistance.
#
# 1. notch   The whole circuit, AC 1.2-4.0 GHz in 5 MHz steps, at every code with calm low and
#            high. The centre of each notch is found by the notch finder (a parabola in |H|^2
#            through the least point and its neighbours). Prints f0_ghz, f16_ghz, f31_ghz,
#            halfspan_pct = (f(0) - f(31)) / (f(0) + f(31)), step_max_pct and step_mean_pct
#            (the relative step between adjacent codes), calm_shift_pct (the largest
#            |f(calm high) / f(calm low) - 1| over the 32 codes) and calm_shift_best_pct (at the
#            best code, the least gain at 2.44 GHz with calm low).
# 2. rnet    The bias block and the trap alone, driven at out by an AC current: Z = v(out).
#            At each code the series resonance is where Im Z crosses zero (interpolated); R_net
#            is Re Z there. Prints rnet_best_ohm (at the best code) and rnet_min_ohm (over the
#            codes), and z0_ohm at the best code, from the slope of Im Z: Z0 = (w / 2) dX/dw.
set root [pwd]
source [file join $root tcl raw.tcl]
source [file join $root tcl notch.tcl]
source [file join $root tcl sim.tcl]

sim::setup
set vdd [sim::get vdd]

# ---- 1. the notch of the whole circuit at each code and calm state
set body "vdd vdd 0 $vdd
iiref vdd iref 50u
vlo lo 0 $vdd
vemf emf 0 dc 0 ac 1
xport emf in 0 rf_port
xdut in out vdd 0 iref code0 code1 code2 code3 code4 calm 0 0 cmp pintrap
xload out lo 0 mixer_load
[sim::code_sources 0 0]
.control
set num_threads=1
set filetype=binary
set appendwrite
foreach calmv 0 $vdd
  alter vcalm dc = \$calmv
  set k = 0
  while \$k < 32
[sim::alter_code k $vdd]    ac lin 561 1.2e9 4.0e9
    write [sim::raw notch.raw] v(out)
    destroy
    let kk = \$k + 1
    set k = \"\$&kk\"
  end
end
.endc
"
sim::run notch $body {notch.raw}
set plots [raw::read [sim::raw notch.raw]]
if {[llength $plots] != 64} {
    error "tune: the notch runs wrote [llength $plots] plots, not 64"
}
set i 0
foreach calm {0 1} {
    for {set k 0} {$k < 32} {incr k} {
        set pl [lindex $plots $i]
        set f [sim::reals [raw::vector $pl frequency]]
        set h [sim::mags [raw::vector $pl v(out)]]
        if {[catch {notch::find $f $h} n]} {
            error "tune: code $k, calm $calm: $n"
        }
        set centre($calm,$k) [dict get $n centre]
        if {$calm == 0} {
            set g244($k) [notch::gain_db $f $h 2.44e9]
        }
        incr i
    }
}
set best 0
for {set k 1} {$k < 32} {incr k} {
    if {$g244($k) < $g244($best)} {
        set best $k
    }
}
set steps {}
for {set k 0} {$k < 31} {incr k} {
    lappend steps [expr {100.0 * ($centre(0,$k) - $centre(0,[expr {$k + 1}])) / $centre(0,$k)}]
}
set shift_max 0
for {set k 0} {$k < 32} {incr k} {
    set s [expr {100.0 * abs($centre(1,$k) / $centre(0,$k) - 1)}]
    set shift_max [expr {max($shift_max, $s)}]
}
sim::figure best_code $best
sim::figure f0_ghz [expr {$centre(0,0) / 1e9}]
sim::figure f16_ghz [expr {$centre(0,16) / 1e9}]
sim::figure f31_ghz [expr {$centre(0,31) / 1e9}]
sim::figure halfspan_pct [expr {100.0 * ($centre(0,0) - $centre(0,31)) / ($centre(0,0) + $centre(0,31))}]
sim::figure step_max_pct [tcl::mathfunc::max {*}$steps]
sim::figure step_min_pct [tcl::mathfunc::min {*}$steps]
sim::figure step_mean_pct [expr {[::tcl::mathop::+ {*}$steps] / 31.0}]
sim::figure calm_shift_pct $shift_max
sim::figure calm_shift_best_pct [expr {100.0 * abs($centre(1,$best) / $centre(0,$best) - 1)}]

# ---- 2. the trap alone: its impedance at each code
set body "vdd vdd 0 $vdd
iiref vdd iref 50u
xbias iref vdd 0 vbn vbc vbt vbd vbp bias
xtrap out code0 code1 code2 code3 code4 vdd 0 vbt trap
* out held near the LNA's DC level through 1 Gohm; the AC current drives it
vodc odc 0 0.95
rodc odc out 1e9
iac 0 out dc 0 ac 1
[sim::code_sources 0 0]
.control
set num_threads=1
set filetype=binary
set appendwrite
set k = 0
while \$k < 32
[sim::alter_code k $vdd]  ac lin 561 1.2e9 4.0e9
  write [sim::raw ztrap.raw] v(out)
  destroy
  let kk = \$k + 1
  set k = \"\$&kk\"
end
.endc
"
sim::run ztrap $body {ztrap.raw}
set plots [raw::read [sim::raw ztrap.raw]]
if {[llength $plots] != 32} {
    error "tune: the trap runs wrote [llength $plots] plots, not 32"
}
set rmin 1e99
for {set k 0} {$k < 32} {incr k} {
    set pl [lindex $plots $k]
    set f [sim::reals [raw::vector $pl frequency]]
    set z [raw::vector $pl v(out)]
    set found 0
    for {set i 1} {$i < [llength $f]} {incr i} {
        set xa [lindex $z [expr {$i - 1}] 1]
        set xb [lindex $z $i 1]
        if {$xa < 0 && $xb >= 0} {
            set u [expr {-$xa / ($xb - $xa)}]
            set ra [lindex $z [expr {$i - 1}] 0]
            set rb [lindex $z $i 0]
            set fa [lindex $f [expr {$i - 1}]]
            set fb [lindex $f $i]
            set rnet($k) [expr {$ra + $u * ($rb - $ra)}]
            set fres($k) [expr {$fa + $u * ($fb - $fa)}]
            # Z0 = sqrt(L / C) = (w / 2) dX/dw at resonance
            set z0($k) [expr {0.5 * ($fa + $fb) / 2.0 * ($xb - $xa) / ($fb - $fa)}]
            set found 1
            break
        }
    }
    if {!$found} {
        error "tune: code $k: the trap has no series resonance in 1.2-4.0 GHz"
    }
    set rmin [expr {min($rmin, $rnet($k))}]
}
sim::figure rnet_best_ohm $rnet($best)
sim::figure rnet_min_ohm $rmin
sim::figure z0_ohm $z0($best)
sim::figure fres_best_ghz [expr {$fres($best) / 1e9}]
