step: one comparison step of the whole circuit, two codes above and below the best code
* benches/step.tcl finds g by the AC rule and the best code by an AC scan of the 32 codes at
* 2.44 GHz in normal operation, and sets them below. Then one transient, the calibration tone on
* from t = 0 and calm high, drives store, strobe and the code as the calibration logic does
* (5 ns cycles, store 8 cycles, compare 5, strobe 1):
*   down case: a stale store at code 0 held first; store at best+2; compare best+3; strobe.
*              det rises from best+2 to best+3, so cmp must be 1 (decide downward): step.down.
*   up case:   a stale store at code 0 held first; store at best-3; compare best-2; strobe.
*              det falls, so cmp must be 0 (decide upward), the order the logic uses: step.up.
* Starting each case from code 0's stored level makes the storage retrack a large step, so a
* decision cannot come from the bench's start-up (DR-9).
.include benches/fixtures/rf_port.sp
.include benches/fixtures/mixer_load.sp
.include cells/pintrap.sp

vdd   vdd 0 {vdd}
iiref vdd iref 50u
vlo   lo 0 {vdd}
* tone: 2.44 GHz, -15 dBm available, EMF 112.5 mV peak
vemf  emf 0 dc 0 sin(0 0.1125 2.44e9 0 0 0)
xport emf in 0 rf_port
xdut  in out vdd 0 iref clk g0 g1 g2 g3 trim_int trim_cmp code0 code1 code2 code3 code4 calm store strobe cmp pintrap
* trim at rest; g set by benches/step.tcl
vclk  clk 0 dc 0
vti   trim_int 0 dc {vdd}
vg0   g0 0 dc 0
vg1   g1 0 dc {vdd}
vg2   g2 0 dc {vdd}
vg3   g3 0 dc 0
xload out lo 0 mixer_load
* The code bits of the four phase codes a..d, set from the best code by alterparam
.param pa0=0 pa1=0 pa2=0 pa3=0 pa4=0 pb0=0 pb1=0 pb2=0 pb3=0 pb4=0
.param pc0=0 pc1=0 pc2=0 pc3=0 pc4=0 pd0=0 pd1=0 pd2=0 pd3=0 pd4=0 calmv=0
vc0 code0 0 pwl(0 0 25n 0 25.05n {pa0} 65n {pa0} 65.05n {pb0} 95n {pb0} 95.05n 0 120n 0 120.05n {pc0} 160n {pc0} 160.05n {pd0} 1 {pd0})
vc1 code1 0 pwl(0 0 25n 0 25.05n {pa1} 65n {pa1} 65.05n {pb1} 95n {pb1} 95.05n 0 120n 0 120.05n {pc1} 160n {pc1} 160.05n {pd1} 1 {pd1})
vc2 code2 0 pwl(0 0 25n 0 25.05n {pa2} 65n {pa2} 65.05n {pb2} 95n {pb2} 95.05n 0 120n 0 120.05n {pc2} 160n {pc2} 160.05n {pd2} 1 {pd2})
vc3 code3 0 pwl(0 0 25n 0 25.05n {pa3} 65n {pa3} 65.05n {pb3} 95n {pb3} 95.05n 0 120n 0 120.05n {pc3} 160n {pc3} 160.05n {pd3} 1 {pd3})
vc4 code4 0 pwl(0 0 25n 0 25.05n {pa4} 65n {pa4} 65.05n {pb4} 95n {pb4} 95.05n 0 120n 0 120.05n {pc4} 160n {pc4} 160.05n {pd4} 1 {pd4})
vcalm calm 0 dc {calmv}
* store: high 0..20, 25..65, 95..115, 120..160 ns; strobe: high 90..95 and 185..190 ns
vstore  store 0 pwl(0 {calmv} 20n {calmv} 20.05n 0 25n 0 25.05n {calmv} 65n {calmv} 65.05n 0 95n 0 95.05n {calmv} 115n {calmv} 115.05n 0 120n 0 120.05n {calmv} 160n {calmv} 160.05n 0 1 0)
vstrobe strobe 0 pwl(0 0 90n 0 90.05n {calmv} 95n {calmv} 95.05n 0 185n 0 185.05n {calmv} 190n {calmv} 190.05n 0 1 0)

* Integration: trapezoidal, reltol 1e-4, steps of at most 5 ps (82 a period at 2.44 GHz).
* Gear at 10 ps steps moved the notch that a transient sees by 0.6 codes against AC, and
* 20 ps steps moved det by millivolts (Design failures, B3).
* KLU: 18 % less time than Sparse 1.3 on the whole circuit (Design failures, W4)
.option method=trap reltol=1e-4 klu
.control
set num_threads=1
op
let vv = v(vdd)
set vddv = "$&vv"
set best = 16
echo "best_code = $best"
if $best < 3
  echo "step: best code $best has no code best-3"
end
if $best > 28
  echo "step: best code $best has no code best+3"
end
* --- the transient, 5 ns cycles, the phase codes set by alterparam (the netlist's PWL keeps
* its breakpoints; reset keeps the run's mismatch draw):
* down case: code 0 stored 0..20 ns, held 20..25, best+2 stored 25..65, best+3 65..90, strobe 90..95
* up case:   code 0 stored 95..115, held 115..120, best-3 stored 120..160, best-2 160..185,
*            strobe 185..190
let ca = $best + 2
let cb = $best + 3
let cc = $best - 3
let cd = $best - 2
let pa0 = (floor(ca / 1) % 2) * $vddv
alterparam pa0 = $&pa0
let pb0 = (floor(cb / 1) % 2) * $vddv
alterparam pb0 = $&pb0
let pc0 = (floor(cc / 1) % 2) * $vddv
alterparam pc0 = $&pc0
let pd0 = (floor(cd / 1) % 2) * $vddv
alterparam pd0 = $&pd0
let pa1 = (floor(ca / 2) % 2) * $vddv
alterparam pa1 = $&pa1
let pb1 = (floor(cb / 2) % 2) * $vddv
alterparam pb1 = $&pb1
let pc1 = (floor(cc / 2) % 2) * $vddv
alterparam pc1 = $&pc1
let pd1 = (floor(cd / 2) % 2) * $vddv
alterparam pd1 = $&pd1
let pa2 = (floor(ca / 4) % 2) * $vddv
alterparam pa2 = $&pa2
let pb2 = (floor(cb / 4) % 2) * $vddv
alterparam pb2 = $&pb2
let pc2 = (floor(cc / 4) % 2) * $vddv
alterparam pc2 = $&pc2
let pd2 = (floor(cd / 4) % 2) * $vddv
alterparam pd2 = $&pd2
let pa3 = (floor(ca / 8) % 2) * $vddv
alterparam pa3 = $&pa3
let pb3 = (floor(cb / 8) % 2) * $vddv
alterparam pb3 = $&pb3
let pc3 = (floor(cc / 8) % 2) * $vddv
alterparam pc3 = $&pc3
let pd3 = (floor(cd / 8) % 2) * $vddv
alterparam pd3 = $&pd3
let pa4 = (floor(ca / 16) % 2) * $vddv
alterparam pa4 = $&pa4
let pb4 = (floor(cb / 16) % 2) * $vddv
alterparam pb4 = $&pb4
let pc4 = (floor(cc / 16) % 2) * $vddv
alterparam pc4 = $&pc4
let pd4 = (floor(cd / 16) % 2) * $vddv
alterparam pd4 = $&pd4
alterparam calmv = $vddv
reset
save cmp out xdut.det
tran 5p 190e-9 0 5p
meas tran vdown find v(cmp) at=94.5e-9
meas tran vup find v(cmp) at=189.5e-9
* det at the end of each store phase and just before each strobe: the step the comparator sees
meas tran dsa find v(xdut.det) at=64.9e-9
meas tran dca find v(xdut.det) at=89.9e-9
meas tran dsb find v(xdut.det) at=159.9e-9
meas tran dcb find v(xdut.det) at=184.9e-9
let ddown = 1000 * (dca - dsa)
let dup = 1000 * (dcb - dsb)
echo "det_step_down_mv = $&ddown"
echo "det_step_up_mv = $&dup"
let hv = $vddv / 2
let down = vdown gt hv
let up = vup lt hv
* a case that cannot be formed (the best code within 3 of the bank's end) has not decided:
* it prints 0
if $best > 28
  let down = 0
end
if $best < 3
  let up = 0
end
echo "down = $&down"
echo "up = $&up"
echo "cmp_down_v = $&vdown"
echo "cmp_up_v = $&vup"
.endc
.end
