# sim.tcl: run ngspice decks for the project's Tcl command benches, under signoff.
#
#   sim::setup                 -> reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD,
#                                 SIGNOFF_TEMP and the project root; fails if any is missing
#   sim::run NAME BODY         -> writes DIR/NAME.sp (title, models and cells from signoff, the
#                                 fixtures and the top level, then BODY) and runs ngspice -b on it;
#                                 fails on a non-zero exit, an error line, or a missing raw file
#                                 that BODY writes; returns the log
#   sim::log_error TEXT        -> the first line of an ngspice log that reports a failure, or ""
#   sim::deck NAME SUBS        -> runs the plain deck benches/NAME.sp through sim::run, each line
#                                 that begins with a key of SUBS replaced by its value; returns the log
#   sim::figure NAME VALUE     -> prints "NAME = VALUE", the line that signoff reads
#   sim::log_figures LOG       -> prints again every "name = number" line of a deck's log
#   sim::frame EMF ?CTL?       -> the circuit around the front end (supply, port, load, trim pins)
#   sim::code_sources CODE CALM, sim::g_sources G -> sources holding the bank and trim codes
#   sim::scan NAME CIRCUIT ANALYSIS -> ANALYSIS at the 32 codes; returns their plots
#   sim::ac_options            -> the .option line of the AC scans (sim::scan, sim::g_by_ac)
#   sim::g_by_ac               -> the trim code by the AC rule: the g whose notch at code 16 lies
#                                 nearest 2.44 GHz (the ideal trim); returns {g centres}
#   sim::best_code G           -> the code of least gain at 2.44 GHz, normal operation
#   sim::deep_code G           -> the code of the deepest notch over 1.5-3.5 GHz (highest Q)
#   sim::notch_scan G CALM     -> the notch centre and the gain at 2.44 GHz at the 32 codes
#   sim::least_g244 CODES      -> the code of least gain at 2.44 GHz in a sim::notch_scan
#   sim::cal_circuit TSTART    -> the whole circuit with the calibration logic in the loop, as the
#                                 cal bench runs it, start rising at TSTART
#   sim::g_by_trim             -> the g that the whole circuit's own trim reaches from reset
#
# Every failure is an error that names the deck and its log, so the bench exits non-zero.

namespace eval sim {
    variable cfg [dict create]
}

proc sim::setup {} {
    variable cfg
    foreach {key var} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR
                       vdd SIGNOFF_VDD temp SIGNOFF_TEMP corner SIGNOFF_CORNER} {
        if {![info exists ::env($var)] || $::env($var) eq ""} {
            error "sim: $var is not set: run this bench through signoff"
        }
        dict set cfg $key $::env($var)
    }
    foreach key {header netlist} {
        if {![file readable [dict get $cfg $key]]} {
            error "sim: [dict get $cfg $key] ($key) is not readable"
        }
    }
    dict set cfg root [pwd]
    if {[auto_execok ngspice] eq ""} {
        error "sim: ngspice is not on PATH"
    }
    # ngspice reads .spiceinit from the folder it runs in: the kit's models need HSPICE
    # compatibility, and each run has one thread
    set fh [open [file join [dict get $cfg dir] .spiceinit] w]
    puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $fh
    return $cfg
}

proc sim::get {key} {
    variable cfg
    return [dict get $cfg $key]
}

# The common opening of every deck: models, cells, fixtures and the top level.
proc sim::Preamble {name} {
    variable cfg
    set root [dict get $cfg root]
    return [join [list \
        "* pintrap $name, corner [dict get $cfg corner]" \
        ".include [dict get $cfg header]" \
        ".include [dict get $cfg netlist]" \
        ".include $root/benches/fixtures/rf_port.sp" \
        ".include $root/benches/fixtures/mixer_load.sp" \
        ".include $root/cells/pintrap.sp" ""] \n]
}

proc sim::run {name body {raws {}}} {
    variable cfg
    set dir [dict get $cfg dir]
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    foreach r $raws {
        file delete -force [file join $dir $r]
    }
    set fh [open $deck w]
    puts $fh "[Preamble $name]$body\n.end"
    close $fh
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $deck >& $log} msg]
    cd $here
    set text ""
    if {[file readable $log]} {
        set fh [open $log r]
        set text [read $fh]
        close $fh
    }
    if {$rc} {
        error "sim: ngspice failed on $deck (see $log): [string range $msg 0 200]"
    }
    set bad [log_error $text]
    if {$bad ne ""} {
        error "sim: $deck: '$bad' (see $log)"
    }
    foreach r $raws {
        if {![file exists [file join $dir $r]]} {
            error "sim: $deck wrote no [file join $dir $r] (see $log)"
        }
    }
    return $text
}

# The first line of an ngspice log that reports a failure, or "". A `stop when` whose condition
# is met ends the analysis, and ngspice 45 reports that on the next line as "doAnalyses: Too many
# iterations without convergence": there it is the stop's report, not a failure.
proc sim::log_error {text} {
    set prev ""
    foreach line [split $text \n] {
        set stopped [string match "*condition met: stop*" $prev]
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [string match "*simulation(s) aborted*" $line]
            || [string match "*Timestep too small*" $line]
            || ([string match "*doAnalyses:*" $line] && ![string match "*pause requested*" $line] && !$stopped)} {
            return $line
        }
        if {[string trim $line] ne ""} {
            set prev $line
        }
    }
    return ""
}

proc sim::raw {name} {
    return [file join [get dir] $name]
}

proc sim::figure {name value} {
    if {![string is double -strict $value]} {
        error "sim: figure $name is not a number: '$value'"
    }
    puts [format "%s = %.6g" $name $value]
}

proc sim::code_bits {code vdd} {
    set bits {}
    for {set i 0} {$i < 5} {incr i} {
        lappend bits [expr {(($code >> $i) & 1) ? $vdd : 0}]
    }
    return $bits
}

# Sources that hold code0..code4 at CODE, and calm at CALM (0 or 1).
proc sim::code_sources {code calm} {
    set vdd [get vdd]
    set s ""
    foreach b [code_bits $code $vdd] i {0 1 2 3 4} {
        append s "vc$i code$i 0 dc $b\n"
    }
    append s "vcalm calm 0 dc [expr {$calm ? $vdd : 0}]\n"
    return $s
}

# The circuit around the front end that the whole-circuit decks share: supply, reference,
# the rf_port with EMF source line EMF, the front end, the mixer load with its lo at vdd.
# CTL names the nodes on the front end's calm, store and strobe pins. The trim's pins are
# clk, g0..g3, trim_int and trim_cmp; a bench holds them with its own sources.
proc sim::frame {emf {ctl "calm store strobe"}} {
    set vdd [get vdd]
    return "vdd vdd 0 $vdd
iiref vdd iref 50u
vlo lo 0 $vdd
$emf
xport emf in 0 rf_port
xdut in out vdd 0 iref clk g0 g1 g2 g3 trim_int trim_cmp code0 code1 code2 code3 code4 $ctl cmp pintrap
xload out lo 0 mixer_load
"
}

# Sources that hold the trim at rest: clock stopped low, trim_int high, g at G.
proc sim::g_sources {g} {
    set vdd [get vdd]
    set s "vclk clk 0 dc 0\nvti trim_int 0 dc $vdd\n"
    for {set i 0} {$i < 4} {incr i} {
        append s "vg$i g$i 0 dc [expr {(($g >> $i) & 1) ? $vdd : 0}]\n"
    }
    return $s
}

# ngspice control lines that set the code sources to the value of the control variable VAR.
proc sim::alter_code {var vdd} {
    set s ""
    for {set i 0} {$i < 5} {incr i} {
        set d [expr {1 << $i}]
        append s "  let b$i = (floor(\$$var / $d) % 2) * $vdd\n  alter vc$i dc = \$&b$i\n"
    }
    return $s
}

# ngspice control lines that run LINES once for each code from FROM to TO (inclusive), with
# the code sources set first and the analysis's plots destroyed after; the code is $k.
proc sim::code_loop {from to lines} {
    set vdd [get vdd]
    return "set k = $from
while \$k <= $to
[alter_code k $vdd][string trimright $lines]
  destroy all
  let kk = \$k + 1
  set k = \"\$&kk\"
end
"
}

# Options of the AC scans. Plain Newton never reaches this circuit's operating point, and the gmin
# stepping that follows starts over from zero, so noopiter goes to it at once; KLU, as no scan
# runs .noise. An operating point took about 420 iterations (Design failures W6).
proc sim::ac_options {} {
    return ".option noopiter klu"
}

# Run the deck NAME: CIRCUIT, then ANALYSIS at each of the 32 codes, each result written to
# NAME.raw; returns the 32 plots, code 0 first.
proc sim::scan {name circuit analysis} {
    run $name "$circuit
[ac_options]
.control
set num_threads=1
set filetype=binary
set appendwrite
[code_loop 0 31 "  $analysis\n  write [raw $name.raw] v(out)"].endc
" [list $name.raw]
    set plots [::raw::read [raw $name.raw]]
    if {[llength $plots] != 32} {
        error "sim: $name wrote [llength $plots] plots, not 32"
    }
    return $plots
}

# Magnitudes of a complex vector ({re im} pairs).
proc sim::mags {vec} {
    set out {}
    foreach z $vec {
        lappend out [expr {hypot([lindex $z 0], [lindex $z 1])}]
    }
    return $out
}

proc sim::reals {vec} {
    set out {}
    foreach z $vec {
        lappend out [lindex $z 0]
    }
    return $out
}

# The trim code by the AC rule, the trim's ideal: the whole circuit in normal operation at code
# 16, AC 0.8-6.0 GHz at each g; the g whose notch centre lies nearest 2.44 GHz. Returns the g and
# the 16 centres in Hz (a notch outside the sweep is left out, and none inside is an error).
proc sim::g_by_ac {} {
    set vdd [get vdd]
    set circuit "[frame {vemf emf 0 dc 0 ac 1}][code_sources 16 0][g_sources 0]vstore store 0 dc 0
vstrobe strobe 0 dc 0
"
    set loop "set k = 0
while \$k <= 15
"
    for {set i 0} {$i < 4} {incr i} {
        set d [expr {1 << $i}]
        append loop "  let b$i = (floor(\$k / $d) % 2) * $vdd\n  alter vg$i dc = \$&b$i\n"
    }
    append loop "  ac lin 261 0.8e9 6.0e9
  write [raw gscan.raw] v(out)
  destroy all
  let kk = \$k + 1
  set k = \"\$&kk\"
end
"
    run gscan "$circuit
[ac_options]
.control
set num_threads=1
set filetype=binary
set appendwrite
$loop.endc
" [list gscan.raw]
    set plots [::raw::read [raw gscan.raw]]
    if {[llength $plots] != 16} {
        error "sim: gscan wrote [llength $plots] plots, not 16"
    }
    set best -1
    set centres {}
    set k 0
    foreach pl $plots {
        set f [reals [::raw::vector $pl frequency]]
        set h [mags [::raw::vector $pl v(out)]]
        if {[catch {::notch::find $f $h} n]} {
            lappend centres {}
        } else {
            set c [dict get $n centre]
            lappend centres $c
            if {$best < 0 || abs($c - 2.44e9) < abs([lindex $centres $best] - 2.44e9)} {
                set best $k
            }
        }
        incr k
    }
    if {$best < 0} {
        error "sim: no g puts the notch at code 16 inside 0.8-6.0 GHz"
    }
    return [list $best $centres]
}

# The code of least gain at 2.44 GHz at trim code G, normal operation.
proc sim::best_code {g} {
    set plots [scan cscan "[frame {vemf emf 0 dc 0 ac 1}][code_sources 0 0][g_sources $g]vstore store 0 dc 0
vstrobe strobe 0 dc 0" "ac lin 1 2.44e9 2.44e9"]
    set best -1
    set gbest 1e99
    set k 0
    foreach pl $plots {
        set m [lindex [mags [::raw::vector $pl v(out)]] 0]
        if {$m < $gbest} {
            set gbest $m
            set best $k
        }
        incr k
    }
    return $best
}

# The code of the deepest notch over 1.5-3.5 GHz at trim code G, normal operation.
proc sim::deep_code {g} {
    set plots [scan qscan "[frame {vemf emf 0 dc 0 ac 1}][code_sources 0 0][g_sources $g]vstore store 0 dc 0
vstrobe strobe 0 dc 0" "ac lin 401 1.5e9 3.5e9"]
    set best -1
    set gbest 1e99
    set k 0
    foreach pl $plots {
        set m [tcl::mathfunc::min {*}[mags [::raw::vector $pl v(out)]]]
        if {$m < $gbest} {
            set gbest $m
            set best $k
        }
        incr k
    }
    return $best
}

# The whole circuit at trim code G, AC 0.8-6.0 GHz in 5 MHz steps at each of the 32 codes with
# calm at CALM (the deck notchCALM); returns a dict for each code, code 0 first: g244, the gain at
# 2.44 GHz in dB, and centre, the notch finder's centre in Hz, or the finder's message as
# no_notch where the sweep holds no notch.
proc sim::notch_scan {g calm} {
    set plots [scan notch$calm "[frame {vemf emf 0 dc 0 ac 1} {calm 0 0}]
[code_sources 0 $calm][g_sources $g]" "ac lin 1041 0.8e9 6.0e9"]
    set codes {}
    foreach pl $plots {
        set f [reals [::raw::vector $pl frequency]]
        set h [mags [::raw::vector $pl v(out)]]
        set c [dict create g244 [::notch::gain_db $f $h 2.44e9]]
        if {[catch {::notch::find $f $h} n]} {
            dict set c no_notch $n
        } else {
            dict set c centre [dict get $n centre]
        }
        lappend codes $c
    }
    return $codes
}

# The code of least gain at 2.44 GHz in a sim::notch_scan.
proc sim::least_g244 {codes} {
    set best 0
    for {set k 1} {$k < 32} {incr k} {
        if {[dict get [lindex $codes $k] g244] < [dict get [lindex $codes $best] g244]} {
            set best $k
        }
    }
    return $best
}

# Run benches/NAME.sp as a plain deck under signoff's models and cells: its title and its own
# .include lines are left out (sim::run supplies them), and each line that begins with a key of
# SUBS is replaced by that key's value. A key that begins no line is an error.
proc sim::deck {name subs {raws {}}} {
    variable cfg
    set fh [open [file join [dict get $cfg root] benches $name.sp] r]
    set lines [lrange [split [read $fh] \n] 1 end]
    close $fh
    set used [dict create]
    set body {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s} $line] || [regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        set hit 0
        dict for {key value} $subs {
            if {[string first $key $line] == 0} {
                lappend body $value
                dict set used $key 1
                set hit 1
                break
            }
        }
        if {!$hit} {
            lappend body $line
        }
    }
    foreach key [dict keys $subs] {
        if {![dict exists $used $key]} {
            error "sim: benches/$name.sp has no line that begins with '$key'"
        }
    }
    return [run $name [join $body \n] $raws]
}

# Print again each "name = number" line of a deck's log: the deck's own figures.
proc sim::log_figures {log} {
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> n v] && [string is double -strict $v]} {
            figure $n $v
        }
    }
}

# SUBS for sim::deck that set a deck's g sources (lines vg0..vg3) to trim code G.
proc sim::g_subs {g} {
    set vdd [get vdd]
    set subs [dict create]
    for {set i 0} {$i < 4} {incr i} {
        dict set subs "vg$i " "vg$i g$i 0 dc [expr {(($g >> $i) & 1) ? $vdd : 0}]"
    }
    return $subs
}

# The calibration logic in the loop: rtl/pintrap_cal.sv compiled by Icarus, co-simulated through
# d_cosim, with bridges at half of vdd and 50 ps edges. Inputs clk, rst_n, start, cmp and
# trim_cmp; outputs onto the nodes code0..code4, g0..g3, trim_int, ready, calm, tone_en, store,
# strobe, busy and done. Returns the deck lines.
proc sim::logic_lines {} {
    set dir [get dir]
    set vvp [file join $dir pintrap_cal]
    if {![file exists $vvp]} {
        exec iverilog -g2012 -o $vvp [file join [get root] rtl pintrap_cal.sv]
    }
    set vdd [get vdd]
    set half [expr {$vdd / 2.0}]
    set outs {code4 code3 code2 code1 code0 g3 g2 g1 g0 trim_int ready calm tone_en store strobe busy done}
    set d [lmap n $outs {string cat d_ $n}]
    return "aadc \[clk rst_n start cmp trim_cmp\] \[d_clk d_rst d_start d_cmp d_tcmp\] adc_in
.model adc_in adc_bridge in_low=$half in_high=$half rise_delay=1p fall_delay=1p
acal \[d_clk d_rst d_start d_cmp d_tcmp\] \[$d\] logic
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]
adac \[$d\] \[$outs\] dac_out
.model dac_out dac_bridge out_low=0 out_high=$vdd t_rise=50p t_fall=50p
rbusy busy 0 1meg
rready ready 0 1meg
"
}

# The time of the first rise of vector V through half of vdd in plot P after T0, or "".
proc sim::rise_time {p v {t0 0}} {
    set half [expr {[get vdd] / 2.0}]
    set t [::raw::vector $p time]
    set x [::raw::vector $p $v]
    for {set i 1} {$i < [llength $t]} {incr i} {
        set a [lindex $x [expr {$i - 1}]]
        set b [lindex $x $i]
        set ta [lindex $t [expr {$i - 1}]]
        if {$ta >= $t0 && $a < $half && $b >= $half} {
            return [expr {$ta + ([lindex $t $i] - $ta) * ($half - $a) / ($b - $a)}]
        }
    }
    return ""
}

# The value of a bus of logic nodes NAME0.. (N bits, bit 0 the LSB) at the end of plot P.
proc sim::bus_value {p name n} {
    set half [expr {[get vdd] / 2.0}]
    set v 0
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex [::raw::vector $p v($name$i)] end] > $half} {
            incr v [expr {1 << $i}]
        }
    }
    return $v
}

# The whole circuit with rtl/pintrap_cal.sv in the loop, as the cal bench runs it: reset falls
# away at 40 ns (the logic's reset raises trim_int at 3.6 ns, which clears the bias block, as at
# power-on), the 200 MHz clock runs, start rises at TSTART, and the 2.44 GHz tone (-15 dBm
# available, EMF 112.5 mV peak) is the EMF of the port, gated by the logic's tone_en.
# Trapezoidal, reltol 1e-4, at most 5 ps steps (Design failures, B3), KLU. The operating point
# has the logic's outputs low, so the bias block's StrongARM latch is fired with equal inputs
# until trim_int rises; .ic puts it on one side, since its balanced point held ff_cold's
# transient to 25-100 fs steps for its first 0.75 ns (Design failures W6). Returns the deck's
# lines up to its .control.
proc sim::cal_circuit {tstart} {
    set vdd [get vdd]
    return "[frame "bemf emf 0 v = v(tone_en) / $vdd * 0.1125 * sin(2 * pi * 2.44e9 * time)"]
vclk clk 0 pulse(0 $vdd 2.5n 50p 50p 2.45n 5n)
vrst rst_n 0 pwl(0 0 40n 0 40.05n $vdd)
vstart start 0 pwl(0 0 $tstart 0 [expr {$tstart + 50e-12}] $vdd)
[logic_lines]
.option method=trap reltol=1e-4 klu
.ic v(xdut.xbias.lp)=$vdd v(xdut.xbias.ln)=0
"
}

# The g that the whole circuit's trim reaches: sim::cal_circuit with start held low, run until
# ready has risen (53 cycles after reset, 303.6 ns at every corner); g is read at 306 ns.
proc sim::g_by_trim {} {
    set body "[cal_circuit 1]
.control
set num_threads=1
save v(ready) v(g0) v(g1) v(g2) v(g3)
tran 5p 306n 0 5p
set filetype=binary
write [raw trim.raw] v(ready) v(g0) v(g1) v(g2) v(g3)
.endc
"
    run trim $body {trim.raw}
    set p [::raw::plot [raw trim.raw] "Transient*"]
    if {[rise_time $p v(ready)] eq ""} {
        error "sim: the whole circuit's trim did not raise ready within 306 ns"
    }
    return [bus_value $p g 4]
}
