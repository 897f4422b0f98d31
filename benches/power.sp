power: supply power of the whole front end, every block on, the calibration clock running
* Normal operation at the reset code 16, no tone, g by the AC rule (benches/power.tcl sets it
* below: the slices on are those the trim leaves on), the 200 MHz clock into the bias block with
* the trim at rest. The comparator is clocked once every 20 ns
* (store 10 ns, compare 5 ns, strobe 5 ns), more often than the search's 70 ns step, so its
* dynamic current is not undercounted; the
* 50 uA reference is drawn from vdd, so its power is in the total. Power = vdd times the mean
* supply current over 20..40 ns of a 40 ns transient. Not counted: the calibration logic's own
* gates, which are not in this netlist (a synthesised block).
.include benches/fixtures/rf_port.sp
.include benches/fixtures/mixer_load.sp
.include cells/pintrap.sp

vdd   vdd 0 {vdd}
iiref vdd iref 50u
vlo   lo 0 {vdd}
vemf  emf 0 dc 0
xport emf in 0 rf_port
xdut  in out vdd 0 iref clk g0 g1 g2 g3 trim_int trim_cmp 0 0 0 0 code4 0 store strobe cmp pintrap
vclk  clk 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
vti   trim_int 0 dc {vdd}
vg0   g0 0 dc 0
vg1   g1 0 dc {vdd}
vg2   g2 0 dc {vdd}
vg3   g3 0 dc 0
xload out lo 0 mixer_load
vc4    code4 0 {vdd}
vstore  store 0 pulse(0 {vdd} 0 50p 50p 10n 20n)
vstrobe strobe 0 pulse(0 {vdd} 15n 50p 50p 5n 20n)
* Integration: trapezoidal, reltol 1e-4, steps of at most 5 ps (82 a period at 2.44 GHz).
* Gear at 10 ps steps moved the notch that a transient sees by 0.6 codes against AC, and
* 20 ps steps moved det by millivolts (Design failures, B3).
.option method=trap reltol=1e-4 klu
.control
set num_threads=1
save vdd#branch vdd
tran 5p 40n 0 5p
meas tran iavg avg vdd#branch from=20n to=40n
let p_mw = -1000 * iavg * v(vdd)[0]
echo "total_mw = $&p_mw"
let i_ma = -1000 * iavg
echo "idd_ma = $&i_ma"
.endc
.end
