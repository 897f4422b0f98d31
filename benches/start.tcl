# start: the supply ramp of benches/start.sp. g by the AC rule (sim::g_by_ac); the operating
# point at full supply, then the ramp from 0 with the DC block at its DC charge; each quantity
# at the end against its DC.
set root [pwd]
source [file join $root tcl raw.tcl]
source [file join $root tcl notch.tcl]
source [file join $root tcl sim.tcl]

sim::setup
set vdd [sim::get vdd]
set g [lindex [sim::g_by_ac] 0]
sim::figure g $g

# name, vector, kind (gate: within 1 mV; node: within 1%)
set probes {
    iref    v(iref)             gate
    pg      v(xdut.xbias.pg)    gate
    vbn     v(xdut.vbn)         gate
    vbc     v(xdut.vbc)         gate
    vbt     v(xdut.vbt)         gate
    vbd     v(xdut.vbd)         gate
    vbp     v(xdut.vbp)         gate
    x       v(xdut.xtrap.x)     node
    y       v(xdut.xtrap.y)     node
    out     v(out)              node
    det     v(xdut.det)         node
}
set vecs {}
foreach {n v k} $probes {
    lappend vecs $v
}

# The g sources, and with RAMP 0 every ramped source held at its final value (an operating
# point takes a PWL source's value at t = 0).
proc gsubs {g vdd ramp} {
    set subs [dict create]
    for {set i 0} {$i < 4} {incr i} {
        if {($g >> $i) & 1} {
            dict set subs "vg$i " "vg$i g$i 0 pwl(0 0 1u $vdd)"
        } else {
            dict set subs "vg$i " "vg$i g$i 0 dc 0"
        }
    }
    if {!$ramp} {
        dict for {key line} $subs {
            dict set subs $key [regsub {pwl\(0 0 1u (\S+)\)} $line {dc \1}]
        }
        foreach {key line} [list "vdd " "vdd vdd 0 dc $vdd" "iiref " "iiref vdd iref dc 50u" \
                                 "vlo " "vlo lo 0 dc $vdd" "vti " "vti trim_int 0 dc $vdd" \
                                 "vc4 " "vc4 code4 0 dc $vdd"] {
            dict set subs $key $line
        }
    }
    return $subs
}

# 1. the operating point
set subs [gsubs $g $vdd 0]
dict set subs "* analysis" ".control
set num_threads=1
op
set filetype=binary
write [sim::raw start_op.raw] v(in) $vecs
.endc"
sim::deck start $subs {start_op.raw}
set op [lindex [raw::read [sim::raw start_op.raw]] 0]
set vin [lindex [raw::vector $op v(in)] 0]

# 2. the ramp
set subs [gsubs $g $vdd 1]
dict set subs ".ic v(in)" ".ic v(in) = $vin"
dict set subs "* analysis" ".control
set num_threads=1
tran 1n 3u 0 2n uic
set filetype=binary
write [sim::raw start_tran.raw] $vecs
.endc"
sim::deck start $subs {start_tran.raw}
set tr [lindex [raw::read [sim::raw start_tran.raw]] 0]
set t [raw::vector $tr time]

set ok 1
set settle 0.0
foreach {n v k} $probes {
    set dc [lindex [raw::vector $op $v] 0]
    set w [raw::vector $tr $v]
    if {$k eq "gate"} {
        set band 1e-3
    } else {
        set band [expr {0.01 * abs($dc)}]
    }
    set err [expr {[lindex $w end] - $dc}]
    if {$k eq "gate"} {
        sim::figure ${n}_err_mv [expr {1e3 * $err}]
    } else {
        sim::figure ${n}_err_pct [expr {100.0 * $err / abs($dc)}]
    }
    if {abs($err) > $band} {
        set ok 0
    }
    # the last time outside the band
    for {set i [expr {[llength $t] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $w $i] - $dc) > $band} {
            set ti [lindex $t $i]
            if {$ti > $settle} {
                set settle $ti
            }
            break
        }
    }
}
sim::figure settle_ns [expr {1e9 * $settle}]
sim::figure ok $ok
