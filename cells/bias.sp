* bias: mirror-based bias of the pintrap front end, fed by a 50 uA bench reference.
* Every current is mirrored from the one NMOS diode xm0 on iref. There is no
* self-biased loop, so the block has no zero-current state: it follows iref.
*   vbt, vbd, vbp  gates of their own diode-connected nfet_01v8 w=5 l=1 nf=1 at 50 uA
*                  (the trap, detector and comparator mirror them at l=1: I = 50 uA x W/5)
*   vbn            gate bias of the LNA's input device, from a scaled replica at l=0.15
*   vbc            the LNA's cascode gate, from a diode stack
.subckt bias iref vdd vss vbn vbc vbt vbd vbp

* --- reference: the only diode on iref; every NMOS mirror is this same unit ---
xm0   iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* --- NMOS mirror into the PMOS reference diode (50 uA) ---
xm1   pg   iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* PMOS diode, lvt l=2: its gate (pg) sits near 1.0 V, close to the 0.87 V on xm0's drain,
* so xm1's Vds matches xm0's and the mirrored currents hold within about 2.5% over the
* corners (with regular pfet, pg fell to 0.43 V at ss_cold and the outputs read 4.8% low)
xp0   pg   pg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* --- contract outputs: 50 uA each into its own w=5 l=1 diode ---
xpt   vbt  pg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmt   vbt  vbt  vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpd   vbd  pg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmd   vbd  vbd  vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpp   vbp  pg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmp   vbp  vbp  vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* decoupling: with the diode's 1/gm (about 1.5 kohm) a 1 pF MIM puts the pole near
* 100 MHz, so the PMOS mirror's noise does not reach the blocks' mirrors at RF
xct   vbt  vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcd   vbd  vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp   vbp  vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* --- vbn: replica of the LNA input device, 1/24 of its 192 um, same l=0.15 and 2 um
* fingers (w >= 7 um keeps it in the same model bin as the 192 um device).
* 187.5 uA (3.75 x 50 uA) sets about 4.4 mA in the LNA. xrc, an lvt l=0.15 device like
* the LNA's cascode (at half its current density), holds the replica's drain near the
* input device's Vds, so the short channel's DIBL skews the ratio by only about 3%.
xpn   vbn  pg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=2 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
xrc   vbn  vbc  rn1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xrn   rn1  vbn  vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xcn   vbn  vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* --- vbc: diode stack, 93.75 uA (1.875 x 50 uA). Top: lvt l=0.15 like the LNA cascode,
* at about half its current density; bottom: wide lvt l=0.5 diode near weak inversion.
* vbc = Vgs(top) + Vgs(bottom), about 1.3 V at tt, leaves the LNA input device about
* 0.45 V of Vds at tt.
xpc   vbc  pg   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=75 l=2 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
xsc   vbc  vbc  sc1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xsb   sc1  sc1  vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcc   vbc  vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends bias
