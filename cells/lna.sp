* lna: resistive-shunt-feedback cascode common-source LNA, 3.1-4.8 GHz.
*   in    gate node at the pad (the source, DC block and pad C are outside)
*   out   drives the mixer, the trap and the detector input
*   calm  1.8 V logic; high turns fifteen sixteenths of the input fingers off by their
*         gate bias (input gm falls to about a sixteenth) and switches a shunt resistor from
*         out to vss that takes the current they gave up, so out keeps its DC, the bleed
*         stays on, and the trap sees nearly the same Z_th in both states
*   vbn   input-device gate bias (replica in the bias block), vbc cascode gate
* Currents at tt: input and cascode 4.4 mA, of which the bleed supplies 2.8 mA at out and
* the load resistor the rest; bleed reference 0.19 mA. About 8.3 mW at 1.8 V, calm high
* or low. benches/lna.sp at tt: Z_th at 2.44 GHz 98 ohm calm low, 96 ohm calm high; notch
* current under the -15 dBm tone with calm high 0.33 mA at gm/8 (0.81 mA with the gm/4 first
* cut); gm/16 halves it again, because the trap's first transconductor still compressed at
* gm/8 and moved the notch the search sees by about 3 codes (docs/failures.md, T11).
.subckt lna in out calm vdd vss vbn vbc

* --- input device: 192 um in all, 2 um fingers, l=0.15: group 0 (12 um) on in, groups 1-8
* (seven of 24 um and one of 12 um) on g, so calm leaves one sixteenth on.
* 4.4 mA gives gm near 44 mS at gm/ID near 10, fT above 40 GHz, Cgg near 150 fF.
* Group 0 has its gate on in; groups 1-8 share the gate node g, coupled from in by one
* 3.5 pF MIM (bottom plate on g), so calm can move their gate bias alone: 3.5 pF against
* their 130 fF of Cgg and the 28 fF bottom plate keeps 0.96 of the gate swing (hand
* estimate, the first cut's ratio with 1 pF per quarter).
xmi0  a   in  vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xmi1  a   g   vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xmi2  a   g   vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xmi3  a   g   vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xmi4  a   g   vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xmi5  a   g   vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xmi6  a   g   vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xmi7  a   g   vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xmi8  a   g   vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xcc   in  g   sky130_fd_pr__cap_mim_m3_1 w=41.7 l=41.7
* bottom-plate estimate of the 3.5 pF MIM, from the kit's Magic extraction coefficients
* for metal3 to substrate (12.37 aF/um2 area, 40.99 aF/um fringe): 28.3 fF
cbp   g   vss 28.3f
* gate bias: 10 kohm on in, 3.3 kohm on g: together 0.4 mS at in, as the first cut's four
* 10 kohm, for 0.5% of the output noise at 4.8 GHz (.noise, tt). 3.3 kohm x 3.5 pF = 12 ns
* for g's bias after calm moves; under the tone, out's DC and swing settle within 1% about
* 15 ns after calm rises (scratch transient, tt).
xrb0  vbn  in  vss sky130_fd_pr__res_high_po w=0.35 l=9.06
xrb1  vbsw g   vss sky130_fd_pr__res_high_po w=0.35 l=2.35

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
* bleed reference: a cascoded replica of the input device's density (8 um at vbn, same
* l=0.15 and 2 um fingers, 1/24 of the input) sinks 187.5 uA from the PMOS diode xmbd
* (1/15.5 of the bleed), so the bleed tracks the input current over corners; the lvt
* cascode at vbc holds the replica's Vds near the input device's (out DC 0.88-1.26 V over
* the four corners).
xmnr  nr1  vbn  vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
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

* --- calm steering: vbsw is vbn (calm low) or vss (calm high); the bleed reference is
* on vbn, so the bleed carries the same 2.8 mA in both states
xinp  calmb calm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn  calmb calm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt transmission gate, so vbn (0.9 V at ss_cold) passes with the gate at 1.71 V
xtgn  vbn  calmb vbsw vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgp  vbn  calm  vbsw vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpd  vbsw calm  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- calm shunt: calm high puts about 280 ohm (poly 224 + switch 55 at tt, scaled by 15/14
* from the gm/8 design's 300 ohm) from out to vss. It sinks the 4.1 mA that the off groups
* gave up, so out keeps its calm-low DC, and it brings Z_th in calibration back near its
* calm-low value. At gm/8 (lna bench, every corner): out within 6 mV of its calm-low DC at tt
* (0.23 V over the corners), Z_th within 10%; at gm/16 the notch moves under 0.01 % between
* the calm states at tt (tune bench); the other corners are in docs/results.md.
* Poly about 7 um wide (0.6 mA per um, calibration only): a 13 um first try put 13 fF of
* its own capacitance on out. Switch 17 um: its drain is most of the shunt's 14 fF at out
* with calm low; 8 um (Ron about 120 ohm) left Z_th 26% apart between the states at tt.
xrsh  out t vss sky130_fd_pr__res_high_po w=6.96 l=3.25
xmsh  t  calm vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 nf=8 ad=2.47 as=3.08 pd=19.32 ps=24.1

.ends lna
