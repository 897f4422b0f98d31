# trim: the gm trim by its own rule, then the trap's natural centre at code 16 at the g it chose.
#
# 1. trim     The bias block with rtl/pintrap_cal.sv in the loop (d_cosim): reset falls away at
#             40 ns and the logic runs its four integrations; g is read once ready has risen.
#             The bridge gives trim_int low at .op, so the block starts unclear until the
#             logic's reset raises it: the reset's 36 ns clear it and store the comparator's
#             offset, as the power-on reset does.
#             Prints g and ready_ns. The trap is left out: it reaches the trim only through
#             vbt, which carries no current into it, and its slices, switched or ringing, hold
#             the transient to 10 ps steps past the bench's 10 minutes. Without RF the step
#             follows the clock's edges and the integration's error (reltol 1e-3): B - A at
#             each latch moves by under 0.01 % against reltol 1e-4 and 100 ps steps.
# 2. centre   The whole circuit in normal operation at code 16, AC at each g (sim::g_by_ac): the
#             notch centre at the trim's g, f16_ghz, and f16_err_pct = 100 (f16 / 2.44 GHz - 1).
#             Also prints g_ac, the g whose centre lies nearest 2.44 GHz (the ideal trim).
set root [pwd]
source [file join $root tcl raw.tcl]
source [file join $root tcl notch.tcl]
source [file join $root tcl sim.tcl]

sim::setup
set vdd [sim::get vdd]

# ---- 1. the trim
set tlimit 340e-9
sim::run trim "vdd vdd 0 $vdd
iiref vdd iref 50u
xbias iref clk g0 g1 g2 g3 trim_int trim_cmp vdd 0 vbn vbc vbt vbd vbp bias
vclk clk 0 pulse(0 $vdd 2.5n 50p 50p 2.45n 5n)
vrst rst_n 0 pwl(0 0 40n 0 40.05n $vdd)
vstart start 0 dc 0
vcmp cmp 0 dc 0
[sim::logic_lines]
.option method=trap reltol=1e-3 klu
.control
set num_threads=1
save v(ready) v(g0) v(g1) v(g2) v(g3) v(trim_int) v(trim_cmp)
tran 20p $tlimit 0 1n
set filetype=binary
write [sim::raw trim.raw] v(ready) v(g0) v(g1) v(g2) v(g3) v(trim_int) v(trim_cmp)
.endc
" {trim.raw}
set p [raw::plot [sim::raw trim.raw] "Transient*"]
set tready [sim::rise_time $p v(ready)]
if {$tready eq ""} {
    error "trim: ready never rose within [expr {$tlimit * 1e9}] ns"
}
set g [sim::bus_value $p g 4]
sim::figure g $g
sim::figure ready_ns [expr {$tready * 1e9}]

# ---- 2. the centre at code 16
lassign [sim::g_by_ac] gac centres
sim::figure g_ac $gac
set f16 [lindex $centres $g]
if {$f16 eq ""} {
    error "trim: at the trim's g = $g the notch at code 16 lies outside 0.8-6.0 GHz"
}
sim::figure f16_ghz [expr {$f16 / 1e9}]
sim::figure f16_err_pct [expr {100.0 * ($f16 / 2.44e9 - 1)}]
