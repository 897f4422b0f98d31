* bank bench: the trap alone, its bank's range f(0)/f(31) and its least step, at the typical trim code g = 6
* The trap is driven at out by a 1 A AC current, so v(out) is its impedance; the notch is the
* series resonance, where Im Z rises through zero, found at each of the 32 codes. vbt comes from
* a bench diode (nfet_01v8 w=5 l=1) fed 50 uA, as the bias block's vbt diode.
*   ratio         f(0) / f(31)
*   step_min_pct  the least of 100 (f(k) - f(k+1)) / f(k), k = 0 .. 30: a dead or reversed code
*                 shows as a step near or below 0
vdd vdd 0 {vdd}
vss vss 0 0
* ---- bias
ib vdd vbt 50u
xmb vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ---- codes: g = 6 (g1, g2 high); the bank code set from the control loop
vlo lo 0 0
vhi hi 0 {vdd}
vc0 c0 0 dc 0
vc1 c1 0 dc 0
vc2 c2 0 dc 0
vc3 c3 0 dc 0
vc4 c4 0 dc 0
xt out c0 c1 c2 c3 c4 lo hi hi lo vdd vss vbt trap
* ---- drive: out held near the LNA's output DC through 1 Mohm
vob ob 0 0.95
rb out ob 1meg
iac 0 out dc 0 ac 1
* the AC scans' options (sim::ac_options, Design failures W6); no .noise here
.option noopiter klu
.control
set num_threads=1
op
let vv = v(vdd)
set vddv = "$&vv"
destroy all
save v(out)
set smin = 1000
set k = 0
while $k < 32
  let b0 = ($k % 2) * $vddv
  let b1 = (floor($k / 2) % 2) * $vddv
  let b2 = (floor($k / 4) % 2) * $vddv
  let b3 = (floor($k / 8) % 2) * $vddv
  let b4 = (floor($k / 16) % 2) * $vddv
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4
  ac lin 1501 0.5g 8g
  meas ac fk when vi(out)=0 rise=1
  let fkv = fk
  if $k = 0
    set f0 = "$&fkv"
  else
    let st = 100 * ($fprev - fkv) / $fprev
    if st < $smin
      set smin = "$&st"
    end
  end
  if $k = 31
    set f31 = "$&fkv"
  end
  set fprev = "$&fkv"
  destroy all
  let kk = $k + 1
  set k = "$&kk"
end
let ratio_v = $f0 / $f31
let f0_ghz_v = $f0 / 1e9
let f31_ghz_v = $f31 / 1e9
echo "f0_ghz = $&f0_ghz_v"
echo "f31_ghz = $&f31_ghz_v"
echo "ratio = $&ratio_v"
echo "step_min_pct = $smin"
.endc
.end
