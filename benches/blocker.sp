blocker: fall of the 4 GHz gain under a -20 dBm blocker at 2.44 GHz, best code
* benches/blocker.tcl finds g by the AC rule and the best code by an AC scan of the 32 codes at
* 2.44 GHz in normal operation, and sets them below. Then two 50 ns
* transients at that code: a 4 GHz tone of -50 dBm available (EMF 2 mV peak) alone, and with a
* 2.44 GHz blocker of -20 dBm available (EMF 63.2 mV peak). The 4 GHz amplitude of v(out) is its
* Fourier component over the last 25 ns (100 periods of 4 GHz, 61 of 2.44 GHz, whole periods of
* both): gain_drop_db = 20 log10(A_alone / A_blocked).
.include benches/fixtures/rf_port.sp
.include benches/fixtures/mixer_load.sp
.include cells/pintrap.sp

vdd   vdd 0 {vdd}
iiref vdd iref 50u
vlo   lo 0 {vdd}
vsig  emf s1 dc 0 sin(0 2m 4e9 0 0 0)
vblk  s1 0 dc 0 sin(0 0 2.44e9 0 0 0)
xport emf in 0 rf_port
xdut  in out vdd 0 iref clk g0 g1 g2 g3 trim_int trim_cmp code0 code1 code2 code3 code4 0 0 0 cmp pintrap
* trim at rest; g set by benches/blocker.tcl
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
set best = 16
echo "best_code = $best"
let b0 = ($best % 2) * $vddv
let b1 = (floor($best / 2) % 2) * $vddv
let b2 = (floor($best / 4) % 2) * $vddv
let b3 = (floor($best / 8) % 2) * $vddv
let b4 = (floor($best / 16) % 2) * $vddv
alter @vc0[pwl] = [ 0 $&b0 1 $&b0 ]
alter @vc1[pwl] = [ 0 $&b1 1 $&b1 ]
alter @vc2[pwl] = [ 0 $&b2 1 $&b2 ]
alter @vc3[pwl] = [ 0 $&b3 1 $&b3 ]
alter @vc4[pwl] = [ 0 $&b4 1 $&b4 ]
save out
* the 4 GHz tone alone
tran 2p 50n 0 5p
linearize out
let c4 = v(out) * cos(2 * pi * 4e9 * time)
let s4 = v(out) * sin(2 * pi * 4e9 * time)
meas tran ci integ c4 from=25n to=50n
meas tran si integ s4 from=25n to=50n
let a1 = 2 / 25n * sqrt(ci^2 + si^2)
set a_alone = "$&a1"
* with the blocker
alter @vblk[sin] = [ 0 63.2m 2.44e9 0 0 0 ]
tran 2p 50n 0 5p
linearize out
let c4 = v(out) * cos(2 * pi * 4e9 * time)
let s4 = v(out) * sin(2 * pi * 4e9 * time)
meas tran cb integ c4 from=25n to=50n
meas tran sb integ s4 from=25n to=50n
let a2 = 2 / 25n * sqrt(cb^2 + sb^2)
let drop = 20 * log10($a_alone / a2)
let a_mv = 1000 * $a_alone
echo "a4_alone_mv = $&a_mv"
echo "gain_drop_db = $&drop"
.endc
.end
