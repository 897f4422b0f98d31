# tone: the notch under the calibration tone (second review, case 1), at the trim code g by the
# AC rule (sim::g_by_ac). The small-signal best code with calm high is the code of least gain at
# 2.44 GHz in the calm-high notch scan (sim::notch_scan, as the tune bench's); the whole circuit
# in calibration mode, calm high, at that code, under the -15 dBm tone, stepped over the
# small-signal notch f_c: f_c (1 + d) with d from -3 % to +3 % in 1 % steps. The amplitude of
# v(out) at the tone is its Fourier component over the last whole periods in 20-30 ns of a 30 ns
# transient, and the notch finder's centre of that amplitude against f_c is the notch's move
# under the tone: tone_shift_pct. A least amplitude at either end of the steps makes 3 % a lower
# bound (tone_min_at_edge = 1). Prints best_calm_code.
set root [pwd]
source [file join $root tcl raw.tcl]
source [file join $root tcl notch.tcl]
source [file join $root tcl sim.tcl]

sim::setup
set g [lindex [sim::g_by_ac] 0]
sim::figure g $g

set codes [sim::notch_scan $g 1]
set best_calm [sim::least_g244 $codes]
if {![dict exists [lindex $codes $best_calm] centre]} {
    error "tone: no notch at the calm-high best code $best_calm for the tone runs"
}
set fc [dict get [lindex $codes $best_calm] centre]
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
    error "tone: the tone runs gave [llength $amps] amplitudes, not [llength $dlist]"
}
sim::figure best_calm_code $best_calm
if {[catch {notch::find $fs $amps} n]} {
    sim::figure tone_min_at_edge 1
    sim::figure tone_shift_pct 3.0
} else {
    sim::figure tone_min_at_edge 0
    sim::figure tone_shift_pct [expr {100.0 * abs([dict get $n centre] / $fc - 1)}]
}

