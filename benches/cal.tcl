# cal: the gm trim and the start-up search with the transistors in the loop, then the rows at the
# searched code.
#
# 1. search   The whole circuit and rtl/pintrap_cal.sv, compiled by Icarus and co-simulated
#             through ngspice's d_cosim. Reset falls away at 40 ns (the bias block starts cleared,
#             as at power-on) and the logic trims g first; ready rises 53 cycles later, and start
#             rises at 310 ns, after it. The 2.44 GHz tone
#             (-15 dBm available, EMF 112.5 mV peak) is the EMF of the 50 ohm port, gated by the
#             logic's tone_en, so it is on from start to done. Prints g (the trim's), code and
#             search_ns (start rising to done rising). The transient stops once done is high.
# 2. scan     AC at 2.44 GHz at each of the 32 codes, normal operation, at the trimmed g:
#             best_code (least gain) and code_error = |code - best_code|.
# 3. trimmed  AC 1.1-5.0 GHz (10 MHz steps) and .noise 3.1-4.8 GHz at the searched code and the
#             trimmed g, calm low: gain_min_db (3.1-4.8 GHz), rej_db (gain at 4 GHz less gain at
#             2.44 GHz), rej_band_db (less the largest gain over 2.40-2.48 GHz), s11_max_db,
#             nf_max_db.
# 4. reset    AC at the reset code 16, trimmed g: rej_untrimmed_db, rej_band_untrimmed_db.
# Gain is |v(out) / (emf / 2)|; S11 = 2 v(src) / emf - 1 at the port's 50 ohm node; NF is
# 1 + N_a / (4 k T0 50), T0 = 290 K, with N_a the noise that the front end adds at the input:
# .noise's input-referred noise less the port resistor's own 4 k T 50 at the run's temperature,
# which reaches out exactly as the EMF does. This is the source resistor made noiseless.
set root [pwd]
source [file join $root tcl raw.tcl]
source [file join $root tcl notch.tcl]
source [file join $root tcl sim.tcl]

sim::setup
set vdd [sim::get vdd]

# ---- 1. the trim and the search, logic in the loop
set tstart 310e-9     ;# start rises after ready (303.6 ns: 53 cycles after reset, at every corner)
set tlimit 720e-9     ;# start + 400 ns, the row's limit, and 10 ns: a later done fails the row
# the transient ends once done is fully high (the code changes on the same clock edge, with the
# same 50 ps ramp), or at tlimit; a voltage condition moves no time point, so the points up to
# the stop are those of the whole run
set body "[sim::cal_circuit $tstart]
.control
set num_threads=1
save v(done) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(g0) v(g1) v(g2) v(g3) v(xdut.det) v(cmp) v(store) v(strobe) v(trim_int) v(trim_cmp)
stop when v(done) > [expr {0.99 * $vdd}]
tran 5p $tlimit 0 5p
set filetype=binary
write [sim::raw search.raw] v(done) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(g0) v(g1) v(g2) v(g3) v(xdut.det) v(cmp) v(store) v(strobe) v(trim_int) v(trim_cmp)
.endc
"
sim::run search $body {search.raw}
set p [raw::plot [sim::raw search.raw] "Transient*"]
set tready [sim::rise_time $p v(ready)]
if {$tready eq "" || $tready > $tstart} {
    error "cal: ready did not rise before start ([expr {$tstart * 1e9}] ns)"
}
set tdone [sim::rise_time $p v(done) $tstart]
if {$tdone eq ""} {
    error "cal: done never rose within [expr {$tlimit * 1e9}] ns"
}
set g [sim::bus_value $p g 4]
set code [sim::bus_value $p code 5]
sim::figure g $g
sim::figure ready_ns [expr {$tready * 1e9}]
sim::figure code $code
sim::figure search_ns [expr {($tdone - $tstart) * 1e9}]

# ---- 2. the AC scan of the 32 codes at 2.44 GHz, at the trimmed g
set best [sim::best_code $g]
sim::figure best_code $best
sim::figure code_error [expr {abs($code - $best)}]

# ---- 3 and 4. AC (and noise) at the searched code and at the reset code
proc ac_deck {name code g noise} {
    set body [sim::frame "vemf emf 0 dc 0 ac 1"]
    append body [sim::code_sources $code 0]
    append body [sim::g_sources $g]
    append body "vstore store 0 dc 0\nvstrobe strobe 0 dc 0\n"
    append body "
.control
set num_threads=1
set filetype=binary
ac lin 391 1.1e9 5.0e9
let gain = 2 * v(out)
let s11 = 2 * v(xport.src) - 1
write [sim::raw $name.raw] gain s11
"
    if {$noise} {
        append body "noise v(out) vemf lin 35 3.1e9 4.8e9
setplot noise1
write [sim::raw ${name}_noise.raw] inoise_spectrum
"
    }
    append body ".endc\n"
    set raws [list $name.raw]
    if {$noise} {
        lappend raws ${name}_noise.raw
    }
    sim::run $name $body $raws
    set pl [raw::plot [sim::raw $name.raw] "AC*"]
    set f [sim::reals [raw::vector $pl frequency]]
    set h [sim::mags [raw::vector $pl gain]]
    set s [sim::mags [raw::vector $pl s11]]
    set r [dict create f $f h $h]
    # least gain and largest S11 over the band, at the sweep's points and the band's edges
    set gmin 1e99
    set smax -1e99
    foreach fx $f gx $h sx $s {
        if {$fx >= 3.1e9 - 1 && $fx <= 4.8e9 + 1} {
            set gmin [expr {min($gmin, 20 * log10($gx))}]
            set smax [expr {max($smax, 20 * log10($sx))}]
        }
    }
    dict set r gain_min_db $gmin
    dict set r s11_max_db $smax
    dict set r rej_db [expr {[notch::gain_db $f $h 4.0e9] - [notch::gain_db $f $h 2.44e9]}]
    dict set r rej_band_db [notch::rejection $f $h 4.0e9 2.40e9 2.48e9]
    # the notch's centre is printed when it lies inside the sweep (it judges no row)
    if {![catch {notch::find $f $h} n]} {
        dict set r notch_ghz [expr {[dict get $n centre] / 1e9}]
    }
    dict set r gain_4g_db [notch::gain_db $f $h 4.0e9]
    if {$noise} {
        set np [raw::plot [sim::raw ${name}_noise.raw]]
        set kT4R [expr {4 * 1.380649e-23 * ([sim::get temp] + 273.15) * 50.0}]
        set kT04R [expr {4 * 1.380649e-23 * 290.0 * 50.0}]
        set nfmax -1e99
        foreach v [raw::vector $np inoise_spectrum] {
            set nf [expr {10 * log10(1 + ($v * $v - $kT4R) / $kT04R)}]
            set nfmax [expr {max($nfmax, $nf)}]
        }
        dict set r nf_max_db $nfmax
    }
    return $r
}

set tr [ac_deck trimmed $code $g 1]
foreach key {gain_min_db rej_db rej_band_db nf_max_db s11_max_db gain_4g_db notch_ghz} {
    if {[dict exists $tr $key]} {
        sim::figure $key [dict get $tr $key]
    }
}
set un [ac_deck reset 16 $g 0]
sim::figure rej_untrimmed_db [dict get $un rej_db]
sim::figure rej_band_untrimmed_db [dict get $un rej_band_db]
if {[dict exists $un notch_ghz]} {
    sim::figure notch_untrimmed_ghz [dict get $un notch_ghz]
}
