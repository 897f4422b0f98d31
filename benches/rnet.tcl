# rnet: the trap's net series resistance, at the trim code g by the AC rule (sim::g_by_ac). The
# bias block and the trap alone, driven at out by an AC current: Z = v(out), 0.8-6.0 GHz in 5 MHz
# steps. At each code the series resonance is where Im Z crosses zero (interpolated); R_net is
# Re Z there. Prints rnet_best_ohm at the best code (the least gain at 2.44 GHz with calm low in
# the whole circuit's notch scan, sim::notch_scan, as the tune bench's best_code), rnet_min_ohm
# over the codes and z0_ohm at the best code, from the slope of Im Z: Z0 = (w / 2) dX/dw; then
# R_net at the best code of g - 1 and of g + 1 (sim::best_code; rnet_best_lo_ohm,
# rnet_best_hi_ohm), where those trim codes exist (DR-22). codes_without_resonance counts the
# codes where Im Z does not cross zero in the sweep.
set root [pwd]
source [file join $root tcl raw.tcl]
source [file join $root tcl notch.tcl]
source [file join $root tcl sim.tcl]

sim::setup
set g [lindex [sim::g_by_ac] 0]
sim::figure g $g
set best [sim::least_g244 [sim::notch_scan $g 0]]
sim::figure best_code $best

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
    error "rnet: code $code: the trap has no series resonance in 0.8-6.0 GHz"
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
