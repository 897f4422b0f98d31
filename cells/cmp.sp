* cmp: offset-stored comparator of the pintrap calibration loop.
* Two cascaded res_high_po-loaded NMOS pairs, each with input offset storage (each
* pair device diode-connected by a transmission gate while store is high), ahead of a
* StrongARM latch, an SR latch and a buffer. cmp = 1 when det now exceeds the det
* held at store's falling edge. Stage 1 is released first, stage 2 two long-channel
* inverter delays later, so stage 2 stores stage 1's release error (its charge injection
* and residual offset).
* Tails are mirrored from vbp (gate of a 5/1 diode at 50 uA): I = 50 uA x W/5.
.subckt cmp det store strobe cmp vdd vss vbp

* ---- store phase clocks ------------------------------------------------------------
xi0n s1b store vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xi0p s1b store vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xi1n s1  s1b   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xi1p s1  s1b   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
* long-channel pair of inverters: the stage-2 release delay
xi2n dl  s1    vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
xi2p dl  s1    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
xi3n s2  dl    vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
xi3p s2  dl    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
xi4n s2b s2    vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xi4p s2b s2    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15

* ---- storage ------------------------------------------------------------------------
* 2 pF a side. det side: det -> a1p. Reference side: a1n to vss, the quiet plate.
xc1p det a1p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc1n vss a1n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* bottom-plate parasitic of xc1p (estimate, on det)
cpb1 det vss 40f

* ---- stage 1 ------------------------------------------------------------------------
* pair 30/0.5 each at 200 uA (gm 2.34 mS at tt, gm/Id 11.6); separate instances so
* mismatch draws apart.
xm1a o1n a1p t1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6
xm1b o1p a1n t1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6
* 400 uA tail
xm1t t1  vbp vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8
* loads 2.8 kohm: stage gain 5.7 at tt, 7.1 at ss_cold (simulated). Stored common mode
* 1.23 V at tt and 1.09 V at ss_hot, where the tail is left 0.27 V, at its vdsat.
xr1a vdd o1n vss sky130_fd_pr__res_high_po w=2 l=16
xr1b vdd o1p vss sky130_fd_pr__res_high_po w=2 l=16
* IOS switches, large for a fast store loop on 2 pF; their release charge is stored by
* stage 2.
xs1an a1p s1  o1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xs1ap a1p s1b o1n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
xs1bn a1n s1  o1p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xs1bp a1n s1b o1p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15

* ---- coupling to stage 2 -----------------------------------------------------------
xc2p o1p a2p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc2n o1n a2n sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- stage 2 ------------------------------------------------------------------------
xm2a o2n a2p t2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6
xm2b o2p a2n t2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6
xm2t t2  vbp vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8
xr2a vdd o2n vss sky130_fd_pr__res_high_po w=2 l=16
xr2b vdd o2p vss sky130_fd_pr__res_high_po w=2 l=16
* small IOS switches: little release charge
xs2an a2p s2  o2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs2ap a2p s2b o2n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xs2bn a2n s2  o2p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs2bp a2n s2b o2p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* ---- StrongARM latch ------------------------------------------------------------------
xlt  lt  strobe vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
* input pair 24/0.5: Vt offset about 1.4 mV sigma by the kit's matching constant (hand
* estimate), divided at det by the preamp gain of about 28
xlia xp  o2p lt vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4
xlib xn  o2n lt vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4
xlna lp  ln  xp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xlnb ln  lp  xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xlpa lp  ln  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xlpb ln  lp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
* reset: strobe low precharges all four nodes
xr0a lp  strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xr0b ln  strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xr0c xp  strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xr0d xn  strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15

* ---- SR latch and buffer ------------------------------------------------------------
* Equal inverters buffer lp and ln: the latch nodes then see the same load whatever state
* the SR latch holds (a NAND latch hung on lp/ln directly loaded them by its state and gave
* the latch a history-dependent offset of several mV).
xsn  sp  lp  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xsp  sp  lp  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xrn  rp  ln  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xrp  rp  ln  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
* NOR latch: sp high (det rose) clears qb and sets q; rp high sets qb.
xq1n q   rp  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq2n q   qb  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq1p nq1 rp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xq2p q   qb  nq1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xb1n qb  sp  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xb2n qb  q   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xb1p nb1 sp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xb2p qb  q   nb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
* buffer: cmp = not qb = q
xo1n cmp qb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xo1p cmp qb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends cmp
