* lna: resistive-shunt-feedback cascode common-source LNA with a current-reuse pfet, 3.1-4.8 GHz.
*   in    gate node at the pad (the source, DC block and pad C are outside)
*   out   drives the mixer, the trap and the detector input
*   calm  1.8 V logic; high leaves nfet group 0 alone on (the pfet off, the other groups off
*         by their gate bias) and switches a Thevenin shunt onto out that holds its DC
*   vbn   input-device gate bias (replica in the bias block), vbc cascode gate
.subckt lna in out calm vdd vss vbn vbc

* --- input nfet: 192 um, 2 um fingers, l=0.15, at the replica's current density.
* Group 0 (14 um) has its gate on in and stays on in calm. What it leaves in calm, about a
* 23rd of the whole input transconductance, sets the trap's notch current under the
* calibration tone; it is the transconductance the trap's linear range was sized for.
* Groups 1-8 (178 um) share gate g, coupled from in by a 3.5 pF MIM (bottom plate on g), so
* calm moves their gate bias alone.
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
* estimate: bottom plate of xcc (metal3 to substrate, 12.37 aF/um2 and 40.99 aF/um)
cbp   g   vss 28.3f
* gate bias: 10 kohm on in, 3.3 kohm on g (12 ns on g after calm moves)
xrb0  vbn  in  vss sky130_fd_pr__res_high_po w=0.35 l=9.06
xrb1  vbsw g   vss sky130_fd_pr__res_high_po w=0.35 l=2.35

* --- cascode: lvt, half the input width, drains on the inner strips; it carries the whole
* nfet current, so the blocker's notch current does not cut it off
xmc   out vbc a   vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=48 ad=13.92 as=14.5 pd=109.92 ps=114.5
xcvc  vbc vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* --- current-reuse pfet: supplies most of the nfet's current and, its gate coupled from in
* by a 2 pF MIM (bottom plate on gp), adds its transconductance to the nfet's for no more
* supply current. l=0.15 and 4 um fingers: the gm per fF of gate that S11 at 4.8 GHz allows.
xmp   out gp  vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18
xcp   in  gp  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* estimate: bottom plate of xcp (same coefficients)
cbpp  gp  vss 17.6f
* 4.7 kohm from the mirror diode: with xcp, 10 ns for gp after calm moves
xrgp  vgpd gp  vss sky130_fd_pr__res_high_po w=0.35 l=3.83
* mirror reference, 1/20 of xmp: a replica of the input device's density (8 um at vbn,
* cascoded at vbc like the input) sinks from the diode xmpd. The diode's gate sits
* below its drain by the drop on xrls (the divider xrls-xrss, about 0.3 V), so xmpd's V_SD
* is near xmp's (vdd - out) and the ratio holds at l=0.15; the replica's cascode drain
* on rr keeps its headroom where the pfet's V_SG is largest (ss_cold).
xmnr  nr1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmnrc rr  vbc nr1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmpd  rr  vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrls  rr  vgpd vss sky130_fd_pr__res_high_po w=0.35 l=9.54
xrss  vgpd vss vss sky130_fd_pr__res_high_po w=0.35 l=31.08
* calm: the diode's gate pulled to vdd, so gp follows through xrgp and xmp turns off
xmpo  vgpd calmb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* --- load: 800 ohm; it carries only the difference of the nfet and pfet currents
xrl   vdd out vss sky130_fd_pr__res_high_po w=2 l=3.69

* --- feedback: 380 ohm in series with 2 pF MIM (bottom plate on fb), so the gate keeps its
* own DC bias. RF is set by S11 at 4.8 GHz at ss_hot (the loop's phase there turns RF C_out
* / gm into a series inductance at the input) against Z_th and NF, which want it larger.
xrf   out fb  vss sky130_fd_pr__res_high_po w=2.85 l=2.1
xcf   in  fb  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* estimate: bottom plate of xcf
cbpf  fb  vss 17.6f

* --- calm steering: calmb for the pfet switches; vbsw is vbn (calm low) or vss (calm high)
xinp  calmb calm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn  calmb calm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt transmission gate, so vbn (0.9 V at ss_cold) passes with the gate at 1.71 V
xtgn  vbn  calmb vbsw vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgp  vbn  calm  vbsw vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpd  vbsw calm  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- calm shunt: with the pfet and most of the nfet off, out would lose its DC and the
* loop's low Z_th. A Thevenin pair, about 230 ohm to vdd and 380 ohm to vss with the
* switches, holds out's DC and brings Z_th back near its calm-low magnitude; being
* resistive it cannot match the calm-low phase. Poly 5-8 um wide: 3 mA each, in calm only.
xrsb  out t   vss sky130_fd_pr__res_high_po w=5 l=3.69
xmsb  t   calm  vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xrsa  out u   vss sky130_fd_pr__res_high_po w=8 l=0.86
xmsa  u   calmb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

.ends lna
