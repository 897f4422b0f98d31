* trap bench: trap impedance Z = v(out)/i against code, the 32 codes
* Bias: cells/bias.sp fed by the bench's 50 uA reference (its current is outside idd_ma).
* out is held at 0.95 V DC by an ideal source behind a noiseless 1 Mohm; the probe is a 1 A AC
* current into out, so v(out) reads Z_trap in ohms (the 1 Mohm in parallel is negligible).
* Per code: series resonance f (reactance rising through zero), R_net = Re Z there, and
* Z0 = (f/2) dX/df there. idd is the trap's own supply current (vtrap), the bias block excluded.
vsup vdd 0 {vdd}
vtrap vdd vddt 0
iiref vdd iref 50u
xbias iref vdd 0 vbn vbc vbt vbd vbp bias
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vob ob 0 0.95
rob ob out 1meg noisy=0
iac 0 out dc 0 ac 1
xt out c0 c1 c2 c3 c4 vddt 0 vbt trap
.control
set num_threads=1
op
let idd = i(vtrap)*1000
set idd_ma = "$&idd"
let vl = v(vdd)
set vlog = "$&vl"
let vxdc = v(xt.x)
let vydc = v(xt.y)
echo "x_dc_v = $&vxdc"
echo "y_dc_v = $&vydc"
let fv = vector(32)
let rv = vector(32)
let zv = vector(32)
set opplot = $curplot
set nfail = 0
set k = 0
while $k < 32
  let cd = $k
  let bt = cd - 2*floor(cd/2)
  let lv = bt*$vlog
  alter vc0 dc = $&lv
  let bt = floor(cd/2) - 2*floor(cd/4)
  let lv = bt*$vlog
  alter vc1 dc = $&lv
  let bt = floor(cd/4) - 2*floor(cd/8)
  let lv = bt*$vlog
  alter vc2 dc = $&lv
  let bt = floor(cd/8) - 2*floor(cd/16)
  let lv = bt*$vlog
  alter vc3 dc = $&lv
  let bt = floor(cd/16)
  let lv = bt*$vlog
  alter vc4 dc = $&lv
  ac lin 361 0.8g 4.4g
  let fz = -1
  let rz = 1e6
  meas ac fz when vi(out)=0 rise=1
  meas ac rz find vr(out) when vi(out)=0 rise=1
  let z0 = 0
  if fz > 0
    let xi = vi(out)
    let ff = real(frequency)
    let j = 0
    while ff[j+1] < fz
      let j = j + 1
    end
    let z0 = fz*(xi[j+1]-xi[j])/(ff[j+1]-ff[j])/2
  else
    let nf1 = $nfail + 1
    set nfail = "$&nf1"
  end
  set fzs = "$&fz"
  set rzs = "$&rz"
  set z0s = "$&z0"
  echo "code $k f $fzs r $rzs z0 $z0s"
  setplot $opplot
  let fv[$k] = $fzs
  let rv[$k] = $rzs
  let zv[$k] = $z0s
  let kk = $k + 1
  set k = "$&kk"
end
let f0_ghz = fv[0]/1e9
let f16_ghz = fv[16]/1e9
let f31_ghz = fv[31]/1e9
let halfspan_pct = 100*(fv[0]-fv[31])/(fv[0]+fv[31])
let step_max_pct = -1e3
let step_min_pct = 1e3
let rnet_min_ohm = 1e6
let best = 0
let j = 0
while j < 32
  if rv[j] < rnet_min_ohm
    let rnet_min_ohm = rv[j]
  end
  if abs(fv[j]-2.44e9) < abs(fv[best]-2.44e9)
    let best = j
  end
  if j < 31
    let st = 200*(fv[j]-fv[j+1])/(fv[j]+fv[j+1])
    if st > step_max_pct
      let step_max_pct = st
    end
    if st < step_min_pct
      let step_min_pct = st
    end
  end
  let j = j + 1
end
let rnet16_ohm = rv[16]
let rnet_best_ohm = rv[best]
let z0_ohm = zv[16]
echo "f0_ghz = $&f0_ghz"
echo "f16_ghz = $&f16_ghz"
echo "f31_ghz = $&f31_ghz"
echo "halfspan_pct = $&halfspan_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "rnet16_ohm = $&rnet16_ohm"
echo "best_code = $&best"
echo "rnet_best_ohm = $&rnet_best_ohm"
echo "rnet_min_ohm = $&rnet_min_ohm"
echo "z0_ohm = $&z0_ohm"
echo "idd_ma = $idd_ma"
echo "fail_codes = $nfail"
.endc
.end
