stab: phase margins of the front end's three feedback loops, by a loop probe in AC
* Each loop is broken where a probe keeps the loading: a zero-volt source in series at the break
* (voltage injection) and a current source into the break's driving side (current injection),
* in two copies of the circuit, so that one AC sweep holds both runs (Middlebrook's double
* injection, as Tian's method computes it):
*   T_v = -v(x) / v(y)    the source's + terminal on y, 1 V AC
*   T_i = i_x / i_y       1 A AC into x; i_y flows on through the source into y, i_x into x's side
*   T   = (T_v T_i - 1) / (T_v + T_i + 2)
* x is the side the loop's forward path drives, y the side that carries the signal back to its
* input; T is positive where the feedback is negative. The phase margin is 180 - |phase of T| at
* each unity crossing of |T| (T interpolated between sweep points), the worst crossing printed.
* A loop whose |T| stays under 1 prints 180, with a comment line. Also printed: the frequency
* of the worst crossing (lna_fc_ghz, det_fc_ghz; 0 where there is none), each comparator
* loop's margin, and the LNA loop's largest |T|.
*   lna  the LNA's shunt feedback, broken between out (x) and the feedback resistor (y): the
*        whole front end as pintrap connects it, calm low, trap at the best code
*   det  the detector's flipped voltage follower, broken between fa (x) and the gate of xm4b
*        (y), with the comparator attached and store high
*   cmp  each comparator stage's pair in unity feedback through its store switches, store high,
*        broken between the pair's outputs (x) and the switches (y) on both sides at once:
*        differential and common mode for each stage, the worst of the four printed
* benches/stab.tcl runs this deck: it sets g (the AC rule) and the best code (an AC scan of the
* 32 codes at 2.44 GHz) on the sources below, and writes lna_stab, det_stab and cmp_stab from
* the cells that signoff gives, each its cell with the break's net renamed on the devices at the
* break and that net added to its ports, where the line "* probe copies" stands.
.include benches/fixtures/rf_port.sp
.include benches/fixtures/mixer_load.sp

vdd    vdd 0 {vdd}
vlo    lo 0 {vdd}
vstore store 0 {vdd}
vc0 code0 0 dc 0
vc1 code1 0 dc 0
vc2 code2 0 dc 0
vc3 code3 0 dc 0
vc4 code4 0 dc 0
vg0 g0 0 dc 0
vg1 g1 0 dc 0
vg2 g2 0 dc 0
vg3 g3 0 dc 0

* --- lna loop: the front end as pintrap connects it, around lna_stab; x = out, y = rf (the
* feedback resistor's end); the trim at rest (clock low, trim_int high)
.subckt fe_stab out rf code0 code1 code2 code3 code4 g0 g1 g2 g3 lo store vdd
iiref vdd iref 50u
xbias iref 0 g0 g1 g2 g3 vdd tcmp vdd 0 vbn vbc vbt vbd vbp bias
vemf  emf 0 dc 0
xport emf in 0 rf_port
xlna  in out 0 vdd 0 vbn vbc rf lna_stab
xtrap out code0 code1 code2 code3 code4 g0 g1 g2 g3 vdd 0 vbt trap
xdet  out det vdd 0 vbd det
xcmp  det store 0 cmp vdd 0 vbp cmp
xload out lo 0 mixer_load
.ends fe_stab
xflv  olv rlv code0 code1 code2 code3 code4 g0 g1 g2 g3 lo store vdd fe_stab
vplv  rlv olv dc 0 ac 1
xfli  oli rli code0 code1 code2 code3 code4 g0 g1 g2 g3 lo store vdd fe_stab
vpli  rli oli dc 0
ipli  0 oli dc 0 ac 1

* --- det loop: bias, det_stab and the comparator, store high; x = fa, y = fab (xm4b's gate).
* The detector's input is AC-coupled, so it is held at vss.
.subckt det_loop fa fab store vdd
iiref vdd iref 50u
xbias iref 0 0 0 0 0 vdd tcmp vdd 0 vbn vbc vbt vbd vbp bias
xdet  0 det vdd 0 vbd fa fab det_stab
xcmp  det store 0 cmp vdd 0 vbp cmp
.ends det_loop
xdlv  xdv ydv store vdd det_loop
vpdv  ydv xdv dc 0 ac 1
xdli  xdi ydi store vdd det_loop
vpdi  ydi xdi dc 0
ipdi  0 xdi dc 0 ac 1

* --- cmp loops: bias, det and cmp_stab, store high; x = the pair's output (o1n, o1p, o2n, o2p),
* y = the store switches' side (q1n, q1p, q2n, q2p). The other stage's breaks are shorted.
.subckt cmp_loop o1n q1n o1p q1p o2n q2n o2p q2p store vdd
iiref vdd iref 50u
xbias iref 0 0 0 0 0 vdd tcmp vdd 0 vbn vbc vbt vbd vbp bias
xdet  0 det vdd 0 vbd det
xcmp  det store 0 cmp vdd 0 vbp o1n q1n o1p q1p o2n q2n o2p q2p cmp_stab
.ends cmp_loop
* stage 1, differential: + on the n side, - (180 degrees) on the p side
xc1dv a1 b1 c1 d1 e1 e1 f1 f1 store vdd cmp_loop
vp1dva b1 a1 dc 0 ac 1
vp1dvb d1 c1 dc 0 ac 1 180
xc1di a2 b2 c2 d2 e2 e2 f2 f2 store vdd cmp_loop
vp1dia b2 a2 dc 0
vp1dib d2 c2 dc 0
ip1dia 0 a2 dc 0 ac 1
ip1dib 0 c2 dc 0 ac 1 180
* stage 1, common mode
xc1cv a3 b3 c3 d3 e3 e3 f3 f3 store vdd cmp_loop
vp1cva b3 a3 dc 0 ac 1
vp1cvb d3 c3 dc 0 ac 1
xc1ci a4 b4 c4 d4 e4 e4 f4 f4 store vdd cmp_loop
vp1cia b4 a4 dc 0
vp1cib d4 c4 dc 0
ip1cia 0 a4 dc 0 ac 1
ip1cib 0 c4 dc 0 ac 1
* stage 2, differential
xc2dv e5 e5 f5 f5 a5 b5 c5 d5 store vdd cmp_loop
vp2dva b5 a5 dc 0 ac 1
vp2dvb d5 c5 dc 0 ac 1 180
xc2di e6 e6 f6 f6 a6 b6 c6 d6 store vdd cmp_loop
vp2dia b6 a6 dc 0
vp2dib d6 c6 dc 0
ip2dia 0 a6 dc 0 ac 1
ip2dib 0 c6 dc 0 ac 1 180
* stage 2, common mode
xc2cv e7 e7 f7 f7 a7 b7 c7 d7 store vdd cmp_loop
vp2cva b7 a7 dc 0 ac 1
vp2cvb d7 c7 dc 0 ac 1
xc2ci e8 e8 f8 f8 a8 b8 c8 d8 store vdd cmp_loop
vp2cia b8 a8 dc 0
vp2cib d8 c8 dc 0
ip2cia 0 a8 dc 0 ac 1
ip2cib 0 c8 dc 0 ac 1

* probe copies

* the AC scans' options (sim::ac_options, Design failures W6); no .noise here
.option noopiter klu
.control
set num_threads=1
* --- every loop in one sweep, 100 kHz to 100 GHz
ac dec 40 1e5 1e11
* T_v, T_i and T for each loop; the differential and common-mode sums of the two sides
let tv_lna = -v(olv) / v(rlv)
let ti_lna = (1 + i(vpli)) / (-i(vpli))
let tv_det = -v(xdv) / v(ydv)
let ti_det = (1 + i(vpdi)) / (-i(vpdi))
let tv_c1d = -(v(a1) - v(c1)) / (v(b1) - v(d1))
let ti_c1d = (2 + i(vp1dia) - i(vp1dib)) / (i(vp1dib) - i(vp1dia))
let tv_c1c = -(v(a3) + v(c3)) / (v(b3) + v(d3))
let ti_c1c = (2 + i(vp1cia) + i(vp1cib)) / (-i(vp1cia) - i(vp1cib))
let tv_c2d = -(v(a5) - v(c5)) / (v(b5) - v(d5))
let ti_c2d = (2 + i(vp2dia) - i(vp2dib)) / (i(vp2dib) - i(vp2dia))
let tv_c2c = -(v(a7) + v(c7)) / (v(b7) + v(d7))
let ti_c2c = (2 + i(vp2cia) + i(vp2cib)) / (-i(vp2cia) - i(vp2cib))
let n2 = length(frequency) - 2
let n1 = n2 + 1
let f0 = frequency[0,$&n2]
let f1 = frequency[1,$&n1]
foreach lp lna det c1d c1c c2d c2c
  let t = (tv_$lp * ti_$lp - 1) / (tv_$lp + ti_$lp + 2)
  let lm = db(t)
  let a = lm[0,$&n2]
  let b = lm[1,$&n1]
  let t0 = t[0,$&n2]
  let t1 = t[1,$&n1]
* a crossing between points k and k+1 where the dB magnitude changes sign
  let cr = (a * b) le 0
  let w = cr * a / (a - b + (1 - cr))
  let tc = t0 + w * (t1 - t0)
  let pm = 180 - abs(180 / pi * ph(tc))
  let pmv = cr * pm + (1 - cr) * 1000
  let pmin = vecmin(pmv)
  let fc = real(f0 + w * (f1 - f0))
  let fsel = vecmax((pmv eq pmin) * fc) / 1e9
  let tmax = vecmax(lm)
  if pmin > 999
    let pm_$lp = 180
    let fc_$lp = 0
  else
    let pm_$lp = pmin
    let fc_$lp = fsel
  end
  let tmax_$lp = tmax
end
let cmp_pm = pm_c1d
if pm_c1c < cmp_pm
  let cmp_pm = pm_c1c
end
if pm_c2d < cmp_pm
  let cmp_pm = pm_c2d
end
if pm_c2c < cmp_pm
  let cmp_pm = pm_c2c
end
foreach lp lna det c1d c1c c2d c2c
  if pm_$lp > 179.9
    let tmx = tmax_$lp
    echo "* $lp: |T| stays under 1 (at most $&tmx dB), margin printed as 180"
  end
end
echo "lna_pm_deg = $&pm_lna"
echo "det_pm_deg = $&pm_det"
echo "cmp_pm_deg = $&cmp_pm"
echo "lna_fc_ghz = $&fc_lna"
echo "det_fc_ghz = $&fc_det"
echo "cmp1_dm_pm_deg = $&pm_c1d"
echo "cmp1_cm_pm_deg = $&pm_c1c"
echo "cmp2_dm_pm_deg = $&pm_c2d"
echo "cmp2_cm_pm_deg = $&pm_c2c"
echo "lna_t_max_db = $&tmax_lna"
.endc
.end
