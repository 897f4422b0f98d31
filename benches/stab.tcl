# stab: the phase margins of the LNA's shunt feedback, the detector's output follower and the
# comparator's store loops (benches/stab.sp). g by the AC rule (sim::g_by_ac), the best code by
# an AC scan at that g; the probe copies of lna, det and cmp from the cells signoff gives.
set root [pwd]
source [file join $root tcl raw.tcl]
source [file join $root tcl notch.tcl]
source [file join $root tcl sim.tcl]

# The subcircuit CELL from the netlist file PATH (and the files it includes), '+' lines joined.
proc cell_lines {path cell} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set out {}
    set in 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> inc]} {
            if {[file pathtype $inc] eq "relative"} {
                set inc [file join [file dirname $path] $inc]
            }
            if {![llength $out] && [file readable $inc]} {
                set out [cell_lines $inc $cell]
            }
            continue
        }
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} {
            set in 1
        }
        if {$in} {
            lappend out $line
            if {[regexp -nocase {^\s*\.ends} $line]} {
                return $out
            }
        }
    }
    return $out
}

# CELL renamed NAME with PORTS added; EDITS is a list of {device old new}: on that device's
# line the node OLD becomes NEW. Every device named must exist and carry OLD.
proc probe_copy {cell name ports edits} {
    set lines [cell_lines [sim::get netlist] $cell]
    if {![llength $lines]} {
        error "stab: no subcircuit $cell in [sim::get netlist]"
    }
    set done [dict create]
    set out {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $w 0] .subckt]} {
            lappend out ".subckt $name [join [lrange $w 2 end]] $ports"
            continue
        }
        if {[string equal -nocase [lindex $w 0] .ends]} {
            lappend out ".ends $name"
            continue
        }
        foreach e $edits {
            lassign $e dev old new
            if {[string equal -nocase [lindex $w 0] $dev]} {
                set hit 0
                for {set i 1} {$i < [llength $w] && ![string match *=* [lindex $w $i]]} {incr i} {
                    if {[lindex $w $i] eq $old} {
                        lset w $i $new
                        set hit 1
                    }
                }
                if {!$hit} {
                    error "stab: $cell: $dev has no node $old"
                }
                dict set done $dev 1
                set line [join $w]
            }
        }
        lappend out $line
    }
    foreach e $edits {
        if {![dict exists $done [lindex $e 0]]} {
            error "stab: $cell has no device [lindex $e 0]"
        }
    }
    return [join $out \n]
}

sim::setup
set vdd [sim::get vdd]
set g [lindex [sim::g_by_ac] 0]
sim::figure g $g
set best [sim::best_code $g]
sim::figure best_code $best

set copies [join [list \
    [probe_copy lna lna_stab rfo {{xrf out rfo}}] \
    [probe_copy det det_stab "fa fab" {{xm4b fa fab}}] \
    [probe_copy cmp cmp_stab "o1n q1n o1p q1p o2n q2n o2p q2p" {
        {xs1an o1n q1n} {xs1ap o1n q1n} {xs1bn o1p q1p} {xs1bp o1p q1p}
        {xs2an o2n q2n} {xs2ap o2n q2n} {xs2bn o2p q2p} {xs2bp o2p q2p}}]] \n]

set subs [sim::g_subs $g]
for {set i 0} {$i < 5} {incr i} {
    dict set subs "vc$i " "vc$i code$i 0 dc [expr {(($best >> $i) & 1) ? $vdd : 0}]"
}
dict set subs "* probe copies" $copies
sim::log_figures [sim::deck stab $subs]
