* bias: mirror-based bias of pintrap from the 50 uA iref, and the trap's gm trim against the clock.
.subckt bias iref clk g0 g1 g2 g3 trim_int trim_cmp vdd vss vbn vbc vbt vbd vbp

* ---- reference: the only diode on iref; every NMOS mirror is this same unit
xm0   iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- NMOS mirror into the PMOS reference diode (50 uA)
xm1   pg   iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* lvt l=2: pg sits near xm0's drain voltage, so xm1's Vds matches xm0's
xp0   pg   pg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* ---- contract outputs: 50 uA each into its own w=5 l=1 diode (I = 50 uA x W/5 at l=1)
xpt   vbt  pg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmt   vbt  vbt  vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpd   vbd  pg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmd   vbd  vbd  vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpp   vbp  pg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmp   vbp  vbp  vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* decoupling: with the diode's 1/gm a 1 pF MIM puts the pole near 100 MHz, below the blocks' RF
xct   vbt  vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcd   vbd  vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp   vbp  vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ---- vbn: replica of the LNA input device, 1/24 of its 192 um at l=0.15 and 2 um fingers
* (w >= 7 um keeps it in the input device's model bin); 187.5 uA for about 4.4 mA in the LNA.
* xrc, lvt l=0.15 like the LNA's cascode, holds the replica's drain near the input device's Vds
xpn   vbn  pg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=2 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
xrc   vbn  vbc  rn1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xrn   rn1  vbn  vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xcn   vbn  vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ---- vbc: diode stack at 93.75 uA; top lvt l=0.15 like the LNA cascode, bottom a wide lvt
* l=0.5 diode near weak inversion
xpc   vbc  pg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=75 l=2 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
xsc   vbc  vbc  sc1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xsb   sc1  sc1  vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcc   vbc  vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ================= gm trim =================
* 16 + g replica slices against C_int over 6 clock periods (edges 1 to 7 after trim_int falls):
*   reset      A and B shorted and held at vr; each side's memory takes its share of the slices'
*              current; the replica's inputs both on cm; the comparator stores its offset with
*              its plates on tn and tp
*   integrate  the replica's inputs on ta and tb (v / 4): the memories hold, so only the change
*              reaches C_int and B - A ramps at gm v / (4 m C_int)
*   decide     inputs back on cm (A and B freeze), plates on A and B; edge 8 fires the latch
* trim_cmp = 1 when B - A passed v = tp - tn itself, that is gm 6 T_clk / (4 m C_int) > 1 (m = 6).
* Start and end of the window are rising clk edges through matched flops, so it does not depend
* on when trim_int falls within its cycle, nor on the clock's duty cycle.

* ---- test voltage v = tp - tn, 250 mV, the comparator's threshold; the replica takes v / 4
* from the middle taps, where its undegenerated pair is still linear
* cm sits one Vgs of a pair device at the slice's density above 0.3 V, as the trap's x does above
* its pair's sources; eight equal units of 625 ohm from tn to tp
xpst  tp   pg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrt8  tp   t7   vss sky130_fd_pr__res_high_po_5p73 l=9.75
xrt7  t7   t6   vss sky130_fd_pr__res_high_po_5p73 l=9.75
xrt6  t6   tb   vss sky130_fd_pr__res_high_po_5p73 l=9.75
xrt5  tb   cm   vss sky130_fd_pr__res_high_po_5p73 l=9.75
xrt4  cm   ta   vss sky130_fd_pr__res_high_po_5p73 l=9.75
xrt3  ta   t2   vss sky130_fd_pr__res_high_po_5p73 l=9.75
xrt2  t2   t1   vss sky130_fd_pr__res_high_po_5p73 l=9.75
xrt1  t1   tn   vss sky130_fd_pr__res_high_po_5p73 l=9.75
xrtb  tn   tx   vss sky130_fd_pr__res_high_po_1p41 l=20.9
xdtb  tx   tx   vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
xctp  tp   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xctn  tn   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcta  ta   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xctb  tb   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccm  cm   vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* vr: the reset level of A and B, a copy of cm's branch, so the integrators' reset charge stays
* off the string
xpvr  vr   pg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrvr  vr   vrx  vss sky130_fd_pr__res_high_po_1p41 l=31.8
xdvr  vrx  vrx  vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
xcvr  vr   vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* vcr: the replica cascodes' gate, one cascode Vgs above 0.55 V, where the trap holds its pair's drain
xpvc  vcr  pg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xdvc  vcr  vcr  vcx vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrvc  vcx  vss  vss sky130_fd_pr__res_high_po_0p35 l=21.1
xcvc  vcr  vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- replica of the trap's gm1 at half scale, in the trap's five groups: 16 slices on while
* the trim runs, then 1, 2, 4, 8 on g0..g3
xg16 ia ib da db ren  renb vcr vbt vss bias_g16
xg1  ia ib da db ren0 e1b  vcr vbt vss bias_g1
xg2  ia ib da db ren1 e2b  vcr vbt vss bias_g2
xg4  ia ib da db ren2 e3b  vcr vbt vss bias_g4
xg8  ia ib da db ren3 e4b  vcr vbt vss bias_g8
* ---- replica input: both on cm except from edge 1 to edge 7 (ia on ta, ib on tb). The start
* (gon rising) and the end (goff rising) each close one switch and open another, driven alike
* from the rising outputs of two equal flops; the series pair is twice as wide, so both
* transitions see one switch's resistance. lvt: a regular gate leaves them near 17 kohm at
* ss_cold and 1.71 V
xa1n  ia  gon  ma  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1p  ia  q1n  ma  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa2n  ma  q7n  ta  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2p  ma  goff ta  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa3n  ia  q1n  cm  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3p  ia  gon  cm  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa4n  ia  goff cm  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa4p  ia  q7n  cm  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1n  ib  gon  mb  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1p  ib  q1n  mb  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb2n  mb  q7n  tb  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2p  mb  goff tb  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb3n  ib  q1n  cm  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3p  ib  gon  cm  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb4n  ib  goff cm  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb4p  ib  q7n  cm  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- replica drains: pfet diodes, mirrored by 1/6 onto the integrating nodes; each device on
* its share of equal 2.2 kohm units, so the units' ratio helps the devices' match
xlda  da  da   sda vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=1 nf=48 ad=55.68 as=58 pd=397.92 ps=414.5
xldb  db  db   sdb vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=1 nf=48 ad=55.68 as=58 pd=397.92 ps=414.5
xloa  ap  da   soa vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xlob  bp  db   sob vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xroa1 vdd soa  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xroa2 vdd soa  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrob1 vdd sob  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrob2 vdd sob  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrda01 vdd sda  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrda02 vdd sda  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrda03 vdd sda  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrda04 vdd sda  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrda05 vdd sda  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrda06 vdd sda  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrda07 vdd sda  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrda08 vdd sda  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrda09 vdd sda  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrda10 vdd sda  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrda11 vdd sda  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrda12 vdd sda  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrdb01 vdd sdb  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrdb02 vdd sdb  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrdb03 vdd sdb  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrdb04 vdd sdb  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrdb05 vdd sdb  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrdb06 vdd sdb  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrdb07 vdd sdb  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrdb08 vdd sdb  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrdb09 vdd sdb  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrdb10 vdd sdb  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrdb11 vdd sdb  vss sky130_fd_pr__res_high_po_1p41 l=8.35
xrdb12 vdd sdb  vss sky130_fd_pr__res_high_po_1p41 l=8.35
* ---- memory: in reset each side's nfet takes the mirrored current as a diode; its gate holds
* it while integrating, so only the change charges C_int. Degenerated, so its stored gate noise
* and charge injection give little current
xmma  ap  gma  sma vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmmb  bp  gmb  smb vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrma  sma vss  vss sky130_fd_pr__res_high_po_0p69 l=9.5
xrmb  smb vss  vss sky130_fd_pr__res_high_po_0p69 l=9.5
* small: the replica starts from off 20 ns before the first integration
xcma  gma vss  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcmb  gmb vss  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xsman gma st   ap vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsmap gma stb  ap vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmbn gmb st   bp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsmbp gmb stb  bp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- ap and bp reach the integrating nodes only while the block runs
xsian ap  si   na vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsiap ap  sib  na vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsibn bp  si   nb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsibp bp  sib  nb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- C_int, bottom plates on vss
xcia  na  vss  sky130_fd_pr__cap_mim_m3_1 w=49 l=49
xcib  nb  vss  sky130_fd_pr__cap_mim_m3_1 w=49 l=49
* ---- reset: A to B wide (A = B to well under 0.1 mV within the reset's 20 ns), both to vr
xsrn  na  st   nb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrp  na  stb  nb vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsvan na  st   vr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsvap na  stb  vr vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsvbn nb  st   vr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsvbp nb  stb  vr vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- comparator: plates on tn and tp, then on A and B after the freeze; offset stored while trim_int is high
xpa0n pa  cpb  tn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa0p pa  cp   tn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa1n pa  cp   na vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa1p pa  cpb  na vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb0n pb  cpb  tp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb0p pb  cp   tp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1n pb  cp   nb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1p pb  cpb  nb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsa  ga  pa  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcsb  gb  pb  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* stage 1; tails 10 uA from vbp
xq1a  o1n ga  c1t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xq1b  o1p gb  c1t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xq1t  c1t vbp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1a  vdd o1n vss sky130_fd_pr__res_high_po_0p35 l=71.24
xr1b  vdd o1p vss sky130_fd_pr__res_high_po_0p35 l=71.24
xs1an ga  s1  o1n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1ap ga  s1b o1n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1bn gb  s1  o1p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1bp gb  s1b o1p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage 2 stores stage 1's release error
xc2a  ha  o1n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2b  hb  o1p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xq2a  o2n ha  c2t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xq2b  o2p hb  c2t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xq2t  c2t vbp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2a  vdd o2n vss sky130_fd_pr__res_high_po_0p35 l=71.24
xr2b  vdd o2p vss sky130_fd_pr__res_high_po_0p35 l=71.24
xs2an ha  s2  o2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2ap ha  s2b o2n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2bn hb  s2  o2p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2bp hb  s2b o2p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* StrongARM latch, fired by the eighth edge; low strobe precharges it
xlt   lt  stro vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlia  xp  o2p lt  vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlib  xn  o2n lt  vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlna  lp  ln  xp  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnb  ln  lp  xn  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpa  lp  ln  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpb  ln  lp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr0a  lp  stro vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0b  ln  stro vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0c  xp  stro vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0d  xn  stro vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* equal inverters on lp and ln, so the latch's state does not load them; NOR latch, cleared
* while trim_int is high (one operating point at rest; the logic has read it by then); buffer
xsp   sp  lp  vdd vss bias_inv
xrp   rp  ln  vdd vss bias_inv
xq1   q   rp  qb  r   vdd vss bias_nor3
xq2   qb  sp  q   vdd vss bias_nor
xob   trim_cmp qb vdd vss bias_inv

* ---- timing: flops on the gated clock count edges after trim_int falls; trim_int clears them
xck1  ckb clk  vdd vss bias_inv
xck2  cki ckb  vdd vss bias_inv
xtr1  rb  trim_int vdd vss bias_inv
xtr2  r   rb   vdd vss bias_inv
* clock gate: enable latched while clk is low, so no edge is cut
xen   en  q8   r   vdd vss bias_nor
xel1n el  ckb  en  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xel1p el  cki  en  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xel2  elb el   vdd vss bias_inv
xel3  elf elb  vdd vss bias_inv
xel4n el  cki  elf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xel4p el  ckb  elf vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgc   gck ckb  elb vdd vss bias_nor
xgcb  gckb gck vdd vss bias_inv
xf1   q1  vdd  gck gckb r rb vdd vss bias_ff
* edges 2 to 6: a three-stage Johnson ring that starts after edge 1; its state 001 (J3 and not J2)
* comes only after edge 6, and sets q7 at edge 7, which then holds itself
xj1   j1  dj1  gck gckb r rb vdd vss bias_ff
xj2   j2  j1   gck gckb r rb vdd vss bias_ff
xj3   j3  j2   gck gckb r rb vdd vss bias_ff
xjd1  dj1 st   j3  vdd vss bias_nor
xj3b  j3b j3   vdd vss bias_inv
xj6   j6  j3b  j2  vdd vss bias_nor
xd7a  d7b q7   j6  vdd vss bias_nor
xd7b  d7  d7b  vdd vss bias_inv
xf7   q7  d7   gck gckb r rb vdd vss bias_ff
xf8   q8  q7   gck gckb r rb vdd vss bias_ff
* reset phase st = not q1, from a gate like q7's hold, so q1 and q7 carry like loads
xst1  st  q1   vss vdd vss bias_nor
xst2  stb st   vdd vss bias_inv
* input window: equal buffers on q1 and q7
xg1a  q1n q1   vdd vss bias_inv
xg1b  gon q1n  vdd vss bias_inv
xg7a  q7n q7   vdd vss bias_inv
xg7b  goff q7n vdd vss bias_inv
* plates on A and B from q7, four gate delays after the freeze
xcp1  q7d q7   vdd vss bias_inv
xcp2  q7e q7d  vdd vss bias_inv
xcp3  q7f q7e  vdd vss bias_inv
xcp4  cp  q7f  vdd vss bias_inv
xcp5  cpb cp   vdd vss bias_inv
* latch strobe
xso1  q8b q8   vdd vss bias_inv
xso2  stro q8b vdd vss bias_inv
xsi1  si  st   vdd vss bias_inv
xsi2  sib si   vdd vss bias_inv
* run: the replica is on while trim_int is low and for about 50 ns after g3 or trim_int rises (the
* logic sets g3 as the first reset phase starts and raises trim_int to start the others), so at
* rest, 50 ns after the last decision, it draws nothing. trim_int itself, not r, holds run when it
* falls: r comes late through its load and would let run drop as the pulse ends
xdg3  g3  gx3 vdd vss bias_chg
xdtr  trim_int gxt vdd vss bias_chg
xny   ny  gx3  gxt vdd vss bias_nor
xrun  run trim_int ny vdd vss bias_nand
xe0   ren  run vdd vss bias_buf
xe0b  renb run vdd vss bias_inv
xe1a  e1b g0  run vdd vss bias_nand
xe1b  ren0 e1b vdd vss bias_inv
xe2a  e2b g1  run vdd vss bias_nand
xe2b  ren1 e2b vdd vss bias_inv
xe3a  e3b g2  run vdd vss bias_nand
xe3b  ren2 e3b vdd vss bias_inv
xe4a  e4b g3  run vdd vss bias_nand
xe4b  ren3 e4b vdd vss bias_inv
* comparator store: stage 1 follows trim_int, stage 2 releases two slow inverters later
xs1i  s1b r    vdd vss bias_inv
xs1j  s1  s1b  vdd vss bias_inv
xs2dn s2d s1   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2dp s2d s1   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2en s2  s2d  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2ep s2  s2d  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2f  s2b s2   vdd vss bias_inv
.ends bias

* replica groups of n slices, each slice half of a trap slice's gm1 (pair, tail share switched at
* its gate); every device n fingers of the slice's width, diffusions shared. The trap's loop
* balances its pair by moving x (Ma's drain is on vdd, Mb's cascoded); the replica has no such
* loop, so both its drains are cascoded to the level of Mb's, and the sides stay balanced
.subckt bias_g16 ia ib da db en enb vc vbt vss
xa  ca ia ts vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xb  cb ib ts vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xca da vc ca vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xcb db vc cb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xt  ts tg vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xtg tg en vbt vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xtd tg enb vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
.ends bias_g16

.subckt bias_g8 ia ib da db en enb vc vbt vss
xa  ca ia ts vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xb  cb ib ts vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xca da vc ca vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xcb db vc cb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xt  ts tg vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xtg tg en vbt vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xtd tg enb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
.ends bias_g8

.subckt bias_g4 ia ib da db en enb vc vbt vss
xa  ca ia ts vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xb  cb ib ts vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xca da vc ca vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xcb db vc cb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xt  ts tg vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xtg tg en vbt vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xtd tg enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
.ends bias_g4

.subckt bias_g2 ia ib da db en enb vc vbt vss
xa  ca ia ts vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xb  cb ib ts vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xca da vc ca vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xcb db vc cb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xt  ts tg vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtg tg en vbt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xtd tg enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends bias_g2

.subckt bias_g1 ia ib da db en enb vc vbt vss
xa  ca ia ts vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb  cb ib ts vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca da vc ca vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb db vc cb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt  ts tg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg tg en vbt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtd tg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_g1

* rise detector of one g bit: x high for about 50 ns (0.69 RC) after g rises
.subckt bias_chg g x vdd vss
xi1  gq g   vdd vss bias_inv
xr   gq gr  vss sky130_fd_pr__res_high_po_0p35 l=149.8
xc   gr vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xi2  gd gr  vdd vss bias_inv
xi3  gdn gd vdd vss bias_inv
xn1  p  g   gdn vdd vss bias_nand
xi4  x  p   vdd vss bias_inv
.ends bias_chg

.subckt bias_nor3 o a b c vdd vss
xn1 o a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 o b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3 o c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xp2 m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xp3 o c m2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends bias_nor3

.subckt bias_inv o i vdd vss
xn o i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp o i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bias_inv

.subckt bias_buf o i vdd vss
xn1 m i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 m i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 o m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 o m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_buf

.subckt bias_nand o a b vdd vss
xn1 o a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 o a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 o b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bias_nand

.subckt bias_nor o a b vdd vss
xn1 o a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 o b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp2 o b m   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends bias_nor

* rising-edge flop with asynchronous clear r (rb its complement): transmission-gate master and
* slave; the clear holds both, so a release while ck is high passes no 1
.subckt bias_ff q d ck ckb r rb vdd vss
xt1n m1 ckb d  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1p m1 ck  d  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2  m2 m1 rb vdd vss bias_nand
xm3  m3 m2 vdd vss bias_inv
xt2n m1 ck  m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2p m1 ckb m3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt3n s1 ck  m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3p s1 ckb m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq   q  s1 r  vdd vss bias_nor
xs3  s3 q  vdd vss bias_inv
xt4n s1 ckb s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt4p s1 ck  s3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bias_ff
