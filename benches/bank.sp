* bank bench: the trap alone, its bank's range f(0)/f(31) at the typical trim code g = 6
* Each trap is driven at out by a 1 A AC current, so v(out) is its impedance; the notch is the
* series resonance, where Im Z rises through zero. vbt comes from a bench diode (nfet_01v8
* w=5 l=1) fed 50 uA, as the bias block's vbt diode.
vdd vdd 0 {vdd}
vss vss 0 0
* ---- bias
ib vdd vbt 50u
xmb vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ---- codes: g = 6 (g1, g2 high); bank code 0 on xt0, 31 on xt31
vlo lo 0 0
vhi hi 0 {vdd}
xt0  out0  lo lo lo lo lo lo hi hi lo vdd vss vbt trap
xt31 out31 hi hi hi hi hi lo hi hi lo vdd vss vbt trap
* ---- drive: out held near the LNA's output DC through 1 Mohm
vob ob 0 0.95
rb0 out0 ob 1meg
rb31 out31 ob 1meg
iac0 0 out0 dc 0 ac 1
iac31 0 out31 dc 0 ac 1
.control
set num_threads=1
save v(out0) v(out31)
ac lin 3001 0.5g 8g
meas ac f0 when vi(out0)=0 rise=1
meas ac f31 when vi(out31)=0 rise=1
let ratio_v = f0 / f31
let f0_ghz_v = f0 / 1e9
let f31_ghz_v = f31 / 1e9
echo "f0_ghz = $&f0_ghz_v"
echo "f31_ghz = $&f31_ghz_v"
echo "ratio = $&ratio_v"
.endc
.end
