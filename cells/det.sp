* det: envelope detector of the pintrap calibration loop.
* out (LNA output, 2.44 GHz tone) -> two AC-coupled cascoded CS gain stages
* -> NMOS source follower near threshold (square-law detection on C_s1)
* -> two res_high_po + MIM poles -> PMOS flipped voltage follower driving det (2 pF).
* The follower's gate bias vbf comes from a PMOS follower (low impedance, fast recovery).
* det rises with the tone amplitude at out.
* Currents are mirrored from vbd (gate of a 5/1 diode at 50 uA): I = 50 uA x W/5.
.subckt det out det vdd vss vbd

* ---- bias tree -------------------------------------------------------------
* NMOS mirror 50 uA out of the PMOS diode pd.
xmb1  pd   vbd  vss  vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
xmpd  pd   pd   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
* PMOS mirror 50 uA into the gain-stage replica diode vrep.
xmpr  vrep pd   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
* Replica of a gain device at 1/5 scale (w=2 against w=10): each gain stage carries about
* 290 uA at tt (the replica's lower Vds costs it some DIBL current).
xmrep vrep vrep vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Follower gate bias vbf about 1.14 V (tt; 1.07-1.25 V over the corners, simulated) from
* the source of a PMOS follower, gate at vss, body at its source: a low-impedance node (about
* 1/gm, 1 kohm) that takes the charge stage 2's rectified DC shift pushes through xrg3 and
* recovers in about 1 ns. (The first cut's 10 kohm divider with 3 pF took 30 ns: failures.)
* Its |Vgs| rises at cold and slow corners as xm3's Vgs does, so s1 holds 0.35-0.50 V.
* 50 uA from the PMOS mirror; l=0.5 for the larger |Vgs|.
xmfp  vbf  pd   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
xmfs  vss  vss  vbf  vbf sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4
* 1 pF: with about 1 kohm a 1 ns pole; keeps the gain stages' RF off vbf
xcbf  vbf  vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---- gain stage 1 ----------------------------------------------------------
* 100 fF coupling MIM: simulated input capacitance 17 fF at 2.44 GHz (tt); the divider
* into g1 keeps 0.84 of the tone.
xcc1  out  g1  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* bottom-plate parasitic of xcc1 (estimate, on the g1 side)
cpb1  g1   vss 3f
* 20 kohm gate bias from the replica; its corner (about 70 MHz) is far below the tone.
xrg1  vrep g1   vss sky130_fd_pr__res_high_po w=0.69 l=30
* CS device at about 29 uA/um (gm/Id about 9, gm 2.65 mS at tt); the cascode, gate at vdd,
* keeps Miller capacitance off g1.
xm1   c1   g1   vss  vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.5 as=1.8 pd=8 ps=10
xm1c  d1   vdd  c1   vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.5 as=1.5 pd=8 ps=8
* 1.6 kohm load: about 3.2 from g1 to d1 at 2.44 GHz (tt, simulated); out to g3 is 5.6
* (15.0 dB) at tt, 5.5 at ss_hot, 7.1 at ss_cold, 10.6 at ff_cold.
xrl1  vdd  d1   vss sky130_fd_pr__res_high_po w=2 l=9

* ---- gain stage 2 (copy of stage 1) ----------------------------------------
xcc2  d1   g2  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cpb2  g2   vss 3f
xrg2  vrep g2   vss sky130_fd_pr__res_high_po w=0.69 l=30
xm2   c2   g2   vss  vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.5 as=1.8 pd=8 ps=10
xm2c  d2   vdd  c2   vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.5 as=1.5 pd=8 ps=8
xrl2  vdd  d2   vss sky130_fd_pr__res_high_po w=2 l=9

* ---- square-law follower ---------------------------------------------------
* 100 fF against about 10 fF at g3
xcc3  d2   g3  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cpb3  g3   vss 3f
* 10 kohm: g3 recovers from that shift in about 1 ns
xrg3  vbf  g3   vss sky130_fd_pr__res_high_po w=0.69 l=22
* 100 uA in w=24: about 4 uA/um, gm/Id 17 at tt (near threshold); the current sets how
* fast s1 follows the envelope into the filter capacitance.
xm3   vdd  g3   s1   vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
xm3b  s1   vbd  vss  vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
* C_s1 2 pF holds s1 at RF (33 ohm at 2.44 GHz against about 580 ohm from the follower): the
* tone left at s1 is about 0.06 of g3's, so the filter after it can be faster. Its pole with
* the follower is near 1.2 ns; it also raised k_eff (60 -> 64 /V at tt, simulated).
xcs1  s1   vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ---- two-pole filter ------------------------------------------------------
* Impedance rises along the ladder so the second section barely loads the first:
* pole 1: about 0.5 kohm (w=2), 1 pF; pole 2: about 1.7 kohm (w=1.5), 0.5 pF. Faster than
* the first cut's 1.0 k / 2.5 k (settling), with C_s1 and det's pole carrying the ripple.
xrf1  s1   f1   vss sky130_fd_pr__res_high_po w=2 l=2.1
xcf1  f1   vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrf2  f1   f2   vss sky130_fd_pr__res_high_po w=1.5 l=7.1
xcf2  f2   vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- output follower --------------------------------------------------------
* Flipped voltage follower: xm4 (PMOS, body tied to its source) follows f2 up by its V_SG and
* carries a fixed 300 uA into xm4s; xm4b, driven from xm4's drain fa, supplies det whatever
* the load draws. The local loop divides the follower's 1/gm (about 300 ohm) by its gain, so
* det holds while the comparator's storage common mode recovers through its 2.8 kohm loads
* and draws on det through the 2 pF (that draw held det_settle at 24.7 ns at ss_cold and
* det_bigstep at 0.85 mV with a plain follower fed by a current source; docs/failures.md D8).
* w=90: gm 3.3 mS at tt (simulated); its gate capacitance is all that f2 sees, as before.
xm4   fa   f2   det  det sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=18
* 300 uA sink, 6 x the 5/1 diode on vbd; fa sits 0.26 V (ss_cold) to 0.49 V (ff_cold) above vss
xm4s  fa   vbd  vss  vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6
* supply device: V_SG about 1.35 V at 300 uA (tt, simulated), which puts fa low enough to keep
* xm4 saturated (V_SD 0.78 V at tt, 0.70 V at ss_hot); w=32 against w=24 gave the sink 55 mV
* more headroom at ss_cold and det_bigstep 0.22 against 0.28 mV there
xm4b  det  fa   vdd  vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4
* det's own 2 pF (kT/C 45 uV alone, less with the comparator's storage).
xcdet det  vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends det
