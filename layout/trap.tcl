# Draws the trap cell (cells/trap.sp) from the sky130 kit's device generators and writes build/layout/trap.gds.

# ---- sizes from cells/trap.sp (um)
array set sz {
    unit_w      3.05
    cs_w        11.55
    sw_wf       1.69
    sw_l        0.15
    pu_w        0.42
    pu_l        1.0
    invn_w      1.0
    invp_w      2.0
    inv_l       0.15
}
set nbits 5

# ---- the gyrator: five groups of one slice's devices (cells/trap.sp's trap_g16 .. trap_g1), and
# the trap's references
# Rows {name type w l nf pins} of one slice: MOS pins d g s b, res_high_po r0 r1 sub,
# cap_mim_m3_1 c0 c1; the groups take their type, l and pins, and the sizes below.
set slice_ports {x y en enb vref vcas vcn pb vbt vdd vss}
set slice_devs {
    {xa   nfet_01v8_lvt 1.0  0.15 2 {vdd x ts vss}}
    {xb   nfet_01v8_lvt 1.0  0.15 2 {db vref ts vss}}
    {xtg  nfet_01v8     1.0  0.15 1 {tg en vbt vss}}
    {xtd  nfet_01v8     1.0  0.15 1 {tg enb vss vss}}
    {xt   nfet_01v8     4.0  1.0  2 {ts tg vss vss}}
    {xc   nfet_01v8_lvt 1.0  0.15 2 {y vcas db vss}}
    {xgn  nfet_01v8_lvt 1.0  0.15 1 {sg en pb vss}}
    {xgp  pfet_01v8     1.0  0.15 1 {sg en vdd vdd}}
    {xry  res_high_po   0.69 5.14 1 {vdd ry vss}}
    {xpy  pfet_01v8_lvt 2.0  0.35 2 {y sg ry vdd}}
    {xrx  res_high_po   0.69 6.73 1 {vdd rx vss}}
    {xpx  pfet_01v8_lvt 1.6  0.35 2 {x sg rx vdd}}
    {xrf  res_high_po   0.69 0.5  1 {y g3 vss}}
    {xm3  nfet_01v8_lvt 1.0  0.15 2 {d3 g3 s3 vss}}
    {xrs3 res_high_po   0.69 5.0  1 {s3 s3w vss}}
    {xcb  cap_mim_m3_1  6.0  6.0  1 {s3 s3w}}
    {xs3  nfet_01v8     2.0  0.15 1 {s3w en vss vss}}
    {xm3c nfet_01v8_lvt 1.0  0.15 2 {x vcn d3 vss}}
}
# The groups, left to right (nearest the feed first): {n en enb}, and their sizes as in
# cells/trap.sp, g16 g8 g4 g2 g1: a MOS {finger w, nf}; a resistor {count in parallel, w, l};
# the lead MIM {w} (square)
set groups {
    {16 vdd vss}
    {8  e3  g3n}
    {4  e2  g2n}
    {2  e1  g1n}
    {1  e0  g0n}
}
set gsz {
    xa   {{1.675 32} {1.675 16} {1.675 8} {1.675 4} {1.675 2}}
    xb   {{1.675 32} {1.675 16} {1.675 8} {1.675 4} {1.675 2}}
    xtg  {{1.675 16} {1.675 8} {1.675 4} {1.675 2} {1.675 1}}
    xtd  {{1.675 16} {1.675 8} {1.675 4} {1.675 2} {1.675 1}}
    xt   {{6.7 32} {6.7 16} {6.7 8} {6.7 4} {6.7 2}}
    xc   {{1.675 32} {1.675 16} {1.675 8} {1.675 4} {1.675 2}}
    xgn  {{1.675 16} {1.675 8} {1.675 4} {1.675 2} {1.675 1}}
    xgp  {{1.675 16} {1.675 8} {1.675 4} {1.675 2} {1.675 1}}
    xry  {{3 5.73 4.54} {2 5.73 6.48} {1 2.85 2.6} {1 1.41 2.615} {1 0.69 2.62}}
    xpy  {{3.35 32} {3.35 16} {3.35 8} {3.35 4} {3.35 2}}
    xrx  {{3 5.73 6.02} {2 5.73 8.455} {1 2.85 3.58} {1 1.41 3.585} {1 0.69 3.57}}
    xpx  {{2.68 32} {2.68 16} {2.68 8} {2.68 4} {2.68 2}}
    xrf  {{4 5.73 0.72} {2 5.73 0.72} {2 2.85 0.74} {2 1.41 0.765} {2 0.69 0.815}}
    xm3  {{1.675 32} {1.675 16} {1.675 8} {1.675 4} {1.675 2}}
    xrs3 {{3 5.73 1.615} {2 5.73 2.585} {1 2.85 0.665} {1 1.41 0.695} {1 0.69 0.745}}
    xcb  {33.24 23.46 16.545 11.655 8.2}
    xs3  {{3.35 16} {3.35 8} {3.35 4} {3.35 2} {3.35 1}}
    xm3c {{1.675 16} {1.675 8} {1.675 4} {1.675 2} {1.675 1}}
}
set gyr_ports {x y vref vcas vcn pb vbt vdd vss e0 e1 e2 e3 g0n g1n g2n g3n}
# a MOS longer than this (um) is drawn in parallel parts, with taps between (LU.2, LU.3)
set part_max 10.0
proc pitch {type l nf} { return [expr {$nf > 1 && $l < 0.26 ? $l + 0.33 : $l + 0.29}] }
set gdevs {}
set gi 0
foreach grp $groups {
    lassign $grp n en enb
    set p n${n}_
    foreach d $slice_devs {
        lassign $d name type w l nf pins
        set pins2 {}
        foreach q $pins {
            if {$q eq "en"} { lappend pins2 $en } elseif {$q eq "enb"} { lappend pins2 $enb } elseif {$q in $gyr_ports} { lappend pins2 $q } else { lappend pins2 $p$q }
        }
        set gs [lindex [dict get $gsz $name] $gi]
        switch -glob $type {
            cap_mim_m3_1 {
                # over 30 um a side: two MIMs 30 um wide of half the area each, in a column
                if {$gs > 30.0} {
                    lappend gdevs [list $p$name $type 30.0 [expr {round($gs * $gs / 60.0 * 200.0) / 200.0}] 2 $pins2]
                } else {
                    lappend gdevs [list $p$name $type $gs $gs 1 $pins2]
                }
                dict set parts $p$name [list $p$name]
            }
            res_high_po  {
                lassign $gs rnx rw rl
                lappend gdevs [list $p$name $type $rw $rl $rnx $pins2]
                dict set parts $p$name [list $p$name]
            }
            default {
                lassign $gs w nt
                if {$name in {xa xb}} {
                    # gm1's pair as B A A B: two halves each
                    foreach h {0 1} {
                        lappend gdevs [list $p${name}_$h $type $w $l [expr {$nt / 2}] $pins2]
                        dict set parts $p${name}_$h [list $p${name}_$h]
                    }
                    continue
                }
                set fmax [expr {max(1, int($part_max / [pitch $type $l 2]))}]
                set k [expr {($nt + $fmax - 1) / $fmax}]
                set names {}
                for {set j 0} {$j < $k} {incr j} {
                    set f [expr {($nt * ($j + 1)) / $k - ($nt * $j) / $k}]
                    set nm [expr {$j == 0 ? "$p$name" : "$p${name}_$j"}]
                    lappend gdevs [list $nm $type $w $l $f $pins2]
                    lappend names $nm
                }
                dict set parts $p$name $names
            }
        }
    }
    incr gi
}
# gm1's pair, interdigitated A B B A in the references' rows (none there now)
set pairs {{xa xb}}
set gyr_refs {
    {xmr  nfet_01v8     4.0  1.0  1 {pb vbt vss vss}}
    {xrr  res_high_po   0.69 5.14 1 {vdd rr vss}}
    {xpr  pfet_01v8_lvt 2.0  0.35 2 {pb pb rr vdd}}
    {xcpb cap_mim_m3_1  10.0 10.0 1 {pb vdd}}
    {xmr2 nfet_01v8     4.0  1.0  1 {pf vbt vss vss}}
    {xpf  pfet_01v8_lvt 5.0  0.5  8 {pf pf vdd vdd}}
    {xcpf cap_mim_m3_1  10.0 10.0 1 {pf vdd}}
    {xpa  pfet_01v8_lvt 5.0  0.5  8 {vref pf vdd vdd}}
    {xdr  nfet_01v8_lvt 1.0  0.15 2 {vref vref sbr vss}}
    {xrtr res_high_po   0.69 15.2 1 {sbr vss vss}}
    {xcvr cap_mim_m3_1  20.0 20.0 1 {vref vss}}
    {xpc  pfet_01v8_lvt 5.0  0.5  8 {vcas pf vdd vdd}}
    {xdc  nfet_01v8_lvt 1.0  0.15 2 {vcas vcas dbr vss}}
    {xrcr res_high_po   0.69 31.7 1 {dbr vss vss}}
    {xcvc cap_mim_m3_1  14.0 14.0 1 {vcas vss}}
    {xpn  pfet_01v8_lvt 5.0  0.5  8 {vcn pf vdd vdd}}
    {xdn  nfet_01v8_lvt 1.0  0.15 1 {vcn vcn d3r vss}}
    {xrmr res_high_po   0.69 15.75 1 {d3r s3r vss}}
    {xrsr res_high_po   0.69 2.0  1 {s3r s3w vss}}
    {xswr nfet_01v8     2.0  0.15 1 {s3w vdd vss vss}}
    {xcvn cap_mim_m3_1  14.0 14.0 1 {vcn vss}}
}
# the g drivers: g_kn = not g_k, e_k = not g_kn (trap_inv)
set gdrv_devs {}
for {set k 0} {$k < 4} {incr k} {
    lappend gdrv_devs [list xg${k}an nfet_01v8 $sz(invn_w) $sz(inv_l) 1 [list g${k}n g$k vss vss]]
    lappend gdrv_devs [list xg${k}ap pfet_01v8 $sz(invp_w) $sz(inv_l) 1 [list g${k}n g$k vdd vdd]]
    lappend gdrv_devs [list xg${k}bn nfet_01v8 $sz(invn_w) $sz(inv_l) 1 [list e$k g${k}n vss vss]]
    lappend gdrv_devs [list xg${k}bp pfet_01v8 $sz(invp_w) $sz(inv_l) 1 [list e$k g${k}n vdd vdd]]
}
# wide tracks: the notch path (x, y) and the supplies
array set track_w {x 1.5 y 2.0 vdd 1.5 vss 1.5}
# x's and y's strap widths (um): the trade between their wiring capacitance and rseries
if {[info exists env(TRAP_X_STRAP)]} { set track_w(x) $env(TRAP_X_STRAP) }
if {[info exists env(TRAP_Y_STRAP)]} { set track_w(y) $env(TRAP_Y_STRAP) }
# the wide tracks nearest the row first: vdd between x and y keeps them apart
set track_order {x vdd vss y}
array set spine_w {y 1.5 vdd 2.0 vss 2.0}

# ---- floorplan (um)
set py [expr {$sz(unit_w) + 1.6}]   ;# bank row pitch: capm.11 keeps unrelated metal3 1.34 um from a MIM
set line_p  1.0    ;# bottom-plate line pitch in a channel
set line_w  0.5
set bus_p   1.4    ;# k bus pitch under the array
set bus_w   0.8

# Common-centroid map of the 4 x 8 bank: digits are bits, D the spare unit (a dummy).
# Rows 2 and 3 are rows 1 and 0 turned about the centre, so every bit but bit 0 is centred.
set ccmap {
    {4 3 4 2 4 3 4 1}
    {4 2 4 0 3 4 3 4}
    {4 3 4 3 D 4 2 4}
    {1 4 3 4 2 4 3 4}
}

# ---- kit resistances, read from the Magic tech file's ngspice extraction style
proc kit_resistances {} {
    global rsheet rcut
    set f [open $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
    set in 0
    while {[gets $f line] >= 0} {
        if {[regexp {^\s*style\s+ngspice} $line]} { set in 1; continue }
        if {!$in} continue
        if {[regexp {^\s*style\s} $line]} break
        if {[regexp {^\s*resist\s+\(allm(\d)\)/metal\d\s+(\d+)} $line -> m v]} {
            if {![info exists rsheet(m$m)]} { set rsheet(m$m) [expr {$v / 1000.0}] }
        }
        if {[regexp {^\s*contact\s+(mcon|m2c|m3c|via3|via4|mimcc)\s+(\d+)} $line -> c v]} {
            if {![info exists rcut($c)]} { set rcut($c) [expr {$v / 1000.0}] }
        }
    }
    close $f
}
kit_resistances

# ---- drawing helpers: coordinates in um, snapped to the 5 nm grid
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
# via area types and the metal grown round them (enclosures beyond Magic's contact border)
array set vtype {1 via1 2 via2 3 via3 4 via4 0 mcon}
array set vlo   {1 metal1 2 metal2 3 metal3 4 metal4 0 locali}
array set vhi   {1 metal2 2 metal3 3 metal4 4 metal5 0 metal1}
array set venc  {1 {0.0 0.0} 2 {0.05 0.03} 3 {0.03 0.03} 4 {0.0 0.12} 0 {0.0 0.06}}
array set vmin  {1 0.26 2 0.28 3 0.32 4 1.18 0 0.17}
# cut border, size and spacing inside a via area (the tech file's cifoutput squares-grid)
array set vcut  {1 {0.055 0.15 0.17} 2 {0.04 0.2 0.2} 3 {0.06 0.2 0.2} 4 {0.19 0.8 0.8} 0 {0.0 0.17 0.19}}
array set vres  {1 m2c 2 m3c 3 via3 4 via4 0 mcon}
proc via {n x y {wx 0} {wy 0}} {
    global vtype vlo vhi venc vmin
    if {$wx < $vmin($n)} { set wx $vmin($n) }
    if {$wy < $vmin($n)} { set wy $vmin($n) }
    set hx [expr {$wx / 2.0}]; set hy [expr {$wy / 2.0}]
    lassign $venc($n) elo ehi
    # via1: the contact's border gives 0.055 round the cut; 0.03 more along y (via.5a, met2.5)
    set ey [expr {$n == 1 ? 0.03 : 0.0}]
    rect $vlo($n) [expr {$x-$hx-$elo}] [expr {$y-$hy-$elo-$ey}] [expr {$x+$hx+$elo}] [expr {$y+$hy+$elo+$ey}]
    rect $vhi($n) [expr {$x-$hx-$ehi}] [expr {$y-$hy-$ehi-$ey}] [expr {$x+$hx+$ehi}] [expr {$y+$hy+$ehi+$ey}]
    rect $vtype($n) [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
}
proc cuts {n wx wy} {
    global vcut vmin
    if {$wx < $vmin($n)} { set wx $vmin($n) }
    if {$wy < $vmin($n)} { set wy $vmin($n) }
    lassign $vcut($n) b s p
    set nx [expr {int(($wx - 2*$b + $p) / ($s + $p) + 1e-6)}]
    set ny [expr {int(($wy - 2*$b + $p) / ($s + $p) + 1e-6)}]
    return [expr {$nx * $ny}]
}
proc hwire {layer y x1 x2 w} { rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }
proc pin {name layer x y} {
    box [g [expr {$x-0.1}]]um [g [expr {$y-0.1}]]um [g [expr {$x+0.1}]]um [g [expr {$y+0.1}]]um
    label $name c $layer
    port make
}

# a k riser: metal2 from a device up to below the buses, metal4 across them to its own
proc riser {x y1 ybus} {
    global bus_bottom
    set yl [expr {$bus_bottom - 0.8}]
    vwire metal2 $x [expr {$y1 - 0.13}] [expr {$yl + 0.2}] 0.4
    via 2 $x $yl 0.5 0.5
    via 3 $x $yl 0.5 0.5
    vwire metal4 $x [expr {$yl - 0.2}] [expr {$ybus + 0.3}] 0.6
    via 3 $x $ybus 0.4 0.4
}
# an unused gate contact's metal1 grown to the minimum area (met1.6)
proc padfill {x y} { rect metal1 [expr {$x-0.2}] [expr {$y-0.115}] [expr {$x+0.2}] [expr {$y+0.115}] }

# ---- the notch path's wiring resistance, summed from the straps and vias drawn in it
set rseries 0.0
proc rs_strap {what layer len w {n 1}} {
    global rsheet rseries
    set r [expr {$rsheet($layer) * $len / $w / $n}]
    set rseries [expr {$rseries + $r}]
    puts [format "rseries %-28s %-3s %7.2f um / %5.2f um x %d  %7.4f ohm" $what $layer $len $w $n $r]
}
proc rs_via {what key ncuts} {
    global rcut rseries
    set r [expr {$rcut($key) / double($ncuts)}]
    set rseries [expr {$rseries + $r}]
    puts [format "rseries %-28s %-5s %5d cuts            %7.4f ohm" $what $key $ncuts $r]
}

# ---- devices: the kit's generators, placed by the centre of their guard ring
proc mim {name w cx cy {l ""} {ny 1}} {
    if {$l eq ""} { set l $w }
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    dict set p ny $ny
    # two in a column: the second 2.205 um below the first, the pair centred on cy
    set y0 [expr {$ny > 1 ? $cy + 0.6 : $cy - $l/2.0 - 0.2}]
    box [g [expr {$cx - $w/2.0 - 0.93}]]um [g $y0]um [g [expr {$cx - $w/2.0 - 0.93}]]um [g $y0]um
    if {!$::dry} { magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p }
}
# Unit geometry relative to its origin: top plate (met4 over the contact) centre and half size,
# bottom plate (metal3) half sizes.
proc mim_top {w}  { return [list -0.73 [expr {($w - 0.39) / 2.0}]] }
proc mim_bot {w}  { return [list [expr {$w/2.0 + 0.93}] [expr {$w/2.0 + 0.2}]] }

# MOS: returns the pin geometry. Below l = 0.26 the generator alternates multi-finger gate
# contacts top and bottom, so both rows are strapped.
proc mos {name type w l nf cx cy args} {
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    foreach {k v} $args { dict set p $k $v }
    # contacted pitch: l + 0.33 where gate contacts alternate (nf > 1 below l = 0.26), else l + 0.29
    set pch [expr {$nf > 1 && $l < 0.26 ? $l + 0.33 : $l + 0.29}]
    set ispm [string match p* $type]
    set rx [expr {$nf * $pch / 2.0 + 0.57}]
    set ry [expr {$w / 2.0 + ($ispm ? 0.83 : 0.785)}]
    set goff [expr {$w / 2.0 + ($ispm ? 0.32 : 0.275)}]
    box [g [expr {$cx-$rx}]]um [g [expr {$cy-$ry}]]um [g [expr {$cx-$rx}]]um [g [expr {$cy-$ry}]]um
    if {!$::dry} { magic::gencell sky130::sky130_fd_pr__$type $name {*}$p }
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {$cx + ($k - $nf/2.0) * $pch}] }
    set g0 [expr {$cx + (0.5 - $nf/2.0) * $pch}]
    set g1 [expr {$cx + ($nf - 0.5 - $nf/2.0) * $pch}]
    return [dict create cols $cols cx $cx cy $cy rx $rx ry $ry \
        gt [expr {$cy + $goff}] gb [expr {$cy - $goff}] g0 $g0 g1 $g1 hw [expr {$w/2.0}]]
}

# ---- device rows (the gyrator's references and the g drivers)
# Devices stand left to right on a row. Each pin is strapped and risen on metal2 (metal4 for a
# MIM) to a metal3 track of its net: above the row for drains, gates, a resistor's first end, a
# MIM's top plate and a pfet's well tie; below for sources, a resistor's second end, a MIM's
# bottom plate and substrate ties. A net met on both sides gets a link column at the end
# of its row. Tracks are shared by nets whose spans do not overlap.
set risers {}
set dry 0
proc want {side net x y {layer metal2}} { lappend ::risers [list $side $net $x $y $layer] }
set row_ytop -1e9
set row_ybot 1e9
proc extent {yt yb} {
    set ::row_ytop [expr {max($::row_ytop, $yt)}]
    set ::row_ybot [expr {min($::row_ybot, $yb)}]
}

# MOS pins {d g s b}; returns the x just right of its gate riser
proc row_mos {name type w l nf pins x0 yc} {
    lassign $pins nd ng ns nb
    set intc [expr {$nf > 1 && $l < 0.26}]
    set pch [expr {$intc ? $l + 0.33 : $l + 0.29}]
    set rx [expr {$nf * $pch / 2.0 + 0.57}]
    set cx [expr {$x0 + $rx}]
    set ispm [string match p* $type]
    set s [mos $name $type $w $l $nf $cx $yc [expr {$ispm ? "viagt" : "viagb"}] 100]
    set cols [dict get $s cols]
    set hw [dict get $s hw]
    # source strap on the lower part of the fingers, drain strap on the upper part
    set hs [expr {min(0.64, $hw - 0.08)}]
    set ys [expr {$yc - $hw + 0.03 + $hs / 2.0}]
    set yd [expr {$yc + $hw - 0.03 - 0.16}]
    if {$ys + $hs / 2.0 + 0.03 + 0.14 > $yd - 0.19} {
        set hs [expr {max(0.26, $yd - 0.19 - 0.17 - ($yc - $hw + 0.03))}]
        set ys [expr {$yc - $hw + 0.03 + $hs / 2.0}]
    }
    set srcs {}; set drns {}
    set k 0
    foreach xc $cols {
        if {$k % 2 == 0} {
            via 1 $xc $ys 0.26 $hs
            lappend srcs $xc
        } else {
            via 1 $xc $yd 0.26 0.32
            lappend drns $xc
        }
        incr k
    }
    if {[llength $srcs] > 1} { hwire metal2 $ys [lindex $srcs 0] [lindex $srcs end] [expr {$hs + 0.06}] }
    if {[llength $drns] > 1} { hwire metal2 $yd [lindex $drns 0] [lindex $drns end] 0.38 }
    want B $ns [lindex $srcs [expr {[llength $srcs] / 2}]] $ys
    want T $nd [lindex $drns [expr {[llength $drns] / 2}]] $yd
    # gates: straps over the top and bottom contacts, joined right of the ring
    set xg [expr {$cx + $rx + 0.6}]
    hwire metal1 [dict get $s gt] [expr {[dict get $s g0] - 0.2}] [expr {$xg + 0.13}] 0.23
    hwire metal1 [dict get $s gb] [expr {[dict get $s g0] - 0.2}] [expr {$xg + 0.13}] 0.23
    vwire metal1 $xg [expr {[dict get $s gb] - 0.115}] [expr {[dict get $s gt] + 0.115}] 0.26
    via 1 $xg [dict get $s gt] 0.26 0.26
    want T $ng $xg [dict get $s gt]
    # well or substrate tie at the ring's corner
    set ry [dict get $s ry]
    set yt [expr {$ispm ? $yc + $ry : $yc - $ry}]
    rect metal1 [expr {$cx - $rx - 0.3}] [expr {$yt - 0.115}] [expr {$cx - $rx + 0.2}] [expr {$yt + 0.115}]
    via 1 [expr {$cx - $rx - 0.2}] $yt 0.26 0.26
    want [expr {$ispm ? "T" : "B"}] $nb [expr {$cx - $rx - 0.2}] $yt
    extent [expr {$yc + $ry + 0.4}] [expr {$yc - $ry - 0.4}]
    return [expr {$xg + 0.9}]
}

# res_high_po pins {r0 r1 sub}: r0 at the top end, r1 at the bottom
proc row_res {name w l pins x0 yc} {
    lassign $pins n0 n1 nsub
    set wn [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $w]
    set p [sky130::sky130_fd_pr__res_high_po_${wn}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p viagb 100
    set rx [expr {$w / 2.0 + 0.565}]
    set ry [expr {$l / 2.0 + 2.645}]
    set cx [expr {$x0 + $rx}]
    box [g [expr {$cx-$rx}]]um [g [expr {$yc-$ry}]]um [g [expr {$cx-$rx}]]um [g [expr {$yc-$ry}]]um
    if {!$::dry} { magic::gencell sky130::sky130_fd_pr__res_high_po_$wn $name {*}$p }
    set ye [expr {$l / 2.0 + 0.9975}]
    via 1 $cx [expr {$yc + $ye}] 0.26 0.6
    via 1 $cx [expr {$yc - $ye}] 0.26 0.6
    want T $n0 $cx [expr {$yc + $ye}]
    want B $n1 $cx [expr {$yc - $ye}]
    rect metal1 [expr {$cx - $rx - 0.3}] [expr {$yc - $ry - 0.115}] [expr {$cx - $rx + 0.2}] [expr {$yc - $ry + 0.115}]
    via 1 [expr {$cx - $rx - 0.2}] [expr {$yc - $ry}] 0.26 0.26
    want B $nsub [expr {$cx - $rx - 0.2}] [expr {$yc - $ry}]
    extent [expr {$yc + $ry + 0.4}] [expr {$yc - $ry - 0.4}]
    return [expr {$cx + $rx + 0.9}]
}

# cap_mim_m3_1 pins {c0 c1}: top plate up, bottom plate down, both on metal4
proc row_mim {name w pins x0 yc} {
    lassign $pins n0 n1
    set cx [expr {$x0 + $w / 2.0 + 0.93}]
    mim $name $w $cx $yc
    lassign [mim_top $w] tox toh
    want T $n0 [expr {$cx + $tox}] $yc metal4
    want B $n1 [expr {$cx + $w / 2.0 + 0.67}] $yc metal4
    extent [expr {$yc + $w / 2.0 + 0.2 + 1.34}] [expr {$yc - $w / 2.0 - 0.2 - 1.34}]
    return [expr {$cx + $w / 2.0 + 0.93 + 1.5}]
}

# Matched pairs ({A B} in ::pairs): each device is split in two halves placed A B B A where A
# stood, so the pair shares one centroid; LVS merges the halves again.
proc interdigitate {devs} {
    foreach pr $::pairs {
        lassign $pr a b
        set ia [lsearch -index 0 $devs $a]
        set ib [lsearch -index 0 $devs $b]
        if {$ia < 0 || $ib < 0} continue
        set da [lindex $devs $ia]
        set db [lindex $devs $ib]
        set halves {}
        foreach {d suffix} [list $da _0 $db _0 $db _1 $da _1] {
            lassign $d name type w l nf pins
            lappend halves [list $name$suffix $type $w $l [expr {$nf / 2}] $pins]
        }
        set devs [lreplace $devs $ib $ib]
        set ia [lsearch -index 0 $devs $a]
        set devs [lreplace $devs $ia $ia {*}$halves]
    }
    return $devs
}

# One row: devs is a list of {name type w l nf pins}; nets are renamed by the map (a dict, or
# the prefix for nets it does not hold). Returns the x after the row's last link column.
proc row_draw {devs map prefix x0 yc} {
    set devs [interdigitate $devs]
    set x $x0
    set mark [llength $::risers]
    foreach d $devs {
        lassign $d name type w l nf pins
        set pins2 {}
        foreach n $pins {
            if {[dict exists $map $n]} { lappend pins2 [dict get $map $n] } else { lappend pins2 $prefix$n }
        }
        switch -glob $type {
            *fet*         { set x [row_mos $prefix$name $type $w $l $nf $pins2 $x $yc] }
            res_high_po   { set x [row_res $prefix$name $w $l $pins2 $x $yc] }
            cap_mim_m3_1  { set x [row_mim $prefix$name $w $pins2 $x $yc] }
        }
    }
    # link columns: nets of this row met above and below
    set t {}; set b {}
    foreach r [lrange $::risers $mark end] {
        lassign $r side net
        if {$side eq "T"} { lappend t $net } else { lappend b $net }
    }
    foreach net [lsort -unique $t] {
        if {$net in $b} {
            want T $net $x $yc
            want B $net $x $yc
            vwire metal2 $x [expr {$yc - 0.2}] [expr {$yc + 0.2}] 0.3
            set x [expr {$x + 0.7}]
        }
    }
    return [expr {$x + 0.6}]
}

# track widths: ::tw (the gyrator cell's) before ::track_w; nets in ::notrack get their risers only
set tw {}
set notrack {}
set incl {}
set tsp 0.5
set tacc0 0.8
proc twidth {net} {
    if {[dict exists $::tw $net]} { return [dict get $::tw $net] }
    if {[info exists ::track_w($net)]} { return $::track_w($net) }
    if {[dict exists $::tw default]} { return [dict get $::tw default] }
    return 0.5
}
# Tracks for the risers since index mark: returns a dict net -> {side y x1 x2} for each side
# force: net -> {x1 x2}, a track's exact ends ("" keeps the risers' own end)
proc row_tracks {mark ytop ybot {force {}}} {
    set span [dict create]
    foreach r [lrange $::risers $mark end] {
        lassign $r side net x
        set k [list $side $net]
        if {[dict exists $span $k]} {
            lassign [dict get $span $k] a b
            dict set span $k [list [expr {min($a, $x - 0.5)}] [expr {max($b, $x + 0.5)}]]
        } else {
            dict set span $k [list [expr {$x - 0.5}] [expr {$x + 0.5}]]
        }
    }
    dict for {k v} $span {
        set net [lindex $k 1]
        if {[dict exists $force $net]} {
            lassign [dict get $force $net] f1 f2
            if {$f1 ne ""} { lset v 0 $f1 }
            if {$f2 ne ""} { lset v 1 $f2 }
            dict set span $k $v
        }
    }
    # spans stretched to a jumper's column (::incl: net -> x)
    dict for {k v} $span {
        set net [lindex $k 1]
        if {[dict exists $::incl $net]} {
            set xj [dict get $::incl $net]
            dict set span $k [list [expr {min([lindex $v 0], $xj - 0.5)}] [expr {max([lindex $v 1], $xj + 0.5)}]]
        }
    }
    # greedy interval colouring from the left, the wide nets first on tracks of their own
    set order {}
    dict for {k v} $span {
        set wide [lsearch $::track_order [lindex $k 1]]
        if {$wide < 0} { set wide 99 }
        lappend order [list $wide [lindex $v 0] $k]
    }
    set keys2 {}
    foreach o [lsort -integer -index 0 [lsort -real -index 1 $order]] { lappend keys2 [lindex $o 2] }
    set ends(T) {}; set ends(B) {}
    set tw(T) {}; set tw(B) {}
    set idx [dict create]
    foreach k $keys2 {
        lassign $k side net
        lassign [dict get $span $k] x1 x2
        set w [twidth $net]
        set i 0
        while {$i < [llength $ends($side)] && ([lindex $ends($side) $i] > $x1 - 0.5 || [lindex $tw($side) $i] != $w)} { incr i }
        if {$i == [llength $ends($side)]} {
            lappend ends($side) $x2
            lappend tw($side) $w
        } else {
            lset ends($side) $i $x2
        }
        dict set idx $k [list $i $x1 $x2 $w]
    }
    # track centres: tracks 0.5 um apart, outward from the row
    foreach side {T B} {
        set acc $::tacc0
        set yt($side) {}
        foreach w $tw($side) {
            lappend yt($side) [expr {$acc + $w / 2.0}]
            set acc [expr {$acc + $w + $::tsp}]
        }
        set reach($side) $acc
    }
    set out [dict create]
    dict for {k v} $idx {
        lassign $k side net
        lassign $v i x1 x2 w
        set off [lindex $yt($side) $i]
        set y [expr {$side eq "T" ? $ytop + $off : $ybot - $off}]
        if {$net ni $::notrack} { hwire metal3 $y $x1 $x2 $w }
        dict set out $k [list $y $x1 $x2 $w]
    }
    # risers
    foreach r [lrange $::risers $mark end] {
        lassign $r side net x yp layer
        set y [lindex [dict get $out [list $side $net]] 0]
        if {$layer eq "metal2"} {
            if {$side eq "T"} { vwire metal2 $x [expr {$yp - 0.15}] [expr {$y + 0.25}] 0.3 } else { vwire metal2 $x [expr {$y - 0.25}] [expr {$yp + 0.15}] 0.3 }
            if {$net ni $::notrack} { via 2 $x $y 0.3 [expr {[twidth $net] < 0.5 ? 0.3 : 0.4}] }
        } else {
            if {$side eq "T"} { vwire metal4 $x $yp [expr {$y + 0.3}] 0.6 } else { vwire metal4 $x [expr {$y - 0.3}] $yp 0.6 }
            via 3 $x $y 0.4 0.4
        }
    }
    dict set out reach [list $reach(T) $reach(B)]
    return $out
}

# ---- the gyrator cell's rows: kit devices without guard rings, one well and tap per group; each
# pin rises on metal2 to the side pside gives it (T above the row, B below)

# the generator's source and drain metal1 on a comb's columns, % of the finger
set comb_cov [expr {[info exists env(TRAP_COMB_COV)] ? $env(TRAP_COMB_COV) : 15}]
# MOS without a guard ring: pins {d g s b}, the bulk left to the row's well and taps. Where
# source and drain leave on one side, the drain's via sits on the level nearer its side, the
# source's on the other, each strapped there and risen from its first column; otherwise a comb
# (below). Returns the x after the device.
proc srow_mos {name type w l nf pins x0 yc} {
    lassign $pins nd ng ns nb
    # the finger's edges on the 5 nm grid, as the generator draws them (a 1.675 um finger's
    # centre is not)
    set yc [expr {[g [expr {$yc - $w / 2.0}]] + $w / 2.0}]
    set ispm [string match p* $type]
    set intc [expr {$nf > 1 && $l < 0.26}]
    set pch [expr {$intc ? $l + 0.33 : $l + 0.29}]
    set rx [expr {$nf * $pch / 2.0 + ($ispm ? 0.325 : 0.27)}]
    set ry [expr {$w / 2.0 + ($ispm ? 0.505 : 0.46)}]
    set cx [expr {$x0 + $rx}]
    # the generator's cell box: the diffusion (nfet) or the well (pfet)
    set bx [expr {$nf * $pch / 2.0 + ($ispm ? 0.325 : 0.145)}]
    set by [expr {$w / 2.0 + ($ispm ? 0.5 : 0.44)}]
    box [g [expr {$cx-$bx}]]um [g [expr {$yc-$by}]]um [g [expr {$cx-$bx}]]um [g [expr {$yc-$by}]]um
    set sd [pside $nd]; set ss [pside $ns]; set sg [pside $ng]
    set direct [expr {$nf == 1 && $sg ne $sd && $sg ne $ss}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {$cx + ($k - $nf/2.0) * $pch}] }
    set hw [expr {$w / 2.0}]
    set goff [expr {$hw + ($ispm ? 0.32 : 0.275)}]
    set gt [expr {$yc + $goff}]; set gb [expr {$yc - $goff}]
    set g0 [expr {$cx + (0.5 - $nf/2.0) * $pch}]
    set g1 [expr {$cx + ($nf - 0.5 - $nf/2.0) * $pch}]
    set hs [expr {min(0.64, $hw - 0.08)}]
    set ylo [expr {$yc - $hw + 0.03 + $hs / 2.0}]
    set yhi [expr {$yc + $hw - 0.03 - 0.16}]
    if {$sd eq "T"} { set yd $yhi; set ys $ylo; set hd 0.32; set hsv $hs } else { set yd $ylo; set ys $yhi; set hd $hs; set hsv 0.32 }
    if {$nf == 1} {
        # one column each: both on the level away from a direct gate via, else on the drain's
        set lvl [expr {$direct ? ($sg eq "T" ? "lo" : "hi") : ($sd eq "T" ? "hi" : "lo")}]
        if {$lvl eq "hi"} { set yd $yhi; set ys $yhi; set hd 0.32; set hsv 0.32 } else { set yd $ylo; set ys $ylo; set hd $hs; set hsv $hs }
    }
    # a comb (below) takes every column at mid-finger, where the generator's first metal then
    # covers its via only: less metal1 beside the neighbouring columns
    set comb [expr {$nf > 1 && $ss ne $sd}]
    if {$comb} { set yd $yc; set ys $yc; set hd 0.32; set hsv 0.32 }
    if {!$::dry} {
        set p [sky130::sky130_fd_pr__${type}_defaults]
        foreach {k v} [list w $w l $l nf $nf guard 0] { dict set p $k $v }
        if {$comb} { dict set p viasrc [expr {$::comb_cov}]; dict set p viadrn [expr {$::comb_cov}] }
        magic::gencell sky130::sky130_fd_pr__$type $name {*}$p
    }
    set srcs {}; set drns {}
    set k 0
    foreach xc $cols {
        if {$k % 2 == 0} { via 1 $xc $ys 0.26 $hsv; lappend srcs $xc } else { via 1 $xc $yd 0.26 $hd; lappend drns $xc }
        incr k
    }
    set sp [expr {$ss eq $sd ? 0.15 : 0.0}]
    if {$comb} {
        # a comb: source and drain leave on opposite sides, each column on metal2 to a bar
        # beyond the gate strap on its side, or straight to x's or y's strap
        foreach net [list $ns $nd] side [list $ss $sd] cl [list $srcs $drns] yv [list $ys $yd] {
            if {$net in {x y}} {
                foreach xc $cl { want $side $net $xc $yv }
                continue
            }
            set yb [expr {$side eq "T" ? $gt + 0.5 : $gb - 0.5}]
            foreach xc $cl { vwire metal2 $xc [expr {min($yv, $yb)}] [expr {max($yv, $yb)}] 0.26 }
            hwire metal2 $yb [expr {[lindex $cl 0] - 0.13}] [expr {[lindex $cl end] + 0.13}] 0.3
            want $side $net [lindex $cl 0] $yb
        }
        set ry [expr {$ry + 0.3}]
    } else {
        if {[llength $srcs] > 1} { hwire metal2 $ys [lindex $srcs 0] [lindex $srcs end] [expr {$hsv + 0.06}] }
        if {[llength $drns] > 1} { hwire metal2 $yd [lindex $drns 0] [lindex $drns end] [expr {$hd + 0.06}] }
        # risers on one side spread apart: their via2 pads need 0.74 um
        want $ss $ns [expr {[lindex $srcs 0] - $sp}] $ys
        want $sd $nd [expr {[lindex $drns 0] + $sp}] $yd
    }
    set xn [expr {$cx + $rx + 0.3}]
    if {$direct} {
        # the gate's own contact, on the side its pin goes; the other one's metal1 grown
        set yg [expr {$sg eq "T" ? $gt + 0.05 : $gb - 0.05}]
        padfill $g0 [expr {$sg eq "T" ? $gb : $gt}]
        if {[info exists ::gate_at($ng)]} {
            # the same gate on the device just before (xa's halves): joined on metal1, one riser
            lassign $::gate_at($ng) xp yp
            hwire metal1 $yg [expr {$xp - 0.13}] [expr {$g0 + 0.13}] 0.26
            unset ::gate_at($ng)
        } else {
            via 1 $g0 $yg 0.26 0.26
            want $sg $ng $g0 $yg
            if {$ng in {x y}} { set ::gate_at($ng) [list $g0 $yg] }
        }
    } else {
        # gates strapped over both contact rows, joined right of the device
        set xg [expr {$cx + $nf * $pch / 2.0 + 0.45 + 2 * $sp}]
        hwire metal1 $gt [expr {$g0 - 0.2}] [expr {$xg + 0.13}] 0.23
        hwire metal1 $gb [expr {$g0 - 0.2}] [expr {$xg + 0.13}] 0.23
        vwire metal1 $xg [expr {$gb - 0.115}] [expr {$gt + 0.115}] 0.26
        set yg [expr {$sg eq "T" ? $gt : $gb}]
        via 1 $xg $yg 0.26 0.26
        want $sg $ng $xg $yg
        set xn [expr {max($xn, $xg + 0.45)}]
    }
    extent [expr {$yc + $ry + 0.2}] [expr {$yc - $ry - 0.2}]
    return $xn
}

# res_high_po without a guard ring, nx bodies side by side (0.48 um apart) in parallel: pins
# {r0 r1 sub}, ends strapped on metal2 and swapped so that r0 is the end nearer its side; an
# end that must cross the bodies jogs to a riser right of them.
proc srow_res {name w l nx pins x0 yc} {
    lassign $pins n0 n1 nsub
    set wn [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $w]
    set rx [expr {$w / 2.0 + 0.29}]
    set ry [expr {$l / 2.0 + 2.285}]
    set cx [expr {$x0 + 0.3 + $rx}]
    set pr [expr {$w + 0.48}]
    set cl [expr {$cx + ($nx - 1) * $pr}]
    # the generator's cell box: the bodies and their ends
    set bx [expr {$w / 2.0}]
    set by [expr {$l / 2.0 + 2.08}]
    box [g [expr {$cx-$bx}]]um [g [expr {$yc-$by}]]um [g [expr {$cx-$bx}]]um [g [expr {$yc-$by}]]um
    if {!$::dry} {
        set p [sky130::sky130_fd_pr__res_high_po_${wn}_defaults]
        foreach {k v} [list w $w l $l nx $nx guard 0] { dict set p $k $v }
        magic::gencell sky130::sky130_fd_pr__res_high_po_$wn $name {*}$p
    }
    set ye [expr {$l / 2.0 + 0.9975}]
    set s0 [pside $n0]; set s1 [pside $n1]
    # the top end takes a T pin if there is one
    if {$s0 ne "T" && $s1 eq "T"} { lassign [list $n1 $n0 $s1 $s0] n0 n1 s0 s1 }
    for {set i 0} {$i < $nx} {incr i} {
        set xb [expr {$cx + $i * $pr}]
        via 1 $xb [expr {$yc + $ye}] 0.26 0.6
        via 1 $xb [expr {$yc - $ye}] 0.26 0.6
    }
    if {$nx > 1} {
        hwire metal2 [expr {$yc + $ye}] [expr {$cx - 0.13}] [expr {$cl + 0.13}] 0.66
        hwire metal2 [expr {$yc - $ye}] [expr {$cx - 0.13}] [expr {$cl + 0.13}] 0.66
    }
    set xn [expr {$cl + $rx + 0.3}]
    if {$s0 eq "T"} {
        want T $n0 $cx [expr {$yc + $ye}]
    } else {
        set xj [expr {$cl + $w / 2.0 + 0.255}]
        hwire metal2 [expr {$yc + $ye}] [expr {$cl - 0.13}] [expr {$xj + 0.15}] 0.3
        want B $n0 $xj [expr {$yc + $ye}]
        set xn [expr {max($xn, $xj + 0.45)}]
    }
    if {$s1 eq "B"} {
        want B $n1 $cx [expr {$yc - $ye}]
    } else {
        set xj [expr {$cl + $w / 2.0 + 0.255}]
        hwire metal2 [expr {$yc - $ye}] [expr {$cl - 0.13}] [expr {$xj + 0.15}] 0.3
        want T $n1 $xj [expr {$yc - $ye}]
        set xn [expr {max($xn, $xj + 0.45)}]
    }
    extent [expr {$yc + $ry + 0.2}] [expr {$yc - $ry - 0.2}]
    return $xn
}

# substrate (p) or well (n) tap: one contact, risen to its net
proc srow_tap {kind net x0 yc} {
    set cx [expr {$x0 + 0.35}]
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $d [expr {$cx - 0.2}] [expr {$yc - 0.35}] [expr {$cx + 0.2}] [expr {$yc + 0.35}]
    rect $c [expr {$cx - 0.085}] [expr {$yc - 0.085}] [expr {$cx + 0.085}] [expr {$yc + 0.085}]
    rect locali [expr {$cx - 0.085}] [expr {$yc - 0.165}] [expr {$cx + 0.085}] [expr {$yc + 0.165}]
    via 0 $cx $yc
    via 1 $cx $yc 0.26 0.26
    want [pside $net] $net $cx $yc
    extent [expr {$yc + 0.6}] [expr {$yc - 0.6}]
    return [expr {$cx + 0.55}]
}

# MIM over devices drawn before it: placed at x0 (its bottom plate's left edge), both pins to
# the channel on metal4; returns nothing (it does not take row length)
# ny MIMs in a column (the generator's array, its plates joined on metal4), for a capacitance
# the generator cannot draw as one (30 um a side at most)
proc srow_mim {name w l ny pins x0 yc} {
    lassign $pins n0 n1
    set cx [expr {$x0 + $w / 2.0 + 0.93}]
    mim $name $w $cx $yc $l $ny
    lassign [mim_top $w] tox toh
    want [pside $n0] $n0 [expr {$cx + $tox}] $yc metal4
    want [pside $n1] $n1 [expr {$cx + $w / 2.0 + 0.67}] $yc metal4
    set hh [expr {$ny > 1 ? $l + 1.605 : $l / 2.0 + 0.2}]
    extent [expr {$yc + $hh + 1.34}] [expr {$yc - $hh - 1.34}]
    return [list [expr {$cx - $w / 2.0 - 0.93}] [expr {$cx + $w / 2.0 + 0.93}]]
}

# an item's half height with its margin
proc item_h {it devs} {
    switch -glob -- $it {
        ntap - ptap { return 0.6 }
        nwell_on - nwell_off - mim:* - grp:* - gap { return 0.0 }
    }
    lassign [lindex $devs [lsearch -index 0 $devs $it]] name type w l nf pins
    if {$type eq "res_high_po"} { return [expr {$l / 2.0 + 2.285 + 0.2}] }
    return [expr {$w / 2.0 + ([string match p* $type] ? 0.505 : 0.46) + 0.2 + ($nf > 1 ? 0.3 : 0.0)}]
}
# One row of the gyrator: items are device names of the table, ntap and ptap, nwell_on and
# nwell_off round a pfets' group, mim:NAME where that MIM's plate starts (it covers the devices
# after it), grp:N where group N starts (at ::gx's x for it, or further right), gap. A MOS
# that would stand more than 14 um from the last tap of its kind gets a tap first. Records
# each group's width in ::gw and its MIM's span (from the group's start) in ::mim_rel; returns
# the x after the row.
proc srow_draw {items devs x0 yc {align C}} {
    array unset ::gate_at
    set x $x0
    set yrow $yc
    set xtap(p) $x0; set xtap(n) $x0
    set prev ""
    set grp ""
    set mims {}
    set mim_end -1e9
    foreach it [concat $items grp:end] {
        if {[string match grp:* $it]} {
            if {$grp ne ""} {
                dict set ::gw $grp [expr {max([dict get $::gw $grp], $x - $gs)}]
                if {[info exists ::env(TRAP_DEBUG)]} { puts [format "debug row %d group %s: %.1f um" $::row_i $grp [expr {$x - $gs}]] }
            }
            set grp [string range $it 4 end]
            if {$grp eq "end"} break
            if {![dict exists $::gw $grp]} { dict set ::gw $grp 0.0 }
            set x [expr {max($x, [dict get $::gx $grp])}]
            set gs $x
            continue
        }
        set d [lindex $devs [lsearch -index 0 $devs $it]]
        if {$d ne "" && $x < $mim_end} {
            # a device does not straddle the MIM's edge: under it whole, or clear of it
            lassign $d - type w l nf
            set est [expr {$type eq "res_high_po" ? 2.0 + $nf * ($w + 0.48) : 1.5 + $nf * [pitch $type $l $nf]}]
            if {$x + $est > $mim_end - 0.3} { set x [expr {$mim_end + 0.3}] }
        }
        if {[string match *fet* [lindex $d 1]]} {
            # a tap of the device's kind first where the last is too far
            set kind [expr {[string match p* [lindex $d 1]] ? "n" : "p"}]
            set len [expr {[lindex $d 4] * [pitch [lindex $d 1] [lindex $d 3] [lindex $d 4]] + 1.2}]
            # (not between two halves whose gates join on metal1)
            if {$x + $len - $xtap($kind) > 14.0 && $prev ni {ptap ntap} && ![info exists ::gate_at([lindex $d 5 1])]} {
                set h [item_h ${kind}tap $devs]
                set yt [expr {$align eq "T" ? $yrow + 1.0 - $h : ($align eq "B" ? $yrow - 1.0 + $h : $yrow)}]
                set xtap($kind) $x
                set x [srow_tap $kind [expr {$kind eq "p" ? "vss" : "vdd"}] $x $yt]
            }
        }
        # an item of half height h stands on the row's edge line (1 um from the centre line)
        set h [item_h $it $devs]
        set yc [expr {$align eq "T" ? $yrow + 1.0 - $h : ($align eq "B" ? $yrow - 1.0 + $h : $yrow)}]
        switch -glob -- $it {
            gap   { set x [expr {$x + 0.4}] }
            ptap  { set xtap(p) $x; set x [srow_tap p vss $x $yc] }
            ntap  { set xtap(n) $x; set x [srow_tap n vdd $x $yc] }
            nwell_on {
                set nw_x1 $x
                set saved [list $::row_ytop $::row_ybot]
                set ::row_ytop -1e9; set ::row_ybot 1e9
            }
            nwell_off {
                rect nwell [expr {$nw_x1 - 0.1}] $::row_ybot [expr {$x - 0.1}] $::row_ytop
                lassign [list $::row_ytop $::row_ybot] gt gb
                lassign $saved ::row_ytop ::row_ybot
                extent $gt $gb
                set x [expr {$x + 0.6}]
            }
            mim:* {
                set d [lindex $devs [lsearch -index 0 $devs [string range $it 4 end]]]
                lappend mims [list $d $x $grp $gs]
                set mim_end [expr {$x + [lindex $d 2] + 1.86}]
            }
            default {
                if {$d eq ""} { error "srow_draw: no device $it" }
                lassign $d name type w l nf pins
                switch -glob $type {
                    *fet*       { set x [srow_mos $name $type $w $l $nf $pins $x $yc] }
                    res_high_po { set x [expr {[srow_res $name $w $l $nf $pins $x $yc] + 0.6}] }
                }
            }
        }
        set prev $it
    }
    foreach m $mims {
        lassign $m d xm grp gs
        lassign $d name type w l nf pins
        lassign [srow_mim $name $w $l $nf $pins $xm $yrow] mx1 mx2
        dict set ::mim_rel $grp [list [expr {$mx1 - $gs}] [expr {$mx2 - $gs}]]
    }
    return $x
}

# ---- cell
load trap -force
box 0 0 0 0

# ==== bank: 4 x 8 units in a ring of dummies (6 x 10 slots)
set W $sz(unit_w)
lassign [mim_bot $W] bhx bhy
lassign [mim_top $W] tox toh
set ncol 10
set nrow 6
proc slot {r c} {
    global ccmap nrow ncol
    if {$r == 0 || $c == 0 || $r == $nrow-1 || $c == $ncol-1} { return D }
    return [lindex $ccmap [expr {$r - 1}] [expr {$c - 1}]]
}
proc netof {s} { return [expr {$s eq "D" ? "vss" : "k$s"}] }
# the ring's top and bottom rows: their dummies' bottom plates joined by a metal3 strip along
# the row to the end columns, so that no vss line runs up a channel beside the k lines
proc ringrow {r c} { return [expr {($r == 0 || $r == $::nrow - 1) && $c > 0 && $c < $::ncol - 1}] }
# channel lines: the nets of the units in the column on its left, low bit nearest the column
for {set c 0} {$c < $ncol} {incr c} {
    set nets {}
    for {set r 0} {$r < $nrow} {incr r} { if {![ringrow $r $c]} { lappend nets [netof [slot $r $c]] } }
    set chan($c) [lsort -unique $nets]
}
set x 0.0
for {set c 0} {$c < $ncol} {incr c} {
    set colx($c) $x
    set n [llength $chan($c)]
    set j 0
    foreach net $chan($c) {
        set lx($c,$net) [expr {$x + $bhx + 0.4 + $j * $line_p + $line_w / 2.0}]
        incr j
    }
    set x [expr {$x + 2*$bhx + 0.4 + $n * $line_p + 1.34 + 0.2}]
}
set bank_x1 [expr {-$bhx}]
set bank_x2 [expr {$colx([expr {$ncol-1}]) + $bhx + 0.4 + [llength $chan([expr {$ncol-1}])] * $line_p}]
set nunits 0
for {set r 0} {$r < $nrow} {incr r} {
    set cy [expr {$r * $py}]
    for {set c 0} {$c < $ncol} {incr c} {
        set cx $colx($c)
        set s [slot $r $c]
        set net [netof $s]
        if {$s eq "D"} {
            mim dummy_${r}_$c $W $cx $cy
            # short the dummy's plates: its top contact to its bottom plate's via3 stub
            hwire metal4 $cy [expr {$cx + $tox}] [expr {$cx + $bhx - 0.1}] 0.6
        } else {
            if {![info exists nu($s)]} { set nu($s) 0 }
            mim xu${s}_$nu($s) $W $cx $cy
            incr nu($s)
            incr nunits
            # via4 may not sit on the MIM's contact: it goes in the row gap, above the unit on
            # rows 1 and 3, below it on rows 2 and 4, one via4 for the two units of a gap
            set dir [expr {$r % 2 ? 1 : -1}]
            set yv [expr {$cy + $dir * $py / 2.0}]
            vwire metal4 [expr {$cx + $tox}] [expr {min($cy, $yv - 0.6)}] [expr {max($cy, $yv + 0.6)}] 1.0
            if {![info exists v4at($c,$yv)]} {
                via 4 [expr {$cx + $tox}] $yv
                set v4at($c,$yv) 1
            }
        }
        # bottom plate: a metal3 tab into the channel on the right, via2 onto its line
        if {[ringrow $r $c]} continue
        set x2 [expr {$lx($c,$net) + 0.3}]
        hwire metal3 $cy [expr {$cx + $bhx - 0.2}] $x2 0.6
        via 2 $lx($c,$net) $cy 0.4 0.4
        if {![info exists ltop($c,$net)] || $ltop($c,$net) < $cy} { set ltop($c,$net) $cy }
    }
}
foreach r [list 0 [expr {$nrow - 1}]] { hwire metal3 [expr {$r * $py}] $colx(0) $colx([expr {$ncol - 1}]) 0.6 }
set toprow [expr {($nrow - 2) * $py}]
# y: one metal5 plate over the 32 active slots, a via4 on every unit's top plate
set y_x1 [expr {$colx(1) + $tox - $toh - 0.3}]
set y_x2 [expr {$colx([expr {$ncol-2}]) + $tox + $toh + 0.3}]
set y_y1 [expr {$py * 1.5 - 1.2}]
set y_y2 [expr {$py * 3.5 + 1.2}]
# y: a metal5 line along each of the two row gaps with via4s (not a plate: metal5 over the
# units' bottom plates is wiring from y to k, and each line's edges are), joined at the right
# end, where the strap to the gyrator leaves from the middle
set yl_w 2.4
set nyl [array size v4at]
foreach r {1.5 3.5} { hwire metal5 [expr {$r * $py}] $y_x1 $y_x2 $yl_w }
vwire metal5 [expr {$y_x2 - $yl_w / 2.0}] $y_y1 $y_y2 $yl_w

# ==== k buses (metal3) under the array: k4 .. k0, then vss (dummies), away from k4
set bus_y0 [expr {-$W/2.0 - 1.34 - 0.2 - $bus_w/2.0}]
set busnets {k4 k3 k2 k1 k0 vss}
set i 0
foreach net $busnets {
    set by($net) [expr {$bus_y0 - $i * $bus_p}]
    incr i
}
set bus_x1 [expr {$bank_x1 + 1.0}]
foreach net $busnets {
    set xs {}
    foreach c [array names colx] {
        if {[info exists lx($c,$net)]} { lappend xs $lx($c,$net) }
    }
    set xmin [tcl::mathfunc::min {*}$xs]
    set xmax [tcl::mathfunc::max {*}$xs]
    # a bus spans its lines and its risers only (drawn after the switch row): less wiring on k
    set bx1($net) [expr {$net eq "vss" ? $bank_x1 - 3.0 : $xmin - 0.5}]
    set bx2($net) [expr {$xmax + 0.5}]
}
# channel lines down to their bus
foreach key [array names lx] {
    lassign [split $key ,] c net
    vwire metal2 $lx($c,$net) [expr {$by($net) - 0.3}] [expr {$ltop($c,$net) + 0.3}] $line_w
    via 2 $lx($c,$net) $by($net) 0.4 0.4
}
set bus_bottom [expr {$by(vss) - $bus_w/2.0}]

# ==== pull-up row, then switch row, then drivers; one slot per bit, left to right
set slot_x [expr {$bank_x1 + 2.0}]
set y_pu  [expr {$bus_bottom - 3.2}]
set y_sw  [expr {$y_pu - 5.0}]
set y_dn  [expr {$y_sw - 5.2}]
set y_dp  [expr {$y_dn - 5.0}]
set vdd1_y1 [expr {$y_pu - 0.5}]
set vdd1_y2 [expr {$y_pu + 1.5}]
set vss1_y1 [expr {$y_sw - 5.6}]
set vss1_y2 [expr {$y_sw - 0.05}]
set sw_nsrc 0
set sw_nsrc2 0
# slots left to right: bit 0's switch under its unit's channel line (column 4), so that k0, the
# one unit's node, has no bus to speak of; the other risers fall inside their buses' lines
set slot_order {4 3 0 2 1}
foreach b $slot_order {
    set nf [expr {2 << $b}]
    set swrx [expr {$nf * ($sz(sw_l) + 0.33) / 2.0 + 0.57}]
    # a small switch stands further in, so that its drivers (left of its gate join) stay in
    # its slot
    set off [expr {max(0.0, 5.06 - 2 * $swrx)}]
    set slot_w [expr {max(2*$swrx + 3.2, 9.0) + $off}]
    # switch: source at vss, drain on k_b
    set cxs [expr {$slot_x + $off + $swrx}]
    set s [mos xsw$b nfet_01v8 $sz(sw_wf) $sz(sw_l) $nf $cxs $y_sw viagb 100]
    set cols [dict get $s cols]
    set hw [dict get $s hw]
    # source strap (metal2) on the lower 0.64 um of the fingers, two via1 cuts a column and a
    # via2 row along it; drain strap above
    set ys [expr {$y_sw - 0.27}]
    set yd [expr {$y_sw + 0.44}]
    hwire metal2 $ys [expr {[lindex $cols 0] - 0.16}] [expr {[lindex $cols end] + 0.16}] 0.74
    hwire metal2 $yd [expr {[lindex $cols 1] - 0.16}] [expr {$slot_x + $slot_w - 1.4}] 0.38
    set vl [expr {[lindex $cols end] - [lindex $cols 0] + 0.28}]
    via 2 [expr {([lindex $cols 0] + [lindex $cols end]) / 2.0}] $ys $vl 0.28
    incr sw_nsrc2 [cuts 2 $vl 0.28]
    set k 0
    foreach xc $cols {
        if {$k % 2 == 0} {
            via 1 $xc $ys 0.26 0.64
            incr sw_nsrc [cuts 1 0.26 0.64]
        } else {
            via 1 $xc $yd 0.26 0.32
        }
        incr k
    }
    # drain riser to bus k_b
    set xr [expr {$slot_x + $slot_w - 1.65}]
    riser $xr $y_sw $by(k$b)
    set bx1(k$b) [expr {min($bx1(k$b), $xr - 0.5)}]
    set bx2(k$b) [expr {max($bx2(k$b), $xr + 0.5)}]
    # guard ring to vss: via stacks along its bottom side
    set ryb [expr {$y_sw - [dict get $s ry]}]
    for {set xv [expr {$cxs - $swrx + 0.6}]} {$xv < $cxs + $swrx - 0.4} {set xv [expr {$xv + 1.2}]} {
        via 1 $xv $ryb 0.26 0.26
        via 2 $xv $ryb 0.28 0.28
    }
    # gates: straps over the top and bottom contacts, joined right of the ring
    set xg [expr {$cxs + $swrx + 0.6}]
    hwire metal1 [dict get $s gt] [expr {[dict get $s g0] - 0.145}] [expr {$xg + 0.13}] 0.23
    hwire metal1 [dict get $s gb] [expr {[dict get $s g0] - 0.145}] [expr {$xg + 0.13}] 0.23
    vwire metal1 $xg [expr {[dict get $s gb] - 0.115}] [expr {$y_pu - 0.53 + 0.115}] 0.26

    # pull-up on the left of the slot, over the switch: drain on k_b, source and well at vdd
    set cxp [expr {$slot_x + 1.3}]
    set p [mos xpu$b pfet_01v8 $sz(pu_w) $sz(pu_l) 1 $cxp $y_pu viagt 100]
    lassign [dict get $p cols] ps pd
    via 1 $ps $y_pu 0.26 0.26
    via 2 $ps $y_pu 0.28 0.28
    via 1 $pd $y_pu 0.26 0.26
    riser $pd $y_pu $by(k$b)
    set bx1(k$b) [expr {min($bx1(k$b), $pd - 0.5)}]
    set bx2(k$b) [expr {max($bx2(k$b), $pd + 0.5)}]
    set ryt [expr {$y_pu + [dict get $p ry]}]
    via 1 [expr {$cxp - 0.6}] $ryt 0.26 0.26
    via 2 [expr {$cxp - 0.6}] $ryt 0.28 0.28
    hwire metal1 [dict get $p gb] [expr {$cxp - 0.2}] [expr {$xg + 0.13}] 0.23

    # bit drivers: I inverts code_b to n_b, J inverts n_b to b_b; b_b rises to the gate join
    set xJ [expr {$xg - 0.8}]
    set xI [expr {$xJ - 3.4}]
    foreach {inv xc} [list I $xI J $xJ] {
        set n [mos x${inv}n$b nfet_01v8 $sz(invn_w) $sz(inv_l) 1 $xc $y_dn]
        set q [mos x${inv}p$b pfet_01v8 $sz(invp_w) $sz(inv_l) 1 $xc $y_dp viagb 100]
        via 1 $xc [expr {$y_dp - [dict get $q ry]}] 0.26 0.26
        via 2 $xc [expr {$y_dp - [dict get $q ry]}] 0.28 0.28
        lassign [dict get $n cols] ns nd
        lassign [dict get $q cols] qs qd
        via 1 $ns $y_dn 0.26 0.26
        via 2 [expr {$ns - 0.15}] $y_dn 0.28 0.28
        via 1 $qs $y_dp 0.26 0.26
        via 2 [expr {$qs - 0.15}] $y_dp 0.28 0.28
        via 1 $nd $y_dn 0.26 0.26
        via 1 $qd $y_dp 0.26 0.26
        hwire metal2 $y_dn [expr {$nd - 0.13}] [expr {$xc + 0.93}] 0.26
        hwire metal2 $y_dp [expr {$qd - 0.13}] [expr {$xc + 0.93}] 0.26
        vwire metal2 [expr {$xc + 0.8}] [expr {$y_dp - 0.13}] [expr {$y_dn + 0.13}] 0.26
        vwire metal1 $xc [expr {[dict get $q gt] - 0.115}] [expr {[dict get $n gb] + 0.115}] 0.26
        padfill $xc [dict get $n gt]
        padfill $xc [dict get $q gb]
    }
    set ymid [expr {($y_dn + $y_dp) / 2.0 + 0.2}]
    # n_b: I's output to J's gate
    via 1 [expr {$xI + 0.8}] $ymid 0.26 0.26
    hwire metal1 $ymid [expr {$xI + 0.8}] [expr {$xJ + 0.13}] 0.26
    # b_b: J's output up to the switch's gate join
    vwire metal2 $xg [expr {$y_dn - 0.13}] [expr {[dict get $s gb] + 0.13}] 0.26
    via 1 $xg [dict get $s gb] 0.26 0.26
    # code_b: I's gate down to the cell's lower edge
    set ymid2 [expr {$ymid - 0.6}]
    via 1 $xI $ymid2 0.26 0.26
    hwire metal2 $ymid2 [expr {$xI - 1.13}] [expr {$xI + 0.13}] 0.26
    set xc_in [expr {$xI - 1.0}]
    set y_edge [expr {$y_dp - 3.5}]
    vwire metal2 $xc_in $y_edge [expr {$ymid2 + 0.13}] 0.26
    set codepin($b) [list $xc_in [expr {$y_edge + 0.2}]]

    set slot_end($b) [expr {$slot_x + $slot_w}]
    set slot_x [expr {$slot_x + $slot_w}]
}
set row_x2 $slot_x
foreach net $busnets { hwire metal3 $by($net) $bx1($net) $bx2($net) $bus_w }
# supply bands (metal3): vdd over the pull-ups, vss over the switches' sources, and the drivers'
set vss2_y1 [expr {$y_dn - 0.4}];  set vss2_y2 [expr {$y_dn + 1.3}]
set vdd2_y1 [expr {$y_dp - 2.3}];  set vdd2_y2 [expr {$y_dp + 0.4}]
set band_x1 [expr {$bank_x1 - 3.0}]
rect metal3 $band_x1 $vdd1_y1 $row_x2 $vdd1_y2
rect metal3 $band_x1 $vss1_y1 $row_x2 $vss1_y2
rect metal3 $band_x1 $vss2_y1 $row_x2 $vss2_y2
rect metal3 $band_x1 $vdd2_y1 $row_x2 $vdd2_y2
# trunks on metal4 at the left: vss joins the dummies' bus and both vss bands
set xt_vss [expr {$band_x1 + 0.8}]
set vss1_yc [expr {($vss1_y1 + $vss1_y2) / 2.0}]
rect metal4 [expr {$band_x1 + 3.4}] $vss1_y1 $row_x2 $vss1_y2
set nv3 0
for {set xv [expr {$band_x1 + 4.6}]} {$xv < $row_x2 - 1.0} {set xv [expr {$xv + 2.0}]} {
    via 3 $xv $vss1_yc 1.2 [expr {$vss1_y2 - $vss1_y1 - 0.2}]
    incr nv3 [cuts 3 1.2 [expr {$vss1_y2 - $vss1_y1 - 0.2}]]
}
set vss_pin_x [expr {($band_x1 + $row_x2) / 2.0}]
set xt_vdd [expr {$band_x1 + 2.4}]
vwire metal4 $xt_vss $vss2_y1 [expr {$by(vss) + 0.4}] 1.2
vwire metal4 $xt_vdd $vdd2_y1 $vdd1_y2 1.2
foreach yy [list $by(vss) [expr {($vss1_y1+$vss1_y2)/2}] [expr {($vss2_y1+$vss2_y2)/2}]] {
    via 3 $xt_vss $yy 1.0 0.6
}
foreach yy [list [expr {($vdd1_y1+$vdd1_y2)/2}] [expr {($vdd2_y1+$vdd2_y2)/2}]] {
    via 3 $xt_vdd $yy 1.0 0.6
}

# ==== the gyrator, drawn once as trap_gyr: four rows of devices, the five groups side by side
# in each, x's devices on the top row and y's on the bottom row, so that x and y are straps
# along the cell's top and bottom edges. Between rows, a channel: the tracks of the row above
# (its B side) and of the row below (its T side); a group's net met in more than one row is
# joined by a metal4 jumper across the rows near its pins. Each MIM lies over its group's
# resistors in the third row. The ports' tracks run to the cell's left edge, where the trap's
# spines take them.
set slice_rows {
    {nwell_on ntap xpx nwell_off xm3c xb_0 xa_0 xa_1 xb_1 ptap}
    {nwell_on ntap xgp nwell_off xtg xtd xt ptap}
    {xm3 xs3 ptap mim:xcb xry xrx xrs3}
    {nwell_on ntap xpy nwell_off xc xrf xgn ptap}
}
# the edge rows' devices stand on the edge side, near their strap
set row_align {T C C B}
set nrows_s [llength $slice_rows]
set grows {}
foreach row $slice_rows {
    set items {}
    foreach grp $groups {
        set n [lindex $grp 0]
        lappend items grp:$n
        foreach it $row {
            if {[string match mim:* $it]} {
                lappend items mim:n${n}_[string range $it 4 end]
            } elseif {[dict exists $parts n${n}_$it]} {
                lappend items {*}[dict get $parts n${n}_$it]
            } else {
                lappend items $it
            }
        }
    }
    lappend grows $items
}
set sdevs $gdevs
set slice_ports $gyr_ports
set slice_glob $gyr_ports
# rows where each net has a pin
set net_rows {}
for {set r 0} {$r < $nrows_s} {incr r} {
    foreach it [lindex $grows $r] {
        set nets {}
        switch -glob -- $it {
            ntap { set nets vdd }
            ptap { set nets vss }
            mim:* { set nets [lindex [lindex $sdevs [lsearch -index 0 $sdevs [string range $it 4 end]]] 5] }
            nwell_on - nwell_off - gap - grp:* {}
            default {
                set d [lindex $sdevs [lsearch -index 0 $sdevs $it]]
                set nets [lindex $d 5]
                if {[string match *fet* [lindex $d 1]]} { set nets [lrange $nets 0 2] }
                if {[lindex $d 1] eq "res_high_po"} { set nets [lrange $nets 0 1] }
            }
        }
        foreach n $nets { if {$r ni [expr {[dict exists $net_rows $n] ? [dict get $net_rows $n] : {}}]} { dict lappend net_rows $n $r } }
    }
}
# a pin's side: the edge net to its edge, else towards the rows where its net is met (a
# mid row's ports upward)
proc pside {net} {
    set r $::row_i
    if {$r == 0} { return [expr {$net eq "x" ? "T" : "B"}] }
    if {$r == $::nrows_s - 1} { return [expr {$net eq "y" ? "B" : "T"}] }
    if {$net in $::slice_ports} { return T }
    set rows [dict get $::net_rows $net]
    foreach q $rows { if {$q < $r} { return T } }
    foreach q $rows { if {$q > $r} { return B } }
    return T
}
# the cell's tracks: supplies 0.5 um, the rest 0.4 um; x and y are drawn by the trap
set tw [list vdd 0.5 vss 0.5 x $track_w(x) y $track_w(y) default 0.4]
set notrack {x y}
set tsp 0.35
set tacc0 0.4
load trap_gyr -force
box 0 0 0 0
set rmark [llength $::risers]
# four runs: the groups' widths, the sizes (width, MIMs, the jumpers' columns), extents and
# reaches at the final spans, then the drawing
set ::incl {}
set ::gx {}
set ::gw {}
set ::mim_rel {}
foreach grp $groups { dict set ::gx [lindex $grp 0] 0.0 }
foreach pass {widths size dry real} {
    set ::dry [expr {$pass ne "real"}]
    set ::risers [lrange $::risers 0 [expr {$rmark - 1}]]
    set force {}
    if {$pass in {dry real}} { foreach p $slice_glob { dict set force $p [list 0.0 ""] } }
    if {$pass eq "real"} {
        # row centres from the dry run's extents and reaches
        set yc_r(0) 0.0
        for {set r 1} {$r < $nrows_s} {incr r} {
            set q [expr {$r - 1}]
            set top [expr {$yc_r($q) + $eb($q) - $reachB($q) - $reachT($r)}]
            set yc_r($r) [expr {$top - $et($r)}]
        }
    } else {
        for {set r 0} {$r < $nrows_s} {incr r} { set yc_r($r) 0.0 }
    }
    set xmax 0.0
    for {set r 0} {$r < $nrows_s} {incr r} {
        set ::row_i $r
        set ::row_ytop -1e9; set ::row_ybot 1e9
        set mark [llength $::risers]
        set xe [srow_draw [lindex $grows $r] $sdevs 0.6 $yc_r($r) [lindex $row_align $r]]
        set xmax [expr {max($xmax, $xe)}]
        set trk($r) [row_tracks $mark $::row_ytop $::row_ybot $force]
        lassign [dict get $trk($r) reach] reachT($r) reachB($r)
        set et($r) [expr {$::row_ytop - $yc_r($r)}]
        set eb($r) [expr {$::row_ybot - $yc_r($r)}]
        if {$pass eq "real"} { puts [format "layout gyrator row %d: %.2f um long, %.2f um high, channel reach above %.2f below %.2f" $r $xe [expr {$et($r) - $eb($r)}] $reachT($r) $reachB($r)] }
    }
    if {$pass eq "widths"} {
        # each group starts where the widest of its rows in the group before ends
        set xg 0.6
        foreach grp $groups {
            set n [lindex $grp 0]
            dict set ::gx $n $xg
            set xg [expr {$xg + [dict get $::gw $n] + 0.4}]
        }
    }
    if {$pass eq "size"} {
        set sl_w [expr {$xmax + 0.3}]
        # jumpers: metal4 columns 0.8 um apart inside the net's group, clear of its MIM, each
        # spanning the channels of its net's tracks (channel c below row c); a net takes the
        # free column nearest its pins, and nets whose channels do not meet share a column
        set jn {}
        dict for {n rows} $net_rows {
            if {$n in $slice_ports || [llength $rows] < 2} continue
            set chs {}
            foreach r $rows {
                set ::row_i $r
                lappend chs [expr {[pside $n] eq "T" ? $r - 1 : $r}]
            }
            set xs {}
            foreach rr [lrange $::risers $rmark end] { if {[lindex $rr 1] eq $n} { lappend xs [lindex $rr 2] } }
            set xc [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
            lappend jn [list $n [tcl::mathfunc::min {*}$chs] [tcl::mathfunc::max {*}$chs] $xc]
        }
        set ::incl {}
        set used {}
        foreach j [lsort -integer -index 1 $jn] {
            lassign $j n c1 c2 xc
            regexp {^n(\d+)_} $n -> gn
            set g1 [dict get $::gx $gn]
            set g2 [expr {$g1 + [dict get $::gw $gn]}]
            lassign [dict get $::mim_rel $gn] mx1 mx2
            set cands {}
            for {set xj [expr {$g1 + 0.8}]} {$xj < $g2 - 0.6} {set xj [expr {$xj + 0.8}]} {
                if {$xj > $g1 + $mx1 - 0.8 && $xj < $g1 + $mx2 + 0.8} continue
                lappend cands [list [expr {abs($xj - $xc)}] $xj]
            }
            set got ""
            foreach cd [lsort -real -index 0 $cands] {
                set xj [lindex $cd 1]
                set k [format %.2f $xj]
                set free 1
                if {[dict exists $used $k]} {
                    foreach iv [dict get $used $k] { if {!([lindex $iv 1] < $c1 || [lindex $iv 0] > $c2)} { set free 0 } }
                }
                if {$free} { set got $xj; dict lappend used $k [list $c1 $c2]; break }
            }
            if {$got eq ""} { error "trap_gyr: no free jumper column for $n" }
            dict set ::incl $n $got
        }
    }
}
# jumpers: metal4 across the rows, a via3 on each of the net's tracks
dict for {n xj} $::incl {
    set ys {}
    for {set r 0} {$r < $nrows_s} {incr r} {
        foreach side {T B} { if {[dict exists $trk($r) [list $side $n]]} { lappend ys [lindex [dict get $trk($r) [list $side $n]] 0] } }
    }
    if {[llength $ys] < 2} continue
    foreach yv $ys { via 3 $xj $yv 0.4 0.4 }
    vwire metal4 $xj [expr {[tcl::mathfunc::min {*}$ys] - 0.23}] [expr {[tcl::mathfunc::max {*}$ys] + 0.23}] 0.46
}
set slice_risers [lrange $::risers $rmark end]
set ::risers [lrange $::risers 0 [expr {$rmark - 1}]]
set notrack {}
set tw {}
set tsp 0.5
set tacc0 0.8
# the cell as the trap sees it: the straps' centres, the ports' tracks
set Xs [lindex [dict get $trk(0) {T x}] 0]
set Ys [lindex [dict get $trk([expr {$nrows_s - 1}]) {B y}] 0]
set sl_gtr {}
for {set r 0} {$r < $nrows_s} {incr r} {
    dict for {k v} $trk($r) {
        if {$k eq "reach"} continue
        lassign $k side net
        if {$net in $slice_glob && $net ni {x y}} { lappend sl_gtr [list $net [lindex $v 0] [lindex $v 3]] }
    }
}
set sl_h [expr {$Xs - $Ys}]
set gw_txt {}
foreach grp $groups { set n [lindex $grp 0]; lappend gw_txt "$n: [format %.1f [dict get $::gw $n]]" }
puts "layout trap_gyr: [format %.2f $sl_w] x [format %.2f $sl_h] um (strap to strap); groups' widths [join $gw_txt {, }] um"
if {[info exists ::env(TRAP_SLICE_DRC)]} {
    load trap_gyr
    if {$::env(TRAP_SLICE_DRC) eq "full"} { drc style drc(full) }
    select top cell
    drc catchup
    drc check
    foreach {why boxes} [drc listall why] {
        puts "slicedrc [llength $boxes] $why"
        foreach bx [lrange $boxes 0 3] {
            set um {}
            foreach v $bx { lappend um [format %.3f [expr {$v * 0.005}]] }
            puts "slicedrc   at $um"
        }
    }
    drc style drc(fast)
}
set ::incl {}
load trap

# ==== levels: the gyrator mirrored, y's strap on top level with the bank plate's metal5
# strap, x's strap at the bottom level with C_s
set ys_w [expr {[info exists env(TRAP_Y5_W)] ? $env(TRAP_Y5_W) : 4.0}]
set ystrap [expr {3.0 * $py}]
set ys_lo [expr {$ystrap - $ys_w / 2.0}]
set ys_hi [expr {$ystrap + $ys_w / 2.0}]
set Yg [expr {$ystrap + $Ys}]
set xstrap [expr {$Yg - $Xs}]

# ==== the strap towards the gyrator: y from the bank's lines (metal5)
set gyr_x [expr {$bank_x2 + 4.0}]
rect metal5 [expr {$y_x2 - $yl_w}] $ys_lo $gyr_x $ys_hi

# ==== spines: nets shared by the gyrator and the references' row run on metal4 at the left,
# which y (from the bank's lines), vdd and vss (from the bank's bands) reach; y's nearest the
# gyrator, so that its strap crosses no spine and has no lead
set spine_nets {vdd vss vref vcas vcn pb vbt e0 e1 e2 e3 g0n g1n g2n g3n y}
set xl [expr {$gyr_x + 0.1}]
foreach net $spine_nets {
    set w [expr {[info exists spine_w($net)] ? $spine_w($net) : 0.6}]
    set spx($net) [expr {$xl + $w / 2.0}]
    set spw($net) $w
    # y keeps 2 um from its neighbours
    set xl [expr {$xl + $w + ($net in {g3n y} ? 2.0 : 0.5)}]
}
set arr_x [expr {$xl + 0.6}]

# ==== the gyrator placed, its ports' tracks to the spines, the x and y straps with a via2 on
# each riser
set gyr_rows {}
box [g $arr_x]um [g $Yg]um [g $arr_x]um [g $Yg]um
if {![info exists ::env(TRAP_NO_SLICES)]} { getcell trap_gyr v child 0 0 parent [g $arr_x]um [g $Yg]um }
set tr [dict create]
set kk 0
foreach gt $sl_gtr {
    lassign $gt net y w
    set yw [expr {$Yg - $y}]
    hwire metal3 $yw [expr {$spx($net) - $spw($net) / 2.0}] [expr {$arr_x + 0.1}] $w
    dict set tr [list G$kk $net] [list $yw [expr {$spx($net) - $spw($net) / 2.0}] [expr {$arr_x + 0.1}] $w]
    incr kk
}
lappend gyr_rows $tr
array set strap_y [list x $xstrap y $ystrap]
array set xr_n {x 0 y 0}
foreach net {x y} { set strap_rx($net) {} }
foreach rr $slice_risers {
    lassign $rr side net x
    if {$net in {x y}} { lappend strap_rx($net) [expr {$arr_x + $x}] }
}
foreach net {x y} {
    set w $track_w($net)
    set x1 [expr {$net eq "x" ? [tcl::mathfunc::min {*}$strap_rx(x)] - 0.5 : $spx($net) - $spw($net) / 2.0}]
    set xe [expr {[tcl::mathfunc::max {*}$strap_rx($net)] + 0.5}]
    hwire metal3 $strap_y($net) $x1 $xe $w
    foreach xv [lsort -unique -real $strap_rx($net)] { via 2 $xv $strap_y($net) 0.3 0.4; incr xr_n($net) }
    set strap_x2($net) $xe
    lappend gyr_rows [dict create [list S $net] [list $strap_y($net) $x1 $xe $w]]
}
set gyr_bot_s [expr {$xstrap - $track_w(x) / 2.0}]

# ==== C_s under x's strap where half the groups' x current is on either side (g16's right
# end): its bottom plate (metal3) joins the strap, its top plate (out) drops on metal4 past
# the MIM to a via4 row and metal5
set cs_w $sz(cs_w)
set xr [lsort -real $strap_rx(x)]
set cs_cx [expr {$arr_x + [dict get $::gx 16] + [dict get $::gw 16] - $cs_w / 2.0 - 1.5}]
set cs_cy [expr {$gyr_bot_s - $cs_w / 2.0 - 0.2}]
mim xcs $cs_w $cs_cx $cs_cy
lassign [mim_top $cs_w] cstox cstoh
set csp_x1 [expr {$cs_cx - $cs_w / 2.0 - 0.93}]
set csp_x2 [expr {$cs_cx + $cs_w / 2.0 + 0.93}]
rect metal3 $csp_x1 [expr {$cs_cy + $cs_w / 2.0 + 0.1}] $csp_x2 $xstrap
# via4 may not sit on the MIM's contact: the top plate's metal4 runs down past the MIM to a via4 row
set out_x1 [expr {$cs_cx + $cstox - $cstoh}]
set out_x2 [expr {$cs_cx + $cstox + $cstoh}]
set cs_bot [expr {$cs_cy - $cs_w / 2.0 - 0.2}]
set v4y [expr {$cs_bot - 0.6 - 1.6}]
rect metal4 $out_x1 [expr {$v4y - 1.6}] $out_x2 $cs_cy
via 4 [expr {$cs_cx + $cstox}] $v4y [expr {$out_x2 - $out_x1 - 0.4}] 3.2
set out_y1 [expr {$v4y - 3.8}]
rect metal5 $out_x1 $out_y1 $out_x2 [expr {$v4y + 1.8}]
set yprev_bot [expr {$out_y1 - 1.5}]
set reach_up 0.0

# ---- last row: the g drivers and the references, drawn in place
set gmap {vdd vdd vss vss}
for {set k 0} {$k < 4} {incr k} { lappend gmap g$k g$k g${k}n g${k}n e$k e$k }
set devsets [list [list $gdrv_devs $gmap gd_] [list $gyr_refs {} ""]]
set force {}
foreach net $spine_nets { dict set force $net [list [expr {$spx(vdd) - 1.5}] ""] }
foreach pass {dry real} {
    set ::dry [expr {$pass eq "dry"}]
    set ycr [expr {$pass eq "dry" ? 0.0 : $yprev_bot - 1.0 - $reach_up}]
    set mark [llength $::risers]
    set ::row_ytop -1e9; set ::row_ybot 1e9
    set x $arr_x
    foreach ds $devsets { lassign $ds devs map prefix; set x [row_draw $devs $map $prefix $x $ycr] }
    set tr [row_tracks $mark $::row_ytop $::row_ybot $force]
    lassign [dict get $tr reach] rt rb
    set reach_up [expr {$::row_ytop - $ycr + $rt}]
    set reach_dn [expr {$ycr - $::row_ybot + $rb}]
    if {$pass eq "dry"} { set ::risers [lrange $::risers 0 [expr {$mark - 1}]] }
}
set ::dry 0
lappend gyr_rows $tr
set refs_tracks $tr
set yprev_bot [expr {$ycr - $reach_dn}]
set gyr_bot $yprev_bot
# spines: metal4 from the highest to the lowest track of each net, a via3 on each
foreach net $spine_nets {
    set ys {}
    set yws {}
    foreach tr $gyr_rows {
        dict for {k v} $tr {
            if {[llength $k] == 2 && [lindex $k 1] eq $net} {
                lappend ys [lindex $v 0]
                lappend yws [list [lindex $v 0] [lindex $v 3]]
            }
        }
    }
    if {![llength $ys]} continue
    set spy($net) [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    set vw [expr {$spw($net) - 0.2}]
    foreach yw $yws {
        lassign $yw yv wt
        via 3 $spx($net) $yv $vw [expr {max(0.32, $wt - 0.2)}]
    }
    vwire metal4 $spx($net) [expr {[lindex $spy($net) 0] - 0.3}] [expr {[lindex $spy($net) 1] + 0.3}] $spw($net)
}
set spine5(y) -1e9
# y: its metal4 spine up to the plate's strap, via4s where the strap crosses it
set hy [expr {$spw(y) / 2.0}]
set ytop_y $ys_hi
rect metal4 [expr {$spx(y) - $hy}] [expr {min([lindex $spy(y) 0], $ys_lo)}] [expr {$spx(y) + $hy}] $ytop_y
for {set yv [expr {$ys_lo + 1.0}]} {$yv < $ytop_y - 0.8} {set yv [expr {$yv + 2.0}]} {
    via 4 $spx(y) $yv [expr {$spw(y) - 0.3}] 1.18
}
rect metal5 $gyr_x $ys_lo [expr {$spx(y) + $hy}] $ytop_y
# vdd and vss: from the bank's bands, metal4 drops right of the driver row go below the
# gyrator, where metal3 crosses to the spines under every track
set j 0
foreach {net y1 y2} [list vdd $vdd1_y1 $vdd1_y2 vss $vss1_y1 $vss1_y2] {
    set xd [expr {$row_x2 + 1.0 + $j * 1.6}]
    set yb [expr {$gyr_bot - 1.5 - $j * 2.0}]
    rect metal3 [expr {$row_x2 - 0.1}] $y1 [expr {$xd + 0.5}] $y2
    via 3 $xd [expr {($y1 + $y2) / 2.0}] 0.6 1.2
    vwire metal4 $xd [expr {$yb - 0.6}] $y2 1.0
    via 3 $xd $yb 0.6 0.8
    hwire metal3 $yb [expr {$xd - 0.5}] [expr {$spx($net) + 0.5}] 1.2
    via 3 $spx($net) $yb 0.6 0.8
    vwire metal4 $spx($net) [expr {$yb - 0.6}] [lindex $spy($net) 1] 1.0
    incr j
}
# the gyrator's ports on their tracks in row 0
foreach p {g0 g1 g2 g3 vbt} {
    foreach side {T B} {
        if {[dict exists $refs_tracks [list $side $p]]} {
            lassign [dict get $refs_tracks [list $side $p]] yp xp1 xp2
            pin $p metal3 [expr {$xp1 + 0.3}] $yp
            break
        }
    }
}

# ==== internal nets probed from the level above (xtrap.x, xtrap.y): labels on their straps
foreach net {x y} {
    box [g [expr {$arr_x + 0.5}]]um [g [expr {$strap_y($net) - 0.1}]]um [g [expr {$arr_x + 0.7}]]um [g [expr {$strap_y($net) + 0.1}]]um
    label $net c metal3
}

# ==== ports
pin out metal5 [expr {$cs_cx + $cstox}] [expr {$out_y1 + 1.0}]
for {set b 0} {$b < $nbits} {incr b} {
    pin code$b metal2 {*}$codepin($b)
}
pin vdd metal4 $xt_vdd [expr {$vdd2_y1 + 0.5}]
pin vss metal4 $vss_pin_x $vss1_yc

# ==== the notch path's wiring resistance: a plain series sum of what the notch current crosses
# out to C_s's top plate
rs_strap "out: metal5 to the via4 row" m5 [expr {$v4y - $out_y1 - 1.0}] [expr {$out_x2 - $out_x1}]
rs_via   "out: via4 rows" via4 [cuts 4 [expr {$out_x2 - $out_x1 - 0.4}] 3.2]
rs_strap "out: metal4 up to C_s" m4 [expr {$cs_cy - $cstoh - $v4y}] [expr {$out_x2 - $out_x1}]
rs_via   "C_s top contact" mimcc [cuts 3 [expr {$cs_w - 0.4}] [expr {$cs_w - 0.4}]]
# C_s's bottom plate to x: half the plate and the stub to the strap
rs_strap "x: C_s bottom plate to the strap" m3 [expr {$xstrap - $cs_cy}] [expr {$csp_x2 - $csp_x1}]
# y: the gyrator to the bank's top plates
rs_strap "y: metal5 strap" m5 [expr {$gyr_x - $y_x2}] $ys_w
rs_strap "y: metal5 join, half its length" m5 [expr {($y_y2 - $y_y1) / 4.0}] $yl_w 2
rs_strap "y: metal5 row lines, a third" m5 [expr {($y_x2 - $y_x1) / 3.0}] $yl_w 2
rs_via   "y: via4, one a gap's two units" via4 [expr {$nyl * [cuts 4 1.18 1.18]}]
rs_strap "y: metal4 drops" m4 [expr {$py / 2.0}] 1.0 $nunits
rs_via   "y: unit top contacts" mimcc [expr {$nunits * [cuts 3 [expr {$W - 0.4}] [expr {$W - 0.4}]]}]
# x and y inside the gyrator: along the strap (metal3) from the feed each segment carries the
# share of the risers beyond it (R f^2), a group's share n/31 split evenly over its risers, and
# each riser's via2 its own share; y's feed is its spine (the spine from the bank's strap and its
# via3s carry the whole current), x's is C_s's stub
proc rs_gyr {net xfeed {ytap ""}} {
    global strap_rx strap_y spx spw rsheet rcut track_w groups arr_x
    set w $track_w($net)
    set xs [lsort -unique -real $strap_rx($net)]
    set ntot 0
    foreach grp $groups { incr ntot [lindex $grp 0] }
    set wt [dict create]
    foreach xv $xs {
        foreach grp $groups {
            set n [lindex $grp 0]
            set g1 [expr {$arr_x + [dict get $::gx $n]}]
            set g2 [expr {$g1 + [dict get $::gw $n]}]
            if {$xv >= $g1 && $xv <= $g2} {
                set k 0
                foreach xq $xs { if {$xq >= $g1 && $xq <= $g2} { incr k } }
                dict set wt $xv [expr {double($n) / $ntot / $k}]
                break
            }
        }
    }
    set r 0.0
    if {$ytap ne ""} {
        set r [expr {$rsheet(m4) * abs($strap_y($net) - $ytap) / $spw($net)}]
        set r [expr {$r + $rcut(via3) / [cuts 3 [expr {$spw($net) - 0.2}] [expr {$w - 0.2}]]}]
    }
    set rv 0.0
    foreach side {left right} {
        set sel {}
        foreach xv $xs { if {($side eq "left") == ($xv < $xfeed)} { lappend sel $xv } }
        if {$side eq "left"} { set sel [lsort -real -decreasing $sel] }
        set left 0.0
        foreach xv $sel { set left [expr {$left + [dict get $wt $xv]}] }
        set xp $xfeed
        foreach xv $sel {
            set f [dict get $wt $xv]
            set r [expr {$r + $rsheet(m3) * abs($xv - $xp) / $w * $left * $left}]
            set rv [expr {$rv + $rcut(m3c) / [cuts 2 0.3 0.4] * $f * $f}]
            set left [expr {$left - $f}]
            set xp $xv
        }
    }
    puts [format "rseries %-28s strap %5.1f um / %4.2f um, fed at %.1f  %7.4f ohm" "$net: in the gyrator" [expr {[lindex $xs end] - [lindex $xs 0]}] $w [expr {$xfeed - $arr_x}] $r]
    puts [format "rseries %-28s m3c   %5d risers          %7.4f ohm" "$net: risers' via2" [llength $xs] $rv]
    set ::rseries [expr {$::rseries + $r + $rv}]
}
rs_gyr x $cs_cx
rs_gyr y $spx(y) $ystrap
# the switches' sources to vss
rs_via   "sources: via1" m2c $sw_nsrc
rs_via   "sources: via2" m3c $sw_nsrc2
rs_via   "sources: via3 band to strap" via3 $nv3
rs_strap "sources: band and strap to the pin" m3 [expr {($row_x2 - $band_x1) / 4.0}] [expr {$vss1_y2 - $vss1_y1}] 2
puts "rseries = [format %.3f $rseries] ohm"

# ==== write, then check with Magic's full rules as signoff runs them (the GDS is written first:
# under drc(full) Magic writes the high-resistance poly as generic poly resistors)
file mkdir build/layout
gds write build/layout/trap.gds
puts "layout written build/layout/trap.gds"
select top cell
drc style drc(full)
drc catchup
drc check
set nerr 0
foreach {why boxes} [drc listall why] {
    incr nerr [llength $boxes]
    if {[info exists ::env(TRAP_DRC_SUM)]} { puts "drcsum [llength $boxes] $why" }
    if {[info exists ::env(TRAP_DRC_WHY)]} {
        foreach bx [lrange $boxes 0 5] {
            set um {}
            foreach v $bx { lappend um [format %.3f [expr {$v * 0.005}]] }
            puts "drc: $why at $um"
        }
    }
}
puts "layout trap: $nunits bank units, Magic DRC errors $nerr"
quit -noprompt
