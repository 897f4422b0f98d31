* det: envelope detector of the calibration loop; det rises with the 2.44 GHz amplitude at out.
.subckt det out det vdd vss vbd
* ---- bias: currents are 50 uA x W/5 from vbd
xmb1  pd   vbd  vss  vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpd  pd   pd   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmpr  vrep pd   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmrep vrep vrep vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ replica of a gain device at 1/5: each gain stage about 290 uA
xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* follower gate bias vbf: source of a PMOS follower, about 1 kohm, so the rectified shift
* that stage 2 pushes through xrg3 recovers in about 1 ns
xmfp  vbf  pd   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmfs  vss  vss  vbf  vbf sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ l=0.5: its |Vgs| follows xm3 over the corners
xcbf  vbf  vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* ---- gain stage 1
xcc1  out  g1  sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF: input under 20 fF with 0.84 of the tone on g1
cpb1  g1   vss 3f  $ estimate: bottom plate of xcc1
xrg1  vrep g1   vss sky130_fd_pr__res_high_po w=0.69 l=30
xm1   c1   g1   vss  vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.5 as=1.8 pd=8 ps=10
xm1c  d1   vdd  c1   vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.5 as=1.5 pd=8 ps=8  $ cascode, gate at vdd: no Miller capacitance on g1
xrl1  vdd  d1   vss sky130_fd_pr__res_high_po w=2 l=9
* ---- gain stage 2
xcc2  d1   g2  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cpb2  g2   vss 3f  $ estimate: bottom plate of xcc2
xrg2  vrep g2   vss sky130_fd_pr__res_high_po w=0.69 l=30
xm2   c2   g2   vss  vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.5 as=1.8 pd=8 ps=10
xm2c  d2   vdd  c2   vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.5 as=1.5 pd=8 ps=8
xrl2  vdd  d2   vss sky130_fd_pr__res_high_po w=2 l=9
* ---- square-law follower
xcc3  d2   g3  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cpb3  g3   vss 3f  $ estimate: bottom plate of xcc3
xrg3  vbf  g3   vss sky130_fd_pr__res_high_po w=0.69 l=22
xm3   vdd  g3   s1   vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74  $ 100 uA in 24 um: near threshold, square law
xm3b  s1   vbd  vss  vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcs1  s1   vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF: holds s1 at RF, so the filter after it can be fast
* ---- two-pole filter; impedance rises along the ladder so the second pole barely loads the first
xrf1  s1   f1   vss sky130_fd_pr__res_high_po w=2 l=2.1
xcf1  f1   vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrf2  f1   f2   vss sky130_fd_pr__res_high_po w=1.5 l=7.1
xcf2  f2   vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* ---- output: flipped voltage follower, 300 uA
xm4   fa   f2   det  det sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
xm4s  fa   vbd  vss  vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xm4b  det  fa   vdd  vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ driven from fa: det holds while the comparator storage recovers
xcdet det  vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ det's own 2 pF: kT/C under 45 uV
.ends det
