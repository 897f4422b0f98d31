ring_det: det's settling in place, the calibration tone stepped 6 dB at the input
* benches/ring.tcl sets the g and code lines below and the step times t1, t2 (zero crossings of
* the tone). Calibration mode (calm high), store high, strobe low, the trim at rest. The tone
* (2.44 GHz, -15 dBm available, EMF 112.5 mV peak) is on from 0, falls 6 dB at t1 and rises
* 6 dB at t2; det on a 5 ps grid in ring_det.raw, from which benches/ring.tcl reads the time det
* takes to stay within 1 % of each step (as the det bench does with an ideal source at out).
.include benches/fixtures/rf_port.sp
.include benches/fixtures/mixer_load.sp
.include cells/pintrap.sp

.param t1=40n t2=100n
vdd   vdd 0 {vdd}
iiref vdd iref 50u
vlo   lo 0 {vdd}
vam   am 0 pwl(0 0.1125 {t1} 0.1125 {t1 + 10p} 0.05625 {t2} 0.05625 {t2 + 10p} 0.1125)
bemf  emf 0 v = v(am) * sin(2 * pi * 2.44e9 * time)
xport emf in 0 rf_port
xdut  in out vdd 0 iref clk g0 g1 g2 g3 trim_int trim_cmp code0 code1 code2 code3 code4 calm store 0 cmp pintrap
xload out lo 0 mixer_load
vcalm calm 0 dc {vdd}
vstore store 0 dc {vdd}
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

* Integration as in benches/ring.sp (Design failures, B3).
.option method=trap reltol=1e-4 klu
.control
set num_threads=1
save xdut.det
tran 5p 160n 0 5p
linearize xdut.det
set filetype=binary
write ring_det.raw xdut.det
.endc
.end
