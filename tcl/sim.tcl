# sim.tcl: run ngspice decks for the project's Tcl command benches, under signoff.
#
#   sim::setup                 -> reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD,
#                                 SIGNOFF_TEMP and the project root; fails if any is missing
#   sim::run NAME BODY         -> writes DIR/NAME.sp (title, models and cells from signoff, the
#                                 fixtures and the top level, then BODY) and runs ngspice -b on it;
#                                 fails on a non-zero exit, an error line, or a missing raw file
#                                 that BODY writes; returns the log
#   sim::figure NAME VALUE     -> prints "NAME = VALUE", the line that signoff reads
#   sim::code_bits CODE VDD    -> the five bit levels, code0 first
#   sim::code_loop FROM TO LINES -> control lines running LINES at each code, FROM..TO
#   sim::frame EMF ?CTL?       -> the circuit around the front end (supply, port, load)
#   sim::scan NAME CIRCUIT ANALYSIS -> ANALYSIS at the 32 codes; returns their plots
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
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [string match "*simulation(s) aborted*" $line]
            || [string match "*Timestep too small*" $line] || ([string match "*doAnalyses:*" $line] && ![string match "*pause requested*" $line])} {
            error "sim: $deck: '$line' (see $log)"
        }
    }
    foreach r $raws {
        if {![file exists [file join $dir $r]]} {
            error "sim: $deck wrote no [file join $dir $r] (see $log)"
        }
    }
    return $text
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
# CTL names the nodes on the front end's calm, store and strobe pins.
proc sim::frame {emf {ctl "calm store strobe"}} {
    set vdd [get vdd]
    return "vdd vdd 0 $vdd
iiref vdd iref 50u
vlo lo 0 $vdd
$emf
xport emf in 0 rf_port
xdut in out vdd 0 iref code0 code1 code2 code3 code4 $ctl cmp pintrap
xload out lo 0 mixer_load
"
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

# Run the deck NAME: CIRCUIT, then ANALYSIS at each of the 32 codes, each result written to
# NAME.raw; returns the 32 plots, code 0 first.
proc sim::scan {name circuit analysis} {
    run $name "$circuit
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
