start: a supply ramp from 0 to vdd in 1 us, iref with it; every bias line, the trap's x and y and out against their DC
* benches/start.tcl sets g (the AC rule) on the g sources. Code 16 (the reset code), calm, store
* and strobe low, the trim at rest (clock low, trim_int high); every logic input ramps with vdd.
* benches/start.tcl runs the DC operating point at full supply, then a transient from all
* nodes at 0 (uic), except the fixture's DC block, which holds the charge it has at DC: its 1 ms
* time constant belongs to the board, and the row asks for the chip's own loops. At 3 us each
* quantity is compared with its DC:
*   each mirror gate (vbn, vbc, vbt, vbd, vbp, the bias block's pfet gate pg and iref's diode)
*   within 1 mV, about 1% of a mirror's current at the gm/ID of these mirrors (under 10 /V);
*   the trap's x and y, out and det within 1%.
* The supply current is not compared: an operating point puts every latch (the comparator's,
* the trim's flops) at its metastable midpoint, where it draws current that no settled circuit
* draws, so its DC is not the reference that the mirrors' is.
* start.ok = 1 when all hold; each error is printed, and settle_ns is the last time any
* quantity was outside its band.
.include benches/fixtures/rf_port.sp
.include benches/fixtures/mixer_load.sp
.include cells/pintrap.sp

vdd   vdd 0 pwl(0 0 1u {vdd})
iiref vdd iref pwl(0 0 1u 50u)
vlo   lo 0 pwl(0 0 1u {vdd})
vemf  emf 0 dc 0
xport emf in 0 rf_port
xdut  in out vdd 0 iref clk g0 g1 g2 g3 trim_int trim_cmp code0 code1 code2 code3 code4 calm store strobe cmp pintrap
xload out lo 0 mixer_load
vclk  clk 0 dc 0
vti   trim_int 0 pwl(0 0 1u {vdd})
vc0   code0 0 dc 0
vc1   code1 0 dc 0
vc2   code2 0 dc 0
vc3   code3 0 dc 0
vc4   code4 0 pwl(0 0 1u {vdd})
vcalm calm 0 dc 0
vsto  store 0 dc 0
vstr  strobe 0 dc 0
vg0   g0 0 dc 0
vg1   g1 0 pwl(0 0 1u {vdd})
vg2   g2 0 pwl(0 0 1u {vdd})
vg3   g3 0 dc 0

* the fixture's DC block at its DC charge: benches/start.tcl sets the value from the first run
.ic v(in) = 0
.option method=gear
* analysis: benches/start.tcl runs the operating point, then the transient
.end
