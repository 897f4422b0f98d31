* lna: bias + LNA + fixtures; gain, S11, NF, Z_th, calm mode, blocker, operating points
* Copies of bias + LNA, each on its own reference, so each analysis sees one condition:
*   a  calm low, trap stand-in on out: gain, S11, NF, operating points, power
*   b  calm low, trap stand-in removed, EMF 0, 1 A AC into out: Z_th and C_out
*   c  calm high, trap stand-in on out: gain in calibration mode
*   d  calm high, as b: Z_th in calibration mode
*   e  calm low, trap on: 4 GHz tone alone (-50 dBm available)
*   f  calm low, trap on: 4 GHz tone with a -20 dBm 2.44 GHz blocker
*   g  calm high, out to AC ground through 1 nF (meter vscg), -15 dBm 2.44 GHz calibration
*      tone (EMF 112.5 mV peak): the notch current, the current the LNA can push into the
*      trap at its notch; small-signal (AC, scaled to the tone) and large-signal (the
*      2.44 GHz Fourier component over 25-50 ns, 61 periods, and the peak)
*   h  calm low, as g, AC only: the notch current in normal operation, for reference
* Trap stand-in: ideal series 5 ohm, 29 nH, 145 fF to vss (notch 2.44 GHz, Z0 about 450
* ohm); detector input: 20 fF to vss.

vvss vss 0 0
vdd  vdd 0 {vdd}
vlo  lo  vss {vdd}
vcl  calm_lo vss 0
vch  calm_hi vss {vdd}

* --- a ---
vmba vdd vddba 0
iirefa vddba irefa 50u
xbiasa irefa vddba vss vbn vbc vbt vbd vbp bias
vmla vdd vddla 0
xlna  in out calm_lo vddla vss vbn vbc lna
xport emf in vss rf_port
vemf  emf vss dc 0 ac 1
xload out lo vss mixer_load
rtra out tra1 5
ltra tra1 tra2 29n
ctra tra2 vss 145f
cdeta out vss 20f

* --- b ---
iirefb vdd irefb 50u
xbiasb irefb vdd vss vbnb vbcb vbtb vbdb vbpb bias
xlnab inb outb calm_lo vdd vss vbnb vbcb lna
xportb emfb inb vss rf_port
vemfb emfb vss dc 0
xloadb outb lo vss mixer_load
cdetb outb vss 20f
izb vss outb dc 0 ac 1

* --- c ---
iirefc vdd irefc 50u
xbiasc irefc vdd vss vbnc vbcc vbtc vbdc vbpc bias
vmlc vdd vddlc 0
xlnac inc outc calm_hi vddlc vss vbnc vbcc lna
xportc emfc inc vss rf_port
vemfc emfc vss dc 0 ac 1
xloadc outc lo vss mixer_load
rtrc outc trc1 5
ltrc trc1 trc2 29n
ctrc trc2 vss 145f
cdetc outc vss 20f

* --- d ---
iirefd vdd irefd 50u
xbiasd irefd vdd vss vbnd vbcd vbtd vbdd vbpd bias
xlnad ind outd calm_hi vdd vss vbnd vbcd lna
xportd emfd ind vss rf_port
vemfd emfd vss dc 0
xloadd outd lo vss mixer_load
cdetd outd vss 20f
izd vss outd dc 0 ac 1

* --- e: 4 GHz tone, 2 mV peak EMF ---
iirefe vdd irefe 50u
xbiase irefe vdd vss vbne vbce vbte vbde vbpe bias
xlnae ine oute calm_lo vdd vss vbne vbce lna
xporte emfe ine vss rf_port
vtne  emfe vss dc 0 sin(0 2m 4e9)
xloade oute lo vss mixer_load
rtre oute tre1 5
ltre tre1 tre2 29n
ctre tre2 vss 145f
cdete oute vss 20f

* --- f: the same tone plus the 2.44 GHz blocker, 63.2 mV peak EMF ---
iireff vdd ireff 50u
xbiasf ireff vdd vss vbnf vbcf vbtf vbdf vbpf bias
xlnaf inf outf calm_lo vdd vss vbnf vbcf lna
xportf emff inf vss rf_port
vblf  emff emff1 dc 0 sin(0 63.2m 2.44e9)
vtnf  emff1 vss dc 0 sin(0 2m 4e9)
xloadf outf lo vss mixer_load
rtrf outf trf1 5
ltrf trf1 trf2 29n
ctrf trf2 vss 145f
cdetf outf vss 20f

* --- g: calm high, out shorted at RF, calibration tone ---
iirefg vdd irefg 50u
xbiasg irefg vdd vss vbng vbcg vbtg vbdg vbpg bias
xlnag ing outg calm_hi vdd vss vbng vbcg lna
xportg emfg ing vss rf_port
vtng  emfg vss dc 0 ac 1 sin(0 112.5m 2.44e9)
xloadg outg lo vss mixer_load
cdetg outg vss 20f
cscg  outg scg 1n
vscg  scg vss 0

* --- h: calm low, out shorted at RF (AC only) ---
iirefh vdd irefh 50u
xbiash irefh vdd vss vbnh vbch vbth vbdh vbph bias
xlnah inh outh calm_lo vdd vss vbnh vbch lna
xporth emfh inh vss rf_port
vemfh emfh vss dc 0 ac 1
xloadh outh lo vss mixer_load
cdeth outh vss 20f
csch  outh sch 1n
vsch  sch vss 0

.control
set num_threads=1
set noaskquit

* ---- operating point ----
op
let idd_ma = i(vmla)*1000
let vout_dc = v(out)
let vout_calm_dc = v(outc)
let idd_calm_ma = i(vmlc)*1000
let ibias_ma = i(vmba)*1000
let in_id_ma = (@m.xlna.xmi0.msky130_fd_pr__nfet_01v8[id]+@m.xlna.xmi1.msky130_fd_pr__nfet_01v8[id]+@m.xlna.xmi2.msky130_fd_pr__nfet_01v8[id]+@m.xlna.xmi3.msky130_fd_pr__nfet_01v8[id]+@m.xlna.xmi4.msky130_fd_pr__nfet_01v8[id]+@m.xlna.xmi5.msky130_fd_pr__nfet_01v8[id]+@m.xlna.xmi6.msky130_fd_pr__nfet_01v8[id]+@m.xlna.xmi7.msky130_fd_pr__nfet_01v8[id])*1000
let in_gm_ms = (@m.xlna.xmi0.msky130_fd_pr__nfet_01v8[gm]+@m.xlna.xmi1.msky130_fd_pr__nfet_01v8[gm]+@m.xlna.xmi2.msky130_fd_pr__nfet_01v8[gm]+@m.xlna.xmi3.msky130_fd_pr__nfet_01v8[gm]+@m.xlna.xmi4.msky130_fd_pr__nfet_01v8[gm]+@m.xlna.xmi5.msky130_fd_pr__nfet_01v8[gm]+@m.xlna.xmi6.msky130_fd_pr__nfet_01v8[gm]+@m.xlna.xmi7.msky130_fd_pr__nfet_01v8[gm])*1000
let in_gmid = in_gm_ms/in_id_ma
let in_vds = v(xlna.a)
let in_vgs = v(in)
let in_cgg_ff = (@m.xlna.xmi0.msky130_fd_pr__nfet_01v8[cgg]+@m.xlna.xmi1.msky130_fd_pr__nfet_01v8[cgg]+@m.xlna.xmi2.msky130_fd_pr__nfet_01v8[cgg]+@m.xlna.xmi3.msky130_fd_pr__nfet_01v8[cgg]+@m.xlna.xmi4.msky130_fd_pr__nfet_01v8[cgg]+@m.xlna.xmi5.msky130_fd_pr__nfet_01v8[cgg]+@m.xlna.xmi6.msky130_fd_pr__nfet_01v8[cgg]+@m.xlna.xmi7.msky130_fd_pr__nfet_01v8[cgg])*1e15
let in_ft_ghz = in_gm_ms*1e-3/(2*pi*in_cgg_ff*1e-15)/1e9
let in_vdsat = @m.xlna.xmi0.msky130_fd_pr__nfet_01v8[vdsat]
let casc_id_ma = @m.xlna.xmc.msky130_fd_pr__nfet_01v8_lvt[id]*1000
let casc_gm_ms = @m.xlna.xmc.msky130_fd_pr__nfet_01v8_lvt[gm]*1000
let casc_vds = v(out)-v(xlna.a)
let casc_vdsat = @m.xlna.xmc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let casc_cgg_ff = @m.xlna.xmc.msky130_fd_pr__nfet_01v8_lvt[cgg]*1e15
let bleed_id_ma = @m.xlna.xmb.msky130_fd_pr__pfet_01v8_lvt[id]*1000
let bleed_gm_ms = @m.xlna.xmb.msky130_fd_pr__pfet_01v8_lvt[gm]*1000
let rl_ma = casc_id_ma - bleed_id_ma
let calm_in_id_ma = (@m.xlnac.xmi0.msky130_fd_pr__nfet_01v8[id]+@m.xlnac.xmi1.msky130_fd_pr__nfet_01v8[id]+@m.xlnac.xmi2.msky130_fd_pr__nfet_01v8[id]+@m.xlnac.xmi3.msky130_fd_pr__nfet_01v8[id]+@m.xlnac.xmi4.msky130_fd_pr__nfet_01v8[id]+@m.xlnac.xmi5.msky130_fd_pr__nfet_01v8[id]+@m.xlnac.xmi6.msky130_fd_pr__nfet_01v8[id]+@m.xlnac.xmi7.msky130_fd_pr__nfet_01v8[id])*1000
let calm_in_gm_ms = (@m.xlnac.xmi0.msky130_fd_pr__nfet_01v8[gm]+@m.xlnac.xmi1.msky130_fd_pr__nfet_01v8[gm]+@m.xlnac.xmi2.msky130_fd_pr__nfet_01v8[gm]+@m.xlnac.xmi3.msky130_fd_pr__nfet_01v8[gm]+@m.xlnac.xmi4.msky130_fd_pr__nfet_01v8[gm]+@m.xlnac.xmi5.msky130_fd_pr__nfet_01v8[gm]+@m.xlnac.xmi6.msky130_fd_pr__nfet_01v8[gm]+@m.xlnac.xmi7.msky130_fd_pr__nfet_01v8[gm])*1000
let calm_bleed_id_ma = @m.xlnac.xmb.msky130_fd_pr__pfet_01v8_lvt[id]*1000
let calm_shunt_ma = @m.xlnac.xmsh.msky130_fd_pr__nfet_01v8[id]*1000
let calm_sw_ohm = v(xlnac.t)/@m.xlnac.xmsh.msky130_fd_pr__nfet_01v8[id]
let vbn_v = v(vbn)
let vbc_v = v(vbc)
let vbt_v = v(vbt)
let vbd_v = v(vbd)
let vbp_v = v(vbp)
let ibt_ua = @m.xbiasa.xmt.msky130_fd_pr__nfet_01v8[id]*1e6
let ibd_ua = @m.xbiasa.xmd.msky130_fd_pr__nfet_01v8[id]*1e6
let ibp_ua = @m.xbiasa.xmp.msky130_fd_pr__nfet_01v8[id]*1e6
let ibn_ua = @m.xbiasa.xrn.msky130_fd_pr__nfet_01v8[id]*1e6
let ibc_ua = @m.xbiasa.xsb.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let lna_mw = idd_ma*v(vdd)
let bias_mw = ibias_ma*v(vdd)
let tempc = @r.xport.rs[temp]

* ---- AC: 2.40-4.80 GHz in 10 MHz steps ----
ac lin 241 2.4e9 4.8e9
let g = db(2*v(out))
let gc = db(2*v(outc))
let s11 = db(2*v(xport.src)-1)
let zth = mag(v(outb))
let zthc = mag(v(outd))
let zs = 50*v(xport.src)/(1-v(xport.src))
let yin = 1/zs - j(2*pi*frequency*120e-15)
let cin = imag(yin)/(2*pi*frequency)*1e15
let rin = 1/real(yin)
* effective C at out from the Z_th copy (includes the feedback loop, detector and mixer)
let cout = imag(1/v(outb))/(2*pi*frequency)*1e15
meas ac m_g4 find g at=4e9
meas ac m_g244 find g at=2.44e9
meas ac m_g31 find g at=3.1e9
meas ac m_g48 find g at=4.8e9
meas ac m_gmin min g from=3.1e9 to=4.8e9
meas ac m_s11 max s11 from=3.1e9 to=4.8e9
meas ac m_zth find zth at=2.44e9
meas ac m_zthc find zthc at=2.44e9
meas ac m_gc4 find gc at=4e9
meas ac m_gc244 find gc at=2.44e9
meas ac m_rin31 find rin at=3.1e9
meas ac m_rin4 find rin at=4e9
meas ac m_cin4 find cin at=4e9
meas ac m_cout4 find cout at=4e9
let zthr = real(v(outb))
let zthi = imag(v(outb))
meas ac m_zthr find zthr at=2.44e9
meas ac m_zthi find zthi at=2.44e9
let zthcr = real(v(outd))
let zthci = imag(v(outd))
meas ac m_zthcr find zthcr at=2.44e9
meas ac m_zthci find zthci at=2.44e9
* Z_th change between the calm states at 2.44 GHz, |Z_th(calm) - Z_th| over |Z_th|
let dzth = mag(v(outd)-v(outb))/mag(v(outb))*100
meas ac m_dzth find dzth at=2.44e9
* notch current into the RF short, mA peak under the 112.5 mV peak EMF
let iscc = mag(i(vscg))*112.5
let iscn = mag(i(vsch))*112.5
meas ac m_iscc find iscc at=2.44e9
meas ac m_iscn find iscn at=2.44e9

* ---- noise (default solver), 3.1-4.8 GHz in 50 MHz steps ----
noise v(out) vemf lin 35 3.1e9 4.8e9
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*(op1.tempc+273.15)*50))
let nf_max = vecmax(nf)
let nf_31 = nf[0]
let nf_4 = nf[18]
let nf_48 = nf[34]

* ---- transient: blocker (e, f); 4 GHz gain from a DFT over 25-50 ns (100 and 61 periods) ----
tran 1p 50n 0 1p
linearize v(oute) v(outf) i(vscg)
let n0 = 25000
let n1 = 49999
let tt = time[n0,n1]
let ve = v(oute)[n0,n1]
let vf = v(outf)[n0,n1]
let w4 = 2*pi*4e9
let ae = 2*sqrt(mean(ve*cos(w4*tt))^2 + mean(ve*sin(w4*tt))^2)
let af = 2*sqrt(mean(vf*cos(w4*tt))^2 + mean(vf*sin(w4*tt))^2)
let gtone = 20*log10(ae/1m)
let gdrop = 20*log10(ae/af)
let ig = i(vscg)[n0,n1]
let w2 = 2*pi*2.44e9
let isct1 = 2*sqrt(mean(ig*cos(w2*tt))^2 + mean(ig*sin(w2*tt))^2)*1000
let isct2 = 2*sqrt(mean(ig*cos(2*w2*tt))^2 + mean(ig*sin(2*w2*tt))^2)*1000
let isctpk = vecmax(abs(ig-mean(ig)))*1000

echo "gain_4g_db = $&ac1.m_g4"
echo "gain_2g44_db = $&ac1.m_g244"
echo "gain_3g1_db = $&ac1.m_g31"
echo "gain_4g8_db = $&ac1.m_g48"
echo "gain_min_db = $&ac1.m_gmin"
echo "s11_max_db = $&ac1.m_s11"
echo "nf_max_db = $&noise1.nf_max"
echo "nf_3g1_db = $&noise1.nf_31"
echo "nf_4g_db = $&noise1.nf_4"
echo "nf_4g8_db = $&noise1.nf_48"
echo "zth_ohm = $&ac1.m_zth"
echo "zth_re_ohm = $&ac1.m_zthr"
echo "zth_im_ohm = $&ac1.m_zthi"
echo "gain_calm_4g_db = $&ac1.m_gc4"
echo "gain_calm_2g44_db = $&ac1.m_gc244"
echo "zth_calm_ohm = $&ac1.m_zthc"
echo "zth_calm_re_ohm = $&ac1.m_zthcr"
echo "zth_calm_im_ohm = $&ac1.m_zthci"
echo "zth_calm_change_pct = $&ac1.m_dzth"
echo "notch_i_calm_ss_ma = $&ac1.m_iscc"
echo "notch_i_calm_ma = $&isct1"
echo "notch_i_calm_2h_ma = $&isct2"
echo "notch_i_calm_pk_ma = $&isctpk"
echo "notch_i_norm_ss_ma = $&ac1.m_iscn"
echo "rin_3g1_ohm = $&ac1.m_rin31"
echo "rin_4g_ohm = $&ac1.m_rin4"
echo "cin_4g_ff = $&ac1.m_cin4"
echo "cout_4g_ff = $&ac1.m_cout4"
echo "tone_gain_4g_db = $&gtone"
echo "blocker_drop_db = $&gdrop"
echo "idd_ma = $&op1.idd_ma"
echo "lna_mw = $&op1.lna_mw"
echo "bias_ma = $&op1.ibias_ma"
echo "bias_mw = $&op1.bias_mw"
echo "vout_dc = $&op1.vout_dc"
echo "vout_calm_dc = $&op1.vout_calm_dc"
echo "in_id_ma = $&op1.in_id_ma"
echo "in_gm_ms = $&op1.in_gm_ms"
echo "in_gmid = $&op1.in_gmid"
echo "in_vgs = $&op1.in_vgs"
echo "in_vds = $&op1.in_vds"
echo "in_vdsat = $&op1.in_vdsat"
echo "in_cgg_ff = $&op1.in_cgg_ff"
echo "in_ft_ghz = $&op1.in_ft_ghz"
echo "casc_id_ma = $&op1.casc_id_ma"
echo "casc_gm_ms = $&op1.casc_gm_ms"
echo "casc_vds = $&op1.casc_vds"
echo "casc_vdsat = $&op1.casc_vdsat"
echo "casc_cgg_ff = $&op1.casc_cgg_ff"
echo "bleed_id_ma = $&op1.bleed_id_ma"
echo "bleed_gm_ms = $&op1.bleed_gm_ms"
echo "load_ma = $&op1.rl_ma"
echo "idd_calm_ma = $&op1.idd_calm_ma"
echo "calm_in_id_ma = $&op1.calm_in_id_ma"
echo "calm_in_gm_ms = $&op1.calm_in_gm_ms"
echo "calm_bleed_id_ma = $&op1.calm_bleed_id_ma"
echo "calm_shunt_ma = $&op1.calm_shunt_ma"
echo "calm_sw_ohm = $&op1.calm_sw_ohm"
echo "vbn = $&op1.vbn_v"
echo "vbc = $&op1.vbc_v"
echo "vbt = $&op1.vbt_v"
echo "vbd = $&op1.vbd_v"
echo "vbp = $&op1.vbp_v"
echo "ibt_ua = $&op1.ibt_ua"
echo "ibd_ua = $&op1.ibd_ua"
echo "ibp_ua = $&op1.ibp_ua"
echo "ibn_ua = $&op1.ibn_ua"
echo "ibc_ua = $&op1.ibc_ua"
.endc
.end
