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
*        whole front end as pintrap connects it, calm low, trap at its best code (an AC scan
*        of the 32 codes at 2.44 GHz, as in the blocker bench)
*   det  the detector's flipped voltage follower, broken between fa (x) and the gate of xm4b
*        (y), with the comparator attached and store high
*   cmp  each comparator stage's pair in unity feedback through its store switches, store high,
*        broken between the pair's outputs (x) and the switches (y) on both sides at once:
*        differential and common mode for each stage, the worst of the four printed
* A break inside a cell needs the probe inside it: lna_stab, det_stab and cmp_stab below are
* copies of cells/lna.sp, cells/det.sp and cells/cmp.sp (comments dropped) that differ only by
* the probe's nets on their ports. Keep them in step with the cells.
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

* --- the front end, as pintrap connects it, for the code scan (calm low, store high)
iirs  vdd irs 50u
xbs   irs vdd 0 vbns vbcs vbts vbds vbps bias
vems  ems 0 dc 0 ac 1
xps   ems ins 0 rf_port
xls   ins outs 0 vdd 0 vbns vbcs lna
xts   outs code0 code1 code2 code3 code4 vdd 0 vbts trap
xds   outs dets vdd 0 vbds det
xcs   dets store 0 cmps vdd 0 vbps cmp
xms   outs lo 0 mixer_load

* --- lna loop: the same front end around lna_stab; x = out, y = rf (the feedback resistor's end)
.subckt fe_stab out rf code0 code1 code2 code3 code4 lo store vdd
iiref vdd iref 50u
xbias iref vdd 0 vbn vbc vbt vbd vbp bias
vemf  emf 0 dc 0
xport emf in 0 rf_port
xlna  in out 0 vdd 0 vbn vbc rf lna_stab
xtrap out code0 code1 code2 code3 code4 vdd 0 vbt trap
xdet  out det vdd 0 vbd det
xcmp  det store 0 cmp vdd 0 vbp cmp
xload out lo 0 mixer_load
.ends fe_stab
xflv  olv rlv code0 code1 code2 code3 code4 lo store vdd fe_stab
vplv  rlv olv dc 0 ac 1
xfli  oli rli code0 code1 code2 code3 code4 lo store vdd fe_stab
vpli  rli oli dc 0
ipli  0 oli dc 0 ac 1

* --- det loop: bias, det_stab and the comparator, store high; x = fa, y = fab (xm4b's gate).
* The detector's input is AC-coupled, so it is held at vss.
.subckt det_loop fa fab store vdd
iiref vdd iref 50u
xbias iref vdd 0 vbn vbc vbt vbd vbp bias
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
xbias iref vdd 0 vbn vbc vbt vbd vbp bias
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

* --- the copies with the probe's nets on their ports
.subckt lna_stab in out calm vdd vss vbn vbc rfo
xmi0  a   in  vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
xmi1  a   g   vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xmi2  a   g   vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
xmi3  a   g   vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
xmi4  a   g   vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
xmi5  a   g   vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
xmi6  a   g   vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
xmi7  a   g   vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
xmi8  a   g   vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
xcc   in  g   sky130_fd_pr__cap_mim_m3_1 w=41.7 l=41.7
cbp   g   vss 28.3f
xrb0  vbn  in  vss sky130_fd_pr__res_high_po w=0.35 l=9.06
xrb1  vbsw g   vss sky130_fd_pr__res_high_po w=0.35 l=2.35
xmc   out vbc a   vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=48 ad=13.92 as=14.5 pd=109.92 ps=114.5
xcvc  vbc vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xmp   out gp  vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18
xcp   in  gp  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cbpp  gp  vss 17.6f
xrgp  vgpd gp  vss sky130_fd_pr__res_high_po w=0.35 l=3.83
xmnr  nr1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmnrc rr  vbc nr1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmpd  rr  vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrls  rr  vgpd vss sky130_fd_pr__res_high_po w=0.35 l=9.54
xrss  vgpd vss vss sky130_fd_pr__res_high_po w=0.35 l=31.08
xmpo  vgpd calmb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrl   vdd out vss sky130_fd_pr__res_high_po w=2 l=3.69
xrf   rfo fb  vss sky130_fd_pr__res_high_po w=2.85 l=2.1
xcf   in  fb  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cbpf  fb  vss 17.6f
xinp  calmb calm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn  calmb calm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgn  vbn  calmb vbsw vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgp  vbn  calm  vbsw vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpd  vbsw calm  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsb  out t   vss sky130_fd_pr__res_high_po w=5 l=3.69
xmsb  t   calm  vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xrsa  out u   vss sky130_fd_pr__res_high_po w=8 l=0.86
xmsa  u   calmb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
.ends lna_stab
.subckt det_stab out det vdd vss vbd fa fab
xmb1  pd   vbd  vss  vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpd  pd   pd   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmpr  vrep pd   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmrep vrep vrep vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmfp  vbf  pd   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmfs  vss  vss  vbf  vbf sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xcbf  vbf  vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc1  out  g1  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cpb1  g1   vss 3f
xrg1  vrep g1   vss sky130_fd_pr__res_high_po w=0.69 l=30
xm1   c1   g1   vss  vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.5 as=1.8 pd=8 ps=10
xm1c  d1   vdd  c1   vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.5 as=1.5 pd=8 ps=8
xrl1  vdd  d1   vss sky130_fd_pr__res_high_po w=2 l=9
xcc2  d1   g2  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cpb2  g2   vss 3f
xrg2  vrep g2   vss sky130_fd_pr__res_high_po w=0.69 l=30
xm2   c2   g2   vss  vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.5 as=1.8 pd=8 ps=10
xm2c  d2   vdd  c2   vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.5 as=1.5 pd=8 ps=8
xrl2  vdd  d2   vss sky130_fd_pr__res_high_po w=2 l=9
xcc3  d2   g3  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cpb3  g3   vss 3f
xrg3  vbf  g3   vss sky130_fd_pr__res_high_po w=0.69 l=22
xm3   vdd  g3   s1   vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xm3b  s1   vbd  vss  vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcs1  s1   vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrf1  s1   f1   vss sky130_fd_pr__res_high_po w=2 l=2.1
xcf1  f1   vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrf2  f1   f2   vss sky130_fd_pr__res_high_po w=1.5 l=7.1
xcf2  f2   vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xm4   fa   f2   det  det sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
xm4s  fa   vbd  vss  vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xm4b  det  fab  vdd  vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xcdet det  vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends det_stab
.subckt cmp_stab det store strobe cmp vdd vss vbp o1n q1n o1p q1p o2n q2n o2p q2p
xi0n s1b store vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi0p s1b store vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n s1  s1b   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p s1  s1b   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n dl  s1    vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p dl  s1    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n s2  dl    vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p s2  dl    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n s2b s2    vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi4p s2b s2    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1p det a1p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc1n vss a1n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
cpb1 det vss 40f
xm1a o1n a1p t1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xm1b o1p a1n t1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xm1t t1  vbp vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xr1a vdd o1n vss sky130_fd_pr__res_high_po w=2 l=16
xr1b vdd o1p vss sky130_fd_pr__res_high_po w=2 l=16
xs1an a1p s1  q1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1ap a1p s1b q1n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1bn a1n s1  q1p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1bp a1n s1b q1p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc2p o1p a2p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc2n o1n a2n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xm2a o2n a2p t2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xm2b o2p a2n t2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xm2t t2  vbp vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xr2a vdd o2n vss sky130_fd_pr__res_high_po w=2 l=16
xr2b vdd o2p vss sky130_fd_pr__res_high_po w=2 l=16
xs2an a2p s2  q2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2ap a2p s2b q2n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2bn a2n s2  q2p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2bp a2n s2b q2p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlt  lt  strobe vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlia xp  o2p lt vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xlib xn  o2n lt vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xlna lp  ln  xp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlnb ln  lp  xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpa lp  ln  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpb ln  lp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr0a lp  strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0b ln  strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0c xp  strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0d xn  strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn  sp  lp  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp  sp  lp  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn  rp  ln  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrp  rp  ln  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1n q   rp  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq2n q   qb  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq1p nq1 rp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2p q   qb  nq1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1n qb  sp  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2n qb  q   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1p nb1 sp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p qb  q   nb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo1n cmp qb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1p cmp qb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cmp_stab

.control
set num_threads=1
* --- the best code: AC at 2.44 GHz at each of the 32 codes, least gain
op
let vv = v(vdd)
set vddv = "$&vv"
set best = -1
set gbest = 1e9
set k = 0
while $k < 32
  let b0 = ($k % 2) * $vddv
  let b1 = (floor($k / 2) % 2) * $vddv
  let b2 = (floor($k / 4) % 2) * $vddv
  let b3 = (floor($k / 8) % 2) * $vddv
  let b4 = (floor($k / 16) % 2) * $vddv
  alter vc0 $&b0
  alter vc1 $&b1
  alter vc2 $&b2
  alter vc3 $&b3
  alter vc4 $&b4
  ac lin 1 2.44e9 2.44e9
  let g = mag(v(outs))
  if g < $gbest
    set gbest = "$&g"
    set best = $k
  end
  destroy
  let kk = $k + 1
  set k = "$&kk"
end
echo "best_code = $best"
let b0 = ($best % 2) * $vddv
let b1 = (floor($best / 2) % 2) * $vddv
let b2 = (floor($best / 4) % 2) * $vddv
let b3 = (floor($best / 8) % 2) * $vddv
let b4 = (floor($best / 16) % 2) * $vddv
alter vc0 $&b0
alter vc1 $&b1
alter vc2 $&b2
alter vc3 $&b3
alter vc4 $&b4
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
