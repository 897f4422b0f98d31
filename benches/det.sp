* det bench: bias + det + cmp (store high); the 2.44 GHz tone at out steps 10 -> 20 -> 10 mV peak
.param f0=2.44g
.param a1=10m a2=20m
* (amplitudes: the middle of the search's range, 1 to 90 mV, and inside the 20 mV square-law
*  range where k_eff is specified; a 6 dB step each way)
vdd vdd 0 {vdd}
vss vss 0 0
* the detector alone on its own supply source: idd_ma is its current
vsd vddd 0 {vdd}
ir vdd iref 50u
* trim at rest: clock stopped, trim_int high
xbias iref vss vss vss vss vss vdd tcmp vdd vss vbn vbc vbt vbd vbp bias
* tone amplitude: a1 from 0, a2 at 100 ns, a1 at 200 ns (steps on zero crossings of the tone)
vam am 0 pwl(0 {a1} 100n {a1} 100.01n {a2} 200n {a2} 200.01n {a1})
bout out 0 v = 0.95 + v(am)*sin(2*3.14159265358979*f0*time)
xdet out det vddd vss vbd det
vst store 0 {vdd}
vsb strobe 0 0
xcmp det store strobe cmp vdd vss vbp cmp
* second part, in the same transient on its own bias copy: the large step the search makes
* (out 90 mV peak from the start, 6 mV from 60 ns); det2's residue 40 ns after the step
* against its final value (170-180 ns, 110 ns or more after the step)
ir2 vdd iref2 50u
xbias2 iref2 vss vss vss vss vss vdd tcmp2 vdd vss vbn2 vbc2 vbt2 vbd2 vbp2 bias
vam2 am2 0 pwl(0 90m 60n 90m 60.01n 6m)
bout2 out2 0 v = 0.95 + v(am2)*sin(2*3.14159265358979*f0*time)
xdet2 out2 det2 vdd vss vbd2 det
xcmp2 det2 store strobe cmp2 vdd vss vbp2 cmp
* the comparator's SR latch starts from a known state (1.7 V: below every corner's vdd)
.ic v(xcmp.q)=0 v(xcmp.qb)=1.7 v(xcmp2.q)=0 v(xcmp2.qb)=1.7
* Integration: trapezoidal, reltol 1e-4, steps of at most 5 ps (82 a period at 2.44 GHz).
* Gear at 10 ps steps moved the notch that a transient sees by 0.6 codes against AC, and
* 20 ps steps moved det by millivolts (Design failures, B3).
.option method=trap reltol=1e-4 klu
.control
set num_threads=1
save v(det) i(vsd) v(det2)
tran 5p 300n 0 5p
let a1v = 10e-3
let a2v = 20e-3
meas tran det0 find v(det) at=0
meas tran d1 avg v(det) from=90n to=100n
meas tran d2 avg v(det) from=190n to=200n
meas tran d3 avg v(det) from=290n to=300n
meas tran rmax max v(det) from=198n to=200n
meas tran rmin min v(det) from=198n to=200n
meas tran iavg avg i(vsd) from=190n to=200n
let dup = d2 - d1
let ddn = d3 - d2
* error against each final value, less a 1% band of that step
let eu = abs(v(det) - d2) - 0.01*abs(dup)
let ed = abs(v(det) - d3) - 0.01*abs(ddn)
meas tran tu when eu=0 cross=last from=100n to=200n
meas tran td when ed=0 cross=last from=200n to=300n
let su = (tu - 100n)*1e9
let sd = (td - 200n)*1e9
let settle_ns = max(su, sd)
let k_eff_per_v = dup/(a2v*a2v - a1v*a1v)
let k0_per_v = (d1 - det0)/(a1v*a1v)
let ripple_uv = (rmax - rmin)*1e6
let det_dc_v = det0
meas tran b25 find v(det2) at=85n
meas tran b40 find v(det2) at=100n
meas tran bfin avg v(det2) from=170n to=180n
let bigstep_residue_mv = abs(b40 - bfin)*1e3
let bigstep_residue25_mv = abs(b25 - bfin)*1e3
let idd_ma = -iavg*1e3
echo "settle_up_ns = $&su"
echo "settle_down_ns = $&sd"
echo "settle_ns = $&settle_ns"
echo "k_eff_per_v = $&k_eff_per_v"
echo "k0_per_v = $&k0_per_v"
echo "ripple_uv = $&ripple_uv"
echo "det_dc_v = $&det_dc_v"
echo "idd_ma = $&idd_ma"
echo "det_step_v = $&dup"
echo "bigstep_residue_mv = $&bigstep_residue_mv"
echo "bigstep_residue25_mv = $&bigstep_residue25_mv"

.endc
.end
