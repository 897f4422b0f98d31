* trap: series gm-C trap from the LNA output to vss (pintrap), 2.4 GHz band notch.
* out -- C_s -- x; grounded active inductor at x made of two transconductors around node y:
*   gm1 (x -> y, non-inverting): nfet pair, x on one gate, the other gate on vref, each source
*       degenerated (R_d/2 about 34 ohm) into one shared tail resistor; the second drain
*       reaches y through a cascode.
*   gm2 (y -> x, inverting): nfet M3 (source resistor about 31 ohm), gate from y through the
*       feedback resistor R_f, drain on x (cascoded); a degenerated pfet source feeds x.
*   Z_x = s C_y / (gm1 gm2): L = C_y / (gm1 gm2); C_y is node y (bank, devices, wires).
*   Lags (R_f C_g3, the pair's tail node, the cascode nodes) give R_x < 0; with the losses
*   (g_y, g_x, bank Q) the net came out near -80 ohm, so C_ff (x to y) adds a lead
*   (gm1 + s C_ff) and is the main trim (about 38 fF); R_f (about 70 ohm) is left near its smallest.
* No mirror in either transconductor: a current mirror with ratio 4 at L >= 0.3 um puts a pole
* near 3-4 GHz in the notch path and multiplies its noise by the ratio.
* DC: the gyrator loop sets both nodes. KCL at y (I_Mb = I_ysrc) puts x near vref; KCL at x
* (I_M3 = I_x source) puts y at V_GS3 + I3 R_s3.
* STATUS: first cut, typical corner only. tune bench at tt (1.80 V, 27 C), 2026-12-23:
*   f0 2.933, f16 2.230, f31 1.901 GHz; half-span 21.4 %; steps 0.78-2.37 %, monotonic;
*   best code 10 (trap resonance 2.442 GHz there), R_net +6.8 ohm there, +0.8 ohm lowest;
*   Z0 503 ohm; under the calibration tone in calibration mode the notch moves 0.62 %
*   (half a code), and the transistor-level search lands on the best code (cal bench, tt).
*   NOT corner-robust: the earlier sizing (R_d/2 14 ohm) put f16 at 1.44 GHz at ss_hot, 1.73
*   at ss_cold and 3.54 at ff_cold, and this one keeps its causes: the pair's tail is a
*   resistor under a supply-ratio vref, the cascode gates follow vdd, and M3 runs out of V_DS
*   at ss. Its corner figures are in docs/results.md.
* Devices named in the design notes: M1 = the pair xma/xmb, cascode xmc, M3 = xm3 (cascode
* xm3c), M5 = xm5 (the x bias source; this topology needs no separate sink), xmy the y source.
* Resistor values from R = (400 + 325 l)/w ohm (res_high_po, w and l in um);
* MIM values 2 fF/um2 x (w+0.15)(l+0.15). Lines marked "estimate" stand for layout
* parasitics that the ideal MIM model and the schematic do not carry.
.subckt trap out code0 code1 code2 code3 code4 vdd vss vbt
* ---- series capacitor: C_s about 214 fF. With C_x at x: w0^2 L (C_s + C_x) = 1 and
* Z0 = (w/2) dX/dw = (C_s + C_x) / (w0 C_s^2), so a large C_s keeps Z0 and x's swing down
xcs out x sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
cbps x vss 10.7f  $ estimate: C_s bottom plate on x, 5%
cwx x vss 4f  $ estimate: wire load on x
* ---- gm1: x straight on Ma's gate (a capacitive divider, tried first, cost gm1 and loaded x);
* the pair shares one tail resistor, each source reaching it through R_d/2
xma vdd x sa vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.15 nf=28  $ lvt: V_GS near 0.65 V leaves the tail 0.3 V
xmb db vref sb vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.15 nf=28  $ matched to xma
xrda sa t vss sky130_fd_pr__res_high_po w=40 l=3.0  $ R_d/2, about 34 ohm: widens the pair's linear range for the calibration tone (at 14 ohm the notch the search saw moved by 1 code, docs/failures.md T11)
xrdb sb t vss sky130_fd_pr__res_high_po w=40 l=3.0
xrt t vss vss sky130_fd_pr__res_high_po w=3 l=0.3  $ tail resistor, about 166 ohm: no headroom lost to a current source; more tail current for gm1 after the degeneration
xmc y vcas db vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=0.15 nf=8  $ cascode: keeps Mb's g_ds off y
* ---- y bias: pfet source, 4x the 100 uA replica
xmy y pb sy vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8  $ L = 0.5 for a low g_ds on y; 4 x the replica
xry vdd sy vss sky130_fd_pr__res_high_po w=8 l=4.92  $ about 250 ohm: raises its output resistance
cwy y vss 3f  $ estimate: wire load on y
xcff x y sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2  $ about 38 fF: lead in gm1 (zero at gm1/C_ff) against the lags; trims R_net (about 2.6 ohm per fF)
* ---- gm2: M3 from y through R_f, drain on x
xrf y g3 vss sky130_fd_pr__res_high_po w=8.0 l=0.5  $ R_f, about 70 ohm: lag R_f C_g3 (fine trim of R_net)
xm3c x vcn d3 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=12  $ cascode: M3's g_ds at L = 0.15 would load x (series R = g_x Z0^2)
xm3 d3 g3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=12  $ carries the notch current
xrs3 s3 vss vss sky130_fd_pr__res_high_po w=18 l=0.5  $ about 31 ohm, mostly contact: light degeneration (DR-8 asks for more; see STATUS)
* ---- x bias: pfet source, 16x the replica, about 1.6 mA: the notch current in calibration is
* 0.2 mA peak with the LNA at gm/16, and the larger M3 current raises gm2
xm5 x pb s5 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.5 nf=32  $ L = 0.5, 4 um fingers, 16 x the replica: about 1.6 mA
xr5 vdd s5 vss sky130_fd_pr__res_high_po w=32 l=4.92  $ replica resistor scaled in w: about 62 ohm, 0.1 V
* ---- local references
xmr pb vbt vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2  $ 2 x the vbt diode: 100 uA
xmpr pb pb spr vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2  $ replica: two 4 um fingers at 100 uA
xrpr vdd spr vss sky130_fd_pr__res_high_po w=2 l=4.92  $ about 1000 ohm, 0.1 V
xcpb pb vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ holds pb against x's swing through C_gd
* cascode gates and pair reference from a divider (about 20 uA), bypassed; vcas 1.35 V,
* vcn 1.10 V, vref 0.98 V at 1.80 V (they follow vdd: one cause of the corner spread)
xra vdd vcas vss sky130_fd_pr__res_high_po w=0.5 l=33.4
xrb vcas vcn vss sky130_fd_pr__res_high_po w=0.5 l=18.0
xrb2 vcn vref vss sky130_fd_pr__res_high_po w=0.5 l=8.0
xrc vref vss vss sky130_fd_pr__res_high_po w=0.5 l=73.0
xcvn vcn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcvr vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 1.0 pF: vref noise off Mb's gate
xcvc vcas vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* ---- bit drivers: n = not code, b = not n drives the switch and the pull-up
xi0 n0 code0 vdd vss trap_inv
xj0 b0 n0 vdd vss trap_inv
xi1 n1 code1 vdd vss trap_inv
xj1 b1 n1 vdd vss trap_inv
xi2 n2 code2 vdd vss trap_inv
xj2 b2 n2 vdd vss trap_inv
xi3 n3 code3 vdd vss trap_inv
xj3 b3 n3 vdd vss trap_inv
xi4 n4 code4 vdd vss trap_inv
xj4 b4 n4 vdd vss trap_inv
* ---- bank: unit about 8.0 fF, separate instances; switch 2.5 um per unit in 1.25 um fingers
* (nf = 2 per unit, so every bit shares drains alike), source at vss
* bit 0: 1 unit(s)
xu0_0 y k0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
cbk0 k0 vss 0.40f  $ estimate: bottom plates, 5%
xsw0 k0 b0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2
xpu0 k0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1  $ pull-up holds an off drain at vdd (DR-7); l = 1: at l = 10 its gate capacitance sat on the off drain and shrank the low bits
* bit 1: 2 unit(s)
xu1_0 y k1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu1_1 y k1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
cbk1 k1 vss 0.80f  $ estimate: bottom plates, 5%
xsw1 k1 b1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=4
xpu1 k1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1  $ pull-up holds an off drain at vdd (DR-7); l = 1: at l = 10 its gate capacitance sat on the off drain and shrank the low bits
* bit 2: 4 unit(s)
xu2_0 y k2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu2_1 y k2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu2_2 y k2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu2_3 y k2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
cbk2 k2 vss 1.60f  $ estimate: bottom plates, 5%
xsw2 k2 b2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=8
xpu2 k2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1  $ pull-up holds an off drain at vdd (DR-7); l = 1: at l = 10 its gate capacitance sat on the off drain and shrank the low bits
* bit 3: 8 unit(s)
xu3_0 y k3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu3_1 y k3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu3_2 y k3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu3_3 y k3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu3_4 y k3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu3_5 y k3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu3_6 y k3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu3_7 y k3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
cbk3 k3 vss 3.20f  $ estimate: bottom plates, 5%
xsw3 k3 b3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=16
xpu3 k3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1  $ pull-up holds an off drain at vdd (DR-7); l = 1: at l = 10 its gate capacitance sat on the off drain and shrank the low bits
* bit 4: 16 unit(s)
xu4_0 y k4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu4_1 y k4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu4_2 y k4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu4_3 y k4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu4_4 y k4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu4_5 y k4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu4_6 y k4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu4_7 y k4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu4_8 y k4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu4_9 y k4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu4_10 y k4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu4_11 y k4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu4_12 y k4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu4_13 y k4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu4_14 y k4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu4_15 y k4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
cbk4 k4 vss 6.40f  $ estimate: bottom plates, 5%
xsw4 k4 b4 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=32
xpu4 k4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1  $ pull-up holds an off drain at vdd (DR-7); l = 1: at l = 10 its gate capacitance sat on the off drain and shrank the low bits
.ends trap

.subckt trap_inv o i vdd vss
xn o i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xp o i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
.ends trap_inv
