* lna: resistive-shunt-feedback cascode common-source LNA, 3.1-4.8 GHz.
*   in    gate node at the pad (the source, DC block and pad C are outside)
*   out   drives the mixer, the trap and the detector input
*   calm  1.8 V logic; high turns three of the four input finger groups off by their
*         gate bias (and the bleed with them): input gm falls to about a quarter
*   vbn   input-device gate bias (replica in the bias block), vbc cascode gate
* Currents at tt: input and cascode 4.4 mA, of which the bleed supplies 2.9 mA at out and
* the load resistor the rest; bleed reference 0.19 mA. About 8.3 mW at 1.8 V.
.subckt lna in out calm vdd vss vbn vbc

* --- input device: 4 equal groups of 24 fingers x 2 um, l=0.15 (192 um in all).
* 4.4 mA gives gm near 44 mS at gm/ID near 10, fT above 40 GHz, Cgg near 150 fF.
* Group 0 has its gate on in; groups 1-3 are coupled from in by their own 1 pF MIM
* (bottom plate on the gate side) so calm can move their gate bias alone.
xmi0  a   in  vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
xmi1  a   g1  vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
xmi2  a   g2  vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
xmi3  a   g3  vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
xcc1  in  g1  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcc2  in  g2  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcc3  in  g3  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* bottom-plate estimate of each 1 pF MIM, from the kit's Magic extraction coefficients
* for metal3 to substrate (12.37 aF/um2 area, 40.99 aF/um fringe): 9.8 fF
cbp1  g1  vss 9.8f
cbp2  g2  vss 9.8f
cbp3  g3  vss 9.8f
* gate bias: 10 kohm each (200 times Rs: the four add about 0.03 dB of NF); with the 1 pF
* coupling MIM, R x C = 10 ns for the groups' bias after calm moves
xrb0  vbn  in  vss sky130_fd_pr__res_high_po w=0.35 l=9.06
xrb1  vbsw g1  vss sky130_fd_pr__res_high_po w=0.35 l=9.06
xrb2  vbsw g2  vss sky130_fd_pr__res_high_po w=0.35 l=9.06
xrb3  vbsw g3  vss sky130_fd_pr__res_high_po w=0.35 l=9.06

* --- cascode: lvt, half the input width (96 um), 48 fingers x 2 um with the drain on the
* inner strips. It carries the whole input current, so under the blocker it passes the
* trap's notch current (over 2 mA peak) without cutting off; lvt because a regular device
* needed vbc near 1.4 V at tt.
xmc   out vbc a   vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=48 ad=13.92 as=14.5 pd=109.92 ps=114.5
* local decoupling of the cascode gate: 2 pF MIM
xcvc  vbc vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* --- load: res_high_po 440 ohm, 5.73 um wide for 1.6 mA (0.3 mA per um)
xrl   vdd out vss sky130_fd_pr__res_high_po w=5.73 l=6.48

* --- bleed: 2.9 mA into out, so the load carries only about 1.6 mA. On the cascode source
* it cut the cascode to 1.6 mA, which the blocker's notch current drove to cut-off (1.1 dB
* gain drop); at out it costs about 45 fF of drain capacitance. lvt l=0.5 at |Vov| near
* 0.5 V: low gm (about 11 mS) for its noise.
xmb   out vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=155 l=0.5 nf=31 ad=23.2 as=23.2 pd=169.28 ps=169.28
* bleed reference: a cascoded replica of the input device's density (8 um at vbsw, same
* l=0.15 and 2 um fingers, 1/24 of the input) sinks 187.5 uA from the PMOS diode xmbd
* (1/15.5 of the bleed), so the bleed tracks the input current over corners; the lvt
* cascode at vbc holds the replica's Vds near the input device's (out DC 0.88-1.26 V over
* the four corners).
xmnr  nr1  vbsw vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmnrc vgpd vbc  nr1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmbd  vgpd vgpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* RC filter on the bleed gate (10 kohm, 1 pF: 16 MHz) so the reference's noise, which
* the 15.5:1 mirror would multiply, does not reach the cascode source at RF
xrgp  vgpd vgp  vss sky130_fd_pr__res_high_po w=0.35 l=9.06
xcgp  vgp  vdd  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* --- feedback: 420 ohm res_high_po in series with 2 pF MIM (bottom plate on the inner
* node fb), so the gate keeps its own DC bias. RF sets S11 at 3.1 GHz, where the trap's
* inductive passband makes the input capacitive, against NF and Z_th: a larger RF lowers
* NF and raises Z_th but loses S11.
xrf   out fb  vss sky130_fd_pr__res_high_po w=2.85 l=2.43
xcf   in  fb  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* bottom-plate estimate of the 2 pF MIM (same coefficients): 17.6 fF
cbpf  fb  vss 17.6f

* --- calm steering: vbsw is vbn (calm low) or vss (calm high)
xinp  calmb calm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn  calmb calm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt transmission gate, so vbn (0.9 V at ss_cold) passes with the gate at 1.71 V
xtgn  vbn  calmb vbsw vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgp  vbn  calm  vbsw vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpd  vbsw calm  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* calm high also holds the bleed gate at vdd (bleed off), so the cascode is not starved
xbpu  vgp  calmb vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lna
