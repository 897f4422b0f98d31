.subckt trap out code0 code1 code2 code3 code4 g0 g1 g2 g3 vdd vss vbt
* ---- series capacitor
xcs out x sky130_fd_pr__cap_mim_m3_1 w=11.55 l=11.55  $ C_s: Z0 = (C_s + C_x) / (w C_s^2), C_x about 170 fF of devices and 60 fF of wiring
* ---- gyrator: 16 slices always on, then 1, 2, 4, 8 on g0..g3, each group as one block
x16 x y vdd vss vref vcas vcn pb vbt vdd vss trap_g16
x1 x y e0 g0n vref vcas vcn pb vbt vdd vss trap_g1
x2 x y e1 g1n vref vcas vcn pb vbt vdd vss trap_g2
x4 x y e2 g2n vref vcas vcn pb vbt vdd vss trap_g4
x8 x y e3 g3n vref vcas vcn pb vbt vdd vss trap_g8
* ---- slice enables
xg0a g0n g0 vdd vss trap_inv
xg0b e0 g0n vdd vss trap_inv
xg1a g1n g1 vdd vss trap_inv
xg1b e1 g1n vdd vss trap_inv
xg2a g2n g2 vdd vss trap_inv
xg2b e2 g2n vdd vss trap_inv
xg3a g3n g3 vdd vss trap_inv
xg3b e3 g3n vdd vss trap_inv
* ---- pfet sources' gate
xmr pb vbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 40 uA (50 uA x W/5)
xrr vdd rr vss sky130_fd_pr__res_high_po_0p69 l=5.14
xpr pb pb rr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ the y sources' copy as a diode, at their current density
xcpb pb vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* ---- reference stacks' feed
xmr2 pf vbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 40 uA
xpf pf pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ wide and undegenerated: the stacks keep their current with 0.25 V across it at 1.71 V
xcpf pf vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* ---- pair reference
xpa vref pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xdr vref vref sbr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ Mb's copy at Mb's current
xrtr sbr vss vss sky130_fd_pr__res_high_po_0p69 l=15.2  $ the tail's V_DS: its saturation voltage and about 0.07 V
xcvr vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ vref, vcas, vcn: quiet against the slices' gate currents
* ---- pair cascode gate
xpc vcas pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xdc vcas vcas dbr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ the cascode's copy
xrcr dbr vss vss sky130_fd_pr__res_high_po_0p69 l=31.7  $ Mb's drain about 0.3 V above the tail node
xcvc vcas vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* ---- notch cascode gate
xpn vcn pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xdn vcn vcn d3r vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ the notch cascode's copy
xrmr d3r s3r vss sky130_fd_pr__res_high_po_0p69 l=15.75  $ the notch device's V_DS: 0.2 V above its saturation voltage at ss_cold
xrsr s3r s3w vss sky130_fd_pr__res_high_po_0p69 l=2  $ its degeneration's copy
xswr s3w vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvn vcn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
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
* ---- bank: one unit per instance, the switch's source at vss, a pull-up on its drain
* bit 0; units 3.05 um: f(0)/f(31) >= 1.55 at ff_cold over the devices' and wiring's fixed capacitance on y
xu0_0 y k0 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xsw0 k0 b0 vss vss sky130_fd_pr__nfet_01v8 w=3.38 l=0.15 nf=2 ad=0.4901 as=0.9802 pd=3.96 ps=7.92
xpu0 k0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ w = 0.42: weak, so an off bit adds little loss at y
* bit 1
xu1_0 y k1 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu1_1 y k1 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xsw1 k1 b1 vss vss sky130_fd_pr__nfet_01v8 w=6.76 l=0.15 nf=4 ad=0.9802 as=1.4703 pd=7.92 ps=11.88
xpu1 k1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2
xu2_0 y k2 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu2_1 y k2 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu2_2 y k2 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu2_3 y k2 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xsw2 k2 b2 vss vss sky130_fd_pr__nfet_01v8 w=13.52 l=0.15 nf=8 ad=1.9604 as=2.4505 pd=15.84 ps=19.8
xpu2 k2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3
xu3_0 y k3 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu3_1 y k3 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu3_2 y k3 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu3_3 y k3 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu3_4 y k3 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu3_5 y k3 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu3_6 y k3 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu3_7 y k3 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xsw3 k3 b3 vss vss sky130_fd_pr__nfet_01v8 w=27.04 l=0.15 nf=16 ad=3.9208 as=4.4109 pd=31.68 ps=35.64
xpu3 k3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4
xu4_0 y k4 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu4_1 y k4 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu4_2 y k4 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu4_3 y k4 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu4_4 y k4 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu4_5 y k4 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu4_6 y k4 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu4_7 y k4 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu4_8 y k4 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu4_9 y k4 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu4_10 y k4 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu4_11 y k4 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu4_12 y k4 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu4_13 y k4 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu4_14 y k4 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu4_15 y k4 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xsw4 k4 b4 vss vss sky130_fd_pr__nfet_01v8 w=54.08 l=0.15 nf=32 ad=7.8416 as=8.3317 pd=63.36 ps=67.32
xpu4 k4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trap

.subckt trap_g16 x y en enb vref vcas vcn pb vbt vdd vss
* ---- gm1: the pair, its tail
xa vdd x ts vss sky130_fd_pr__nfet_01v8_lvt w=53.6 l=0.15 nf=32 ad=7.772 as=8.2577 pd=62.88 ps=66.81
xb db vref ts vss sky130_fd_pr__nfet_01v8_lvt w=53.6 l=0.15 nf=32 ad=7.772 as=8.2577 pd=62.88 ps=66.81
xtg tg en vbt vss sky130_fd_pr__nfet_01v8 w=26.8 l=0.15 nf=16 ad=3.886 as=4.3717 pd=31.44 ps=35.37  $ the tail switched at its gate: no series switch on ts
xtd tg enb vss vss sky130_fd_pr__nfet_01v8 w=26.8 l=0.15 nf=16 ad=3.886 as=4.3717 pd=31.44 ps=35.37
xt ts tg vss vss sky130_fd_pr__nfet_01v8 w=214.4 l=1 nf=32 ad=31.088 as=33.031 pd=223.68 ps=237.66  $ tail: 2144 uA (50 uA x W/5)
xc y vcas db vss sky130_fd_pr__nfet_01v8_lvt w=53.6 l=0.15 nf=32 ad=7.772 as=8.2577 pd=62.88 ps=66.81  $ keeps g_ds of Mb off y
* ---- sources at y and x
xgn sg en pb vss sky130_fd_pr__nfet_01v8_lvt w=26.8 l=0.15 nf=16 ad=3.886 as=4.3717 pd=31.44 ps=35.37
xgp sg en vdd vdd sky130_fd_pr__pfet_01v8 w=26.8 l=0.15 nf=16 ad=3.886 as=4.3717 pd=31.44 ps=35.37
xrya vdd ry vss sky130_fd_pr__res_high_po_5p73 l=4.54  $ degeneration 0.12 V, what the 1.71 V headroom leaves
xryb vdd ry vss sky130_fd_pr__res_high_po_5p73 l=4.54
xryc vdd ry vss sky130_fd_pr__res_high_po_5p73 l=4.54
xpy y sg ry vdd sky130_fd_pr__pfet_01v8_lvt w=107.2 l=0.35 nf=32 ad=15.544 as=16.5155 pd=116.48 ps=123.76  $ 1072 uA: Mb's current
xrxa vdd rx vss sky130_fd_pr__res_high_po_5p73 l=6.02
xrxb vdd rx vss sky130_fd_pr__res_high_po_5p73 l=6.02
xrxc vdd rx vss sky130_fd_pr__res_high_po_5p73 l=6.02
xpx x sg rx vdd sky130_fd_pr__pfet_01v8_lvt w=85.76 l=0.35 nf=32 ad=12.4352 as=13.2124 pd=95.04 ps=100.98  $ 858 uA: the notch device's bias
* ---- gm2: the notch device, its degeneration and lead
xrfa y g3 vss sky130_fd_pr__res_high_po_5p73 l=0.72
xrfb y g3 vss sky130_fd_pr__res_high_po_5p73 l=0.72
xrfc y g3 vss sky130_fd_pr__res_high_po_5p73 l=0.72
xrfd y g3 vss sky130_fd_pr__res_high_po_5p73 l=0.72
xm3 d3 g3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=53.6 l=0.15 nf=32 ad=7.772 as=8.2577 pd=62.88 ps=66.81
xrs3a s3 s3w vss sky130_fd_pr__res_high_po_5p73 l=1.615
xrs3b s3 s3w vss sky130_fd_pr__res_high_po_5p73 l=1.615
xrs3c s3 s3w vss sky130_fd_pr__res_high_po_5p73 l=1.615
xcb s3 s3w sky130_fd_pr__cap_mim_m3_1 w=33.24 l=33.24  $ lead: bypasses the degeneration against the loop's lags; sets R_net
xs3 s3w en vss vss sky130_fd_pr__nfet_01v8 w=53.6 l=0.15 nf=16 ad=7.772 as=8.7435 pd=58.24 ps=65.52
xm3c x vcn d3 vss sky130_fd_pr__nfet_01v8_lvt w=26.8 l=0.15 nf=16 ad=3.886 as=4.3717 pd=31.44 ps=35.37  $ keeps the notch device's g_ds off x
.ends trap_g16

.subckt trap_g8 x y en enb vref vcas vcn pb vbt vdd vss
* ---- gm1: the pair, its tail
xa vdd x ts vss sky130_fd_pr__nfet_01v8_lvt w=26.8 l=0.15 nf=16 ad=3.886 as=4.3717 pd=31.44 ps=35.37
xb db vref ts vss sky130_fd_pr__nfet_01v8_lvt w=26.8 l=0.15 nf=16 ad=3.886 as=4.3717 pd=31.44 ps=35.37
xtg tg en vbt vss sky130_fd_pr__nfet_01v8 w=13.4 l=0.15 nf=8 ad=1.943 as=2.4287 pd=15.72 ps=19.65
xtd tg enb vss vss sky130_fd_pr__nfet_01v8 w=13.4 l=0.15 nf=8 ad=1.943 as=2.4287 pd=15.72 ps=19.65
xt ts tg vss vss sky130_fd_pr__nfet_01v8 w=107.2 l=1 nf=16 ad=15.544 as=17.487 pd=111.84 ps=125.82  $ tail: 1072 uA (50 uA x W/5)
xc y vcas db vss sky130_fd_pr__nfet_01v8_lvt w=26.8 l=0.15 nf=16 ad=3.886 as=4.3717 pd=31.44 ps=35.37
* ---- sources at y and x
xgn sg en pb vss sky130_fd_pr__nfet_01v8_lvt w=13.4 l=0.15 nf=8 ad=1.943 as=2.4287 pd=15.72 ps=19.65
xgp sg en vdd vdd sky130_fd_pr__pfet_01v8 w=13.4 l=0.15 nf=8 ad=1.943 as=2.4287 pd=15.72 ps=19.65
xrya vdd ry vss sky130_fd_pr__res_high_po_5p73 l=6.48
xryb vdd ry vss sky130_fd_pr__res_high_po_5p73 l=6.48
xpy y sg ry vdd sky130_fd_pr__pfet_01v8_lvt w=53.6 l=0.35 nf=16 ad=7.772 as=8.7435 pd=58.24 ps=65.52  $ 536 uA: Mb's current
xrxa vdd rx vss sky130_fd_pr__res_high_po_5p73 l=8.455
xrxb vdd rx vss sky130_fd_pr__res_high_po_5p73 l=8.455
xpx x sg rx vdd sky130_fd_pr__pfet_01v8_lvt w=42.88 l=0.35 nf=16 ad=6.2176 as=6.9948 pd=47.52 ps=53.46  $ 429 uA: the notch device's bias
* ---- gm2: the notch device, its degeneration and lead
xrfa y g3 vss sky130_fd_pr__res_high_po_5p73 l=0.72
xrfb y g3 vss sky130_fd_pr__res_high_po_5p73 l=0.72
xm3 d3 g3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=26.8 l=0.15 nf=16 ad=3.886 as=4.3717 pd=31.44 ps=35.37
xrs3a s3 s3w vss sky130_fd_pr__res_high_po_5p73 l=2.585
xrs3b s3 s3w vss sky130_fd_pr__res_high_po_5p73 l=2.585
xcb s3 s3w sky130_fd_pr__cap_mim_m3_1 w=23.46 l=23.46
xs3 s3w en vss vss sky130_fd_pr__nfet_01v8 w=26.8 l=0.15 nf=8 ad=3.886 as=4.8575 pd=29.12 ps=36.4
xm3c x vcn d3 vss sky130_fd_pr__nfet_01v8_lvt w=13.4 l=0.15 nf=8 ad=1.943 as=2.4287 pd=15.72 ps=19.65
.ends trap_g8

.subckt trap_g4 x y en enb vref vcas vcn pb vbt vdd vss
* ---- gm1: the pair, its tail
xa vdd x ts vss sky130_fd_pr__nfet_01v8_lvt w=13.4 l=0.15 nf=8 ad=1.943 as=2.4287 pd=15.72 ps=19.65
xb db vref ts vss sky130_fd_pr__nfet_01v8_lvt w=13.4 l=0.15 nf=8 ad=1.943 as=2.4287 pd=15.72 ps=19.65
xtg tg en vbt vss sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 nf=4 ad=0.9715 as=1.4572 pd=7.86 ps=11.79
xtd tg enb vss vss sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 nf=4 ad=0.9715 as=1.4572 pd=7.86 ps=11.79
xt ts tg vss vss sky130_fd_pr__nfet_01v8 w=53.6 l=1 nf=8 ad=7.772 as=9.715 pd=55.92 ps=69.9  $ tail: 536 uA (50 uA x W/5)
xc y vcas db vss sky130_fd_pr__nfet_01v8_lvt w=13.4 l=0.15 nf=8 ad=1.943 as=2.4287 pd=15.72 ps=19.65
* ---- sources at y and x
xgn sg en pb vss sky130_fd_pr__nfet_01v8_lvt w=6.7 l=0.15 nf=4 ad=0.9715 as=1.4572 pd=7.86 ps=11.79
xgp sg en vdd vdd sky130_fd_pr__pfet_01v8 w=6.7 l=0.15 nf=4 ad=0.9715 as=1.4572 pd=7.86 ps=11.79
xry vdd ry vss sky130_fd_pr__res_high_po_2p85 l=2.6
xpy y sg ry vdd sky130_fd_pr__pfet_01v8_lvt w=26.8 l=0.35 nf=8 ad=3.886 as=4.8575 pd=29.12 ps=36.4  $ 268 uA: Mb's current
xrx vdd rx vss sky130_fd_pr__res_high_po_2p85 l=3.58
xpx x sg rx vdd sky130_fd_pr__pfet_01v8_lvt w=21.44 l=0.35 nf=8 ad=3.1088 as=3.886 pd=23.76 ps=29.7  $ 214 uA: the notch device's bias
* ---- gm2: the notch device, its degeneration and lead
xrfa y g3 vss sky130_fd_pr__res_high_po_2p85 l=0.74
xrfb y g3 vss sky130_fd_pr__res_high_po_2p85 l=0.74
xm3 d3 g3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=13.4 l=0.15 nf=8 ad=1.943 as=2.4287 pd=15.72 ps=19.65
xrs3 s3 s3w vss sky130_fd_pr__res_high_po_2p85 l=0.665
xcb s3 s3w sky130_fd_pr__cap_mim_m3_1 w=16.545 l=16.545
xs3 s3w en vss vss sky130_fd_pr__nfet_01v8 w=13.4 l=0.15 nf=4 ad=1.943 as=2.9145 pd=14.56 ps=21.84
xm3c x vcn d3 vss sky130_fd_pr__nfet_01v8_lvt w=6.7 l=0.15 nf=4 ad=0.9715 as=1.4572 pd=7.86 ps=11.79
.ends trap_g4

.subckt trap_g2 x y en enb vref vcas vcn pb vbt vdd vss
* ---- gm1: the pair, its tail
xa vdd x ts vss sky130_fd_pr__nfet_01v8_lvt w=6.7 l=0.15 nf=4 ad=0.9715 as=1.4572 pd=7.86 ps=11.79
xb db vref ts vss sky130_fd_pr__nfet_01v8_lvt w=6.7 l=0.15 nf=4 ad=0.9715 as=1.4572 pd=7.86 ps=11.79
xtg tg en vbt vss sky130_fd_pr__nfet_01v8 w=3.35 l=0.15 nf=2 ad=0.4857 as=0.9715 pd=3.93 ps=7.86
xtd tg enb vss vss sky130_fd_pr__nfet_01v8 w=3.35 l=0.15 nf=2 ad=0.4857 as=0.9715 pd=3.93 ps=7.86
xt ts tg vss vss sky130_fd_pr__nfet_01v8 w=26.8 l=1 nf=4 ad=3.886 as=5.829 pd=27.96 ps=41.94  $ tail: 268 uA (50 uA x W/5)
xc y vcas db vss sky130_fd_pr__nfet_01v8_lvt w=6.7 l=0.15 nf=4 ad=0.9715 as=1.4572 pd=7.86 ps=11.79
* ---- sources at y and x
xgn sg en pb vss sky130_fd_pr__nfet_01v8_lvt w=3.35 l=0.15 nf=2 ad=0.4857 as=0.9715 pd=3.93 ps=7.86
xgp sg en vdd vdd sky130_fd_pr__pfet_01v8 w=3.35 l=0.15 nf=2 ad=0.4857 as=0.9715 pd=3.93 ps=7.86
xry vdd ry vss sky130_fd_pr__res_high_po_1p41 l=2.615
xpy y sg ry vdd sky130_fd_pr__pfet_01v8_lvt w=13.4 l=0.35 nf=4 ad=1.943 as=2.9145 pd=14.56 ps=21.84  $ 134 uA: Mb's current
xrx vdd rx vss sky130_fd_pr__res_high_po_1p41 l=3.585
xpx x sg rx vdd sky130_fd_pr__pfet_01v8_lvt w=10.72 l=0.35 nf=4 ad=1.5544 as=2.3316 pd=11.88 ps=17.82  $ 107 uA: the notch device's bias
* ---- gm2: the notch device, its degeneration and lead
xrfa y g3 vss sky130_fd_pr__res_high_po_1p41 l=0.765
xrfb y g3 vss sky130_fd_pr__res_high_po_1p41 l=0.765
xm3 d3 g3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=6.7 l=0.15 nf=4 ad=0.9715 as=1.4572 pd=7.86 ps=11.79
xrs3 s3 s3w vss sky130_fd_pr__res_high_po_1p41 l=0.695
xcb s3 s3w sky130_fd_pr__cap_mim_m3_1 w=11.655 l=11.655
xs3 s3w en vss vss sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 nf=2 ad=0.9715 as=1.943 pd=7.28 ps=14.56
xm3c x vcn d3 vss sky130_fd_pr__nfet_01v8_lvt w=3.35 l=0.15 nf=2 ad=0.4857 as=0.9715 pd=3.93 ps=7.86
.ends trap_g2

.subckt trap_g1 x y en enb vref vcas vcn pb vbt vdd vss
* ---- gm1: the pair, its tail
xa vdd x ts vss sky130_fd_pr__nfet_01v8_lvt w=3.35 l=0.15 nf=2 ad=0.4857 as=0.9715 pd=3.93 ps=7.86
xb db vref ts vss sky130_fd_pr__nfet_01v8_lvt w=3.35 l=0.15 nf=2 ad=0.4857 as=0.9715 pd=3.93 ps=7.86
xtg tg en vbt vss sky130_fd_pr__nfet_01v8 w=1.675 l=0.15 nf=1 ad=0.4857 as=0.4857 pd=3.93 ps=3.93
xtd tg enb vss vss sky130_fd_pr__nfet_01v8 w=1.675 l=0.15 nf=1 ad=0.4857 as=0.4857 pd=3.93 ps=3.93
xt ts tg vss vss sky130_fd_pr__nfet_01v8 w=13.4 l=1 nf=2 ad=1.943 as=3.886 pd=13.98 ps=27.96  $ tail: 134 uA (50 uA x W/5)
xc y vcas db vss sky130_fd_pr__nfet_01v8_lvt w=3.35 l=0.15 nf=2 ad=0.4857 as=0.9715 pd=3.93 ps=7.86
* ---- sources at y and x
xgn sg en pb vss sky130_fd_pr__nfet_01v8_lvt w=1.675 l=0.15 nf=1 ad=0.4857 as=0.4857 pd=3.93 ps=3.93
xgp sg en vdd vdd sky130_fd_pr__pfet_01v8 w=1.675 l=0.15 nf=1 ad=0.4857 as=0.4857 pd=3.93 ps=3.93
xry vdd ry vss sky130_fd_pr__res_high_po_0p69 l=2.62
xpy y sg ry vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=0.35 nf=2 ad=0.9715 as=1.943 pd=7.28 ps=14.56  $ 67 uA: Mb's current
xrx vdd rx vss sky130_fd_pr__res_high_po_0p69 l=3.57
xpx x sg rx vdd sky130_fd_pr__pfet_01v8_lvt w=5.36 l=0.35 nf=2 ad=0.7772 as=1.5544 pd=5.94 ps=11.88  $ 54 uA: the notch device's bias
* ---- gm2: the notch device, its degeneration and lead
xrfa y g3 vss sky130_fd_pr__res_high_po_0p69 l=0.815
xrfb y g3 vss sky130_fd_pr__res_high_po_0p69 l=0.815
xm3 d3 g3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=3.35 l=0.15 nf=2 ad=0.4857 as=0.9715 pd=3.93 ps=7.86
xrs3 s3 s3w vss sky130_fd_pr__res_high_po_0p69 l=0.745
xcb s3 s3w sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
xs3 s3w en vss vss sky130_fd_pr__nfet_01v8 w=3.35 l=0.15 nf=1 ad=0.9715 as=0.9715 pd=7.28 ps=7.28
xm3c x vcn d3 vss sky130_fd_pr__nfet_01v8_lvt w=1.675 l=0.15 nf=1 ad=0.4857 as=0.4857 pd=3.93 ps=3.93
.ends trap_g1

.subckt trap_inv o i vdd vss
xn o i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp o i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends trap_inv
