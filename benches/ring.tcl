# ring: the trap's ringing after an input step, and det's settling, in place.
#
# 1. g      the g that the whole circuit's trim reaches (sim::g_by_trim, as the cal bench runs
#           it) and g by the AC rule (sim::g_by_ac); both are run below, once if they agree.
# 2. codes  at each g, AC 0.8-6.0 GHz (10 MHz steps) of the whole circuit at the 32 codes in
#           normal operation. Stepped: each code with no notch in the sweep; the code whose notch
#           is deepest (the specification's highest-Q code); and, of the codes with a notch, the
#           least damped, the one whose gain peaks highest over the sweep (the series trap at out
#           resonates with the LNA's output at a Q of Z0 / (R_net + Re Z_th)).
# 3. step   benches/ring.sp at each: a 20 mV EMF step, then 35 ns; out less its 1 ns running
#           mean; the code's ratio is the larger peak-to-peak over 20.5-24.5 and 30.5-34.5 ns
#           after the step over that over 0.5-4.5 ns after it. The codes without a notch go from
#           code 0 up until two of them exceed the ringing row's 0.5 (the row has failed then);
#           codes_not_stepped counts those left. decay_ratio is the worst ratio, at decay_g and
#           decay_code.
# 4. det    benches/ring_det.sp at the trim's g and the reset code 16, calm high: det_settle_ns,
#           the longer of the times det takes to stay within 1 % of its step after the tone
#           falls and rises 6 dB at the input, each step given 60 ns; det_settle_open = 1 when
#           det is still outside the 1 % in the last 10 ns before the next step (det_settle_ns
#           then reads 60, a lower bound).
set root [pwd]
source [file join $root tcl raw.tcl]
source [file join $root tcl notch.tcl]
source [file join $root tcl sim.tcl]

sim::setup
set vdd [sim::get vdd]

proc code_subs {code} {
    set subs [dict create]
    foreach b [sim::code_bits $code [sim::get vdd]] i {0 1 2 3 4} {
        dict set subs "vc$i " "vc$i   code$i 0 dc $b"
    }
    return $subs
}

# Largest peak-to-peak of X less its running mean of HALF points either side, over the
# sample indices [I0, I1].
proc pp_less_mean {x half i0 i1} {
    set n [llength $x]
    if {$i0 - $half < 0 || $i1 + $half >= $n} {
        error "ring: window \[$i0, $i1\] and its mean reach outside the $n points"
    }
    set cum [list 0.0]
    set s 0.0
    foreach v $x {
        set s [expr {$s + $v}]
        lappend cum $s
    }
    set lo 1e99
    set hi -1e99
    for {set i $i0} {$i <= $i1} {incr i} {
        set m [expr {([lindex $cum [expr {$i + $half + 1}]] - [lindex $cum [expr {$i - $half}]]) / (2 * $half + 1)}]
        set r [expr {[lindex $x $i] - $m}]
        set lo [expr {min($lo, $r)}]
        set hi [expr {max($hi, $r)}]
    }
    return [expr {$hi - $lo}]
}

# Index of time T on a uniform grid T0, DT.
proc at {t t0 dt} {
    return [expr {int(round(($t - $t0) / $dt))}]
}

# One step of benches/ring.sp at code CODE and trim code G: its ratio.
proc step_ratio {g code} {
    sim::deck ring [dict merge [sim::g_subs $g] [code_subs $code]] {ring.raw}
    set p [raw::plot [sim::raw ring.raw]]
    set t [raw::vector $p time]
    set x [raw::vector $p out]
    set t0 [lindex $t 0]
    set dt [expr {[lindex $t 1] - $t0}]
    set ts 2.0e-9
    set half [expr {int(round(0.5e-9 / $dt))}]
    set early [pp_less_mean $x $half [at [expr {$ts + 0.5e-9}] $t0 $dt] [at [expr {$ts + 4.5e-9}] $t0 $dt]]
    set late 0.0
    foreach a {20.5e-9 30.5e-9} {
        set late [expr {max($late, [pp_less_mean $x $half [at [expr {$ts + $a}] $t0 $dt] [at [expr {$ts + $a + 4e-9}] $t0 $dt]])}]
    }
    if {$early <= 0} {
        error "ring: g $g, code $code: no swing at out after the step"
    }
    set ratio [expr {$late / $early}]
    puts [format "ring: g %d, code %d: out pp %.3g mV early, %.3g mV late, ratio %.4g" $g $code [expr {$early * 1e3}] [expr {$late * 1e3}] $ratio]
    return $ratio
}

# ---- 1. the two g
set gtrim [sim::g_by_trim]
set gac [lindex [sim::g_by_ac] 0]
sim::figure g_trim $gtrim
sim::figure g_ac $gac
set glist [lsort -integer -unique [list $gtrim $gac]]

set worst -1.0
set worst_g -1
set worst_code -1
set not_stepped 0
foreach g $glist {
    # ---- 2. the codes to step at this g
    set plots [sim::scan rscan$g "[sim::frame {vemf emf 0 dc 0 ac 1}][sim::code_sources 0 0][sim::g_sources $g]vstore store 0 dc 0
vstrobe strobe 0 dc 0" "ac lin 521 0.8e9 6.0e9"]
    set nonotch {}
    set deep -1
    set deep_db 1e99
    set loose -1
    set loose_db -1e99
    for {set k 0} {$k < 32} {incr k} {
        set pl [lindex $plots $k]
        set f [sim::reals [raw::vector $pl frequency]]
        set h [sim::mags [raw::vector $pl v(out)]]
        if {[catch {notch::find $f $h} n]} {
            lappend nonotch $k
            continue
        }
        if {[dict get $n min_db] < $deep_db} {
            set deep_db [dict get $n min_db]
            set deep $k
        }
        # gain is v(out) over half the EMF
        set peak [expr {20 * log10(2 * [tcl::mathfunc::max {*}$h])}]
        if {$peak > $loose_db} {
            set loose_db $peak
            set loose $k
        }
    }
    sim::figure codes_without_notch_g$g [llength $nonotch]
    set chosen {}
    foreach k [list $deep $loose] {
        if {$k >= 0 && $k ni $chosen} {
            lappend chosen $k
        }
    }
    if {[llength $chosen] == 0} {
        puts "ring: g $g: no code has a notch in 0.8-6.0 GHz"
    } else {
        puts "ring: g $g: deepest notch at code $deep, least damped code with a notch $loose (gain peak [format %.2f $loose_db] dB)"
    }
    # ---- 3. the steps: the codes without a notch first, from code 0 up
    set failed 0
    set i 0
    foreach k $nonotch {
        if {$failed >= 2} {
            break
        }
        set r [step_ratio $g $k]
        if {$r > 0.5} {
            incr failed
        }
        if {$r > $worst} {
            lassign [list $r $g $k] worst worst_g worst_code
        }
        incr i
    }
    incr not_stepped [expr {[llength $nonotch] - $i}]
    if {$i < [llength $nonotch]} {
        puts "ring: g $g: codes [join [lrange $nonotch $i end] {, }] without a notch not stepped: two have failed the row"
    }
    foreach k $chosen {
        set r [step_ratio $g $k]
        if {$r > $worst} {
            lassign [list $r $g $k] worst worst_g worst_code
        }
    }
}
if {$worst < 0} {
    error "ring: no code was stepped"
}
sim::figure codes_not_stepped $not_stepped
sim::figure decay_g $worst_g
sim::figure decay_code $worst_code
sim::figure decay_ratio $worst

# ---- 4. det in place: the tone stepped at zero crossings, each step given 60 ns
set f 2.44e9
set t1 [expr {round(40e-9 * 2 * $f) / (2 * $f)}]
set t2 [expr {round(100e-9 * 2 * $f) / (2 * $f)}]
set t3 160e-9
sim::deck ring_det [dict merge [sim::g_subs $gtrim] [code_subs 16] \
    [dict create ".param t1=" ".param t1=$t1 t2=$t2"]] {ring_det.raw}
set p [raw::plot [sim::raw ring_det.raw]]
set t [raw::vector $p time]
set d [raw::vector $p xdut.det]
set t0 [lindex $t 0]
set dt [expr {[lindex $t 1] - $t0}]
proc mean {x i0 i1} {
    set s 0.0
    for {set i $i0} {$i <= $i1} {incr i} {
        set s [expr {$s + [lindex $x $i]}]
    }
    return [expr {$s / ($i1 - $i0 + 1)}]
}
set settle 0.0
set open 0
set prev [mean $d [at [expr {$t1 - 10e-9}] $t0 $dt] [at $t1 $t0 $dt]]
foreach {ta tb name} [list $t1 $t2 down $t2 $t3 up] {
    set ib [expr {min([at $tb $t0 $dt], [llength $d] - 1)}]
    set fin [mean $d [at [expr {$tb - 10e-9}] $t0 $dt] $ib]
    set band [expr {0.01 * abs($fin - $prev)}]
    set last [at $ta $t0 $dt]
    for {set i [at $ta $t0 $dt]} {$i <= $ib} {incr i} {
        if {abs([lindex $d $i] - $fin) > $band} {
            set last $i
        }
    }
    set s [expr {$t0 + $last * $dt - $ta}]
    if {$t0 + $last * $dt > $tb - 10e-9} {
        set open 1
        set s [expr {$tb - $ta}]
    }
    puts [format "ring: det in place, g %d, code 16: the 6 dB %s step %.2f mV, settled in %.1f ns" $gtrim $name [expr {($fin - $prev) * 1e3}] [expr {$s * 1e9}]]
    sim::figure det_settle_${name}_ns [expr {$s * 1e9}]
    set settle [expr {max($settle, $s)}]
    set prev $fin
}
sim::figure det_settle_open $open
sim::figure det_settle_ns [expr {$settle * 1e9}]
