ring: ringing after an input step, at one code and one g
* benches/ring.tcl chooses the g and the codes and sets the lines vg0..vg3 and vc0..vc4 below.
* A 20 mV step of the source EMF (50 ps edge) at 2 ns, then 35 ns; out on a 5 ps grid in
* ring.raw, from which benches/ring.tcl takes out less its 1 ns running mean (the step moves out's
* bias for about 10 ns, which is no ringing) and its peak-to-peak late against early.
.include benches/fixtures/rf_port.sp
.include benches/fixtures/mixer_load.sp
.include cells/pintrap.sp

vdd   vdd 0 {vdd}
iiref vdd iref 50u
vlo   lo 0 {vdd}
vemf  emf 0 dc 0 pwl(0 0 2n 0 2.05n 0.02)
xport emf in 0 rf_port
xdut  in out vdd 0 iref clk g0 g1 g2 g3 trim_int trim_cmp code0 code1 code2 code3 code4 0 0 0 cmp pintrap
xload out lo 0 mixer_load
* normal operation (calm, store, strobe low), the trim at rest: clock stopped, trim_int high
vclk  clk 0 dc 0
vti   trim_int 0 dc {vdd}
vg0   g0 0 dc 0
vg1   g1 0 dc {vdd}
vg2   g2 0 dc {vdd}
vg3   g3 0 dc 0
vc0   code0 0 dc 0
vc1   code1 0 dc 0
vc2   code2 0 dc 0
vc3   code3 0 dc 0
vc4   code4 0 dc {vdd}

* Integration: trapezoidal, reltol 1e-4, steps of at most 5 ps (82 a period at 2.44 GHz).
* Gear at 10 ps steps moved the notch that a transient sees by 0.6 codes against AC, and
* 20 ps steps moved det by millivolts (Design failures, B3).
.option method=trap reltol=1e-4 klu
.control
set num_threads=1
save out
tran 5p 37n 0 5p
linearize out
set filetype=binary
write ring.raw out
.endc
.end
