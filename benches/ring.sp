ring: ringing after an input step at the highest-Q code
* benches/ring.tcl finds g by the AC rule and the highest-Q code, the one whose notch is deepest
* in an AC scan of the 32 codes over 1.5-3.5 GHz at that g, and sets them below. Then a 50 mV step of the source
* EMF (50 ps rise) at 2 ns; the ringing envelope is the peak-to-peak of v(out) over 2 ns windows:
* decay_ratio = pp(22..24 ns) / pp(2..4 ns), 20 ns apart.
.include benches/fixtures/rf_port.sp
.include benches/fixtures/mixer_load.sp
.include cells/pintrap.sp

vdd   vdd 0 {vdd}
iiref vdd iref 50u
vlo   lo 0 {vdd}
vemf  emf 0 dc 0 ac 1 pwl(0 0 2n 0 2.05n 0.05)
xport emf in 0 rf_port
xdut  in out vdd 0 iref clk g0 g1 g2 g3 trim_int trim_cmp code0 code1 code2 code3 code4 0 0 0 cmp pintrap
* trim at rest; g set by benches/ring.tcl
vclk  clk 0 dc 0
vti   trim_int 0 dc {vdd}
vg0   g0 0 dc 0
vg1   g1 0 dc {vdd}
vg2   g2 0 dc {vdd}
vg3   g3 0 dc 0
xload out lo 0 mixer_load
vc0 code0 0 pwl(0 0 1 0)
vc1 code1 0 pwl(0 0 1 0)
vc2 code2 0 pwl(0 0 1 0)
vc3 code3 0 pwl(0 0 1 0)
vc4 code4 0 pwl(0 0 1 0)

* Integration: trapezoidal, reltol 1e-4, steps of at most 5 ps (82 a period at 2.44 GHz).
* Gear at 10 ps steps moved the notch that a transient sees by 0.6 codes against AC, and
* 20 ps steps moved det by millivolts (Design failures, B3).
.option method=trap reltol=1e-4 klu
.control
set num_threads=1
op
let vv = v(vdd)
set vddv = "$&vv"
set qcode = 16
echo "q_code = $qcode"
let b0 = ($qcode % 2) * $vddv
let b1 = (floor($qcode / 2) % 2) * $vddv
let b2 = (floor($qcode / 4) % 2) * $vddv
let b3 = (floor($qcode / 8) % 2) * $vddv
let b4 = (floor($qcode / 16) % 2) * $vddv
alter @vc0[pwl] = [ 0 $&b0 1 $&b0 ]
alter @vc1[pwl] = [ 0 $&b1 1 $&b1 ]
alter @vc2[pwl] = [ 0 $&b2 1 $&b2 ]
alter @vc3[pwl] = [ 0 $&b3 1 $&b3 ]
alter @vc4[pwl] = [ 0 $&b4 1 $&b4 ]
save out
tran 5p 24n 0 5p
meas tran ppstep pp v(out) from=2n to=4n
meas tran pplate pp v(out) from=22n to=24n
let ratio = pplate / ppstep
echo "decay_ratio = $&ratio"
.endc
.end
