.subckt trap out code0 code1 code2 code3 code4 g0 g1 g2 g3 vdd vss vbt
* ---- series capacitor
xcs out x sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3  $ C_s: Z0 = (C_s + C_x) / (w C_s^2), with C_x near 130 fF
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
xpr pb pb rr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ a slice's y source as a diode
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
xdn vcn vcn d3r vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ the notch cascode's copy
xrmr d3r s3r vss sky130_fd_pr__res_high_po_0p69 l=15.75  $ the notch device's V_DS: 0.2 V above its saturation voltage at ss_cold
xrsr s3r s3w vss sky130_fd_pr__res_high_po_0p69 l=5  $ its degeneration's copy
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
* bit 0; units 2.15 um: f(0)/f(31) >= 1.55 over the slices' fixed capacitance on y
xu0_0 y k0 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xsw0 k0 b0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpu0 k0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ w = 0.42: weak, so an off bit adds little loss at y
* bit 1
xu1_0 y k1 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu1_1 y k1 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xsw1 k1 b1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24
xpu1 k1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2
xu2_0 y k2 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu2_1 y k2 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu2_2 y k2 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu2_3 y k2 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xsw2 k2 b2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=8 ad=1.45 as=1.8125 pd=12.32 ps=15.4
xpu2 k2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3
xu3_0 y k3 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu3_1 y k3 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu3_2 y k3 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu3_3 y k3 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu3_4 y k3 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu3_5 y k3 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu3_6 y k3 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu3_7 y k3 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xsw3 k3 b3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=16 ad=2.9 as=3.2625 pd=24.64 ps=27.72
xpu3 k3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4
xu4_0 y k4 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu4_1 y k4 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu4_2 y k4 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu4_3 y k4 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu4_4 y k4 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu4_5 y k4 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu4_6 y k4 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu4_7 y k4 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu4_8 y k4 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu4_9 y k4 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu4_10 y k4 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu4_11 y k4 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu4_12 y k4 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu4_13 y k4 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu4_14 y k4 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xu4_15 y k4 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xsw4 k4 b4 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=32 ad=5.8 as=6.1625 pd=49.28 ps=52.36
xpu4 k4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trap

.subckt trap_g16 x y en enb vref vcas vcn pb vbt vdd vss
* ---- gm1: the pair, its tail
xa vdd x ts vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86
xb db vref ts vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86
xtg tg en vbt vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22  $ the tail switched at its gate: no series switch on ts
xtd tg enb vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xt ts tg vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86  $ tail: 1280 uA (50 uA x W/5)
xc y vcas db vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86  $ keeps g_ds of Mb off y
* ---- sources at y and x
xgn sg en pb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xgp sg en vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xrya vdd ry vss sky130_fd_pr__res_high_po_5p73 l=5.22  $ degeneration 0.12 V, what the 1.71 V headroom leaves
xryb vdd ry vss sky130_fd_pr__res_high_po_5p73 l=5.22
xpy y sg ry vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86  $ 640 uA: Mb's current
xrxa vdd rx vss sky130_fd_pr__res_high_po_5p73 l=6.87
xrxb vdd rx vss sky130_fd_pr__res_high_po_5p73 l=6.87
xpx x sg rx vdd sky130_fd_pr__pfet_01v8_lvt w=51.2 l=0.35 nf=32 ad=7.424 as=7.888 pd=60.48 ps=64.26  $ 512 uA: the notch device's bias
* ---- gm2: the notch device, its degeneration and lead
xrfa y g3 vss sky130_fd_pr__res_high_po_5p73 l=0.395
xrfb y g3 vss sky130_fd_pr__res_high_po_5p73 l=0.395
xm3 d3 g3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86
xrs3a s3 s3w vss sky130_fd_pr__res_high_po_5p73 l=5.075
xrs3b s3 s3w vss sky130_fd_pr__res_high_po_5p73 l=5.075
xcb s3 s3w sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45  $ lead: bypasses the degeneration against the loop's lags; sets R_net
xs3 s3w en vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xm3c x vcn d3 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86  $ keeps the notch device's g_ds off x
.ends trap_g16

.subckt trap_g8 x y en enb vref vcas vcn pb vbt vdd vss
* ---- gm1: the pair, its tail
xa vdd x ts vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xb db vref ts vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xtg tg en vbt vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xtd tg enb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xt ts tg vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22  $ tail: 640 uA (50 uA x W/5)
xc y vcas db vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
* ---- sources at y and x
xgn sg en pb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xgp sg en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xry vdd ry vss sky130_fd_pr__res_high_po_5p73 l=5.22
xpy y sg ry vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22  $ 320 uA: Mb's current
xrx vdd rx vss sky130_fd_pr__res_high_po_5p73 l=6.87
xpx x sg rx vdd sky130_fd_pr__pfet_01v8_lvt w=25.6 l=0.35 nf=16 ad=3.712 as=4.176 pd=30.24 ps=34.02  $ 256 uA: the notch device's bias
* ---- gm2: the notch device, its degeneration and lead
xrf y g3 vss sky130_fd_pr__res_high_po_5p73 l=0.395
xm3 d3 g3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xrs3 s3 s3w vss sky130_fd_pr__res_high_po_5p73 l=5.075
xcb s3 s3w sky130_fd_pr__cap_mim_m3_1 w=17.245 l=17.245
xs3 s3w en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xm3c x vcn d3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
.ends trap_g8

.subckt trap_g4 x y en enb vref vcas vcn pb vbt vdd vss
* ---- gm1: the pair, its tail
xa vdd x ts vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xb db vref ts vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xtg tg en vbt vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xtd tg enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xt ts tg vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ tail: 320 uA (50 uA x W/5)
xc y vcas db vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
* ---- sources at y and x
xgn sg en pb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xgp sg en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xry vdd ry vss sky130_fd_pr__res_high_po_2p85 l=5.205
xpy y sg ry vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9  $ 160 uA: Mb's current
xrx vdd rx vss sky130_fd_pr__res_high_po_2p85 l=6.85
xpx x sg rx vdd sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.35 nf=8 ad=1.856 as=2.32 pd=15.12 ps=18.9  $ 128 uA: the notch device's bias
* ---- gm2: the notch device, its degeneration and lead
xrf y g3 vss sky130_fd_pr__res_high_po_2p85 l=0.415
xm3 d3 g3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xrs3 s3 s3w vss sky130_fd_pr__res_high_po_2p85 l=5.06
xcb s3 s3w sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xs3 s3w en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm3c x vcn d3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
.ends trap_g4

.subckt trap_g2 x y en enb vref vcas vcn pb vbt vdd vss
* ---- gm1: the pair, its tail
xa vdd x ts vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xb db vref ts vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xtg tg en vbt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xtd tg enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xt ts tg vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ tail: 160 uA (50 uA x W/5)
xc y vcas db vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
* ---- sources at y and x
xgn sg en pb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xgp sg en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xry vdd ry vss sky130_fd_pr__res_high_po_1p41 l=5.19
xpy y sg ry vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 80 uA: Mb's current
xrx vdd rx vss sky130_fd_pr__res_high_po_1p41 l=6.815
xpx x sg rx vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.35 nf=4 ad=0.928 as=1.392 pd=7.56 ps=11.34  $ 64 uA: the notch device's bias
* ---- gm2: the notch device, its degeneration and lead
xrf y g3 vss sky130_fd_pr__res_high_po_1p41 l=0.445
xm3 d3 g3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xrs3 s3 s3w vss sky130_fd_pr__res_high_po_1p41 l=5.045
xcb s3 s3w sky130_fd_pr__cap_mim_m3_1 w=8.545 l=8.545
xs3 s3w en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm3c x vcn d3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
.ends trap_g2

.subckt trap_g1 x y en enb vref vcas vcn pb vbt vdd vss
* ---- gm1: the pair, its tail
xa vdd x ts vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xb db vref ts vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xtg tg en vbt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtd tg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt ts tg vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ tail: 80 uA (50 uA x W/5)
xc y vcas db vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* ---- sources at y and x
xgn sg en pb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp sg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xry vdd ry vss sky130_fd_pr__res_high_po_0p69 l=5.14
xpy y sg ry vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 40 uA: Mb's current
xrx vdd rx vss sky130_fd_pr__res_high_po_0p69 l=6.73
xpx x sg rx vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 nf=2 ad=0.464 as=0.928 pd=3.78 ps=7.56  $ 32 uA: the notch device's bias
* ---- gm2: the notch device, its degeneration and lead
xrf y g3 vss sky130_fd_pr__res_high_po_0p69 l=0.5
xm3 d3 g3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xrs3 s3 s3w vss sky130_fd_pr__res_high_po_0p69 l=5
xcb s3 s3w sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xs3 s3w en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3c x vcn d3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends trap_g1

.subckt trap_inv o i vdd vss
xn o i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp o i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends trap_inv
