# Tests of the ngspice raw reader: files the tests write themselves, binary and ASCII, real
# and complex, read back whole; and the same files truncated mid-header and mid-data,
# garbled and empty, each of which must fail with an error naming the file and the fault.
package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl raw.tcl]

set tmp [makeDirectory rawfiles]

# Write a raw file in ngspice's layout. vars: names, scale first; cols: one list a variable
# (reals, or {re im} pairs when complex).
proc write_raw {file plotname complex format names cols} {
    set npts [llength [lindex $cols 0]]
    set h "Title: raw reader test\nDate: Wed Dec 23 12:00:00  2026\n"
    append h "Command: written by tests/raw.test\nPlotname: $plotname\n"
    append h "Flags: [expr {$complex ? {complex} : {real}}]\n"
    append h "No. Variables: [llength $names]\nNo. Points: $npts\nVariables:\n"
    set i 0
    foreach n $names {
        append h "\t$i\t$n\t[expr {$i == 0 ? ($complex ? {frequency} : {time}) : {voltage}}]\n"
        incr i
    }
    set fh [open $file wb]
    if {$format eq "ascii"} {
        append h "Values:\n"
        for {set p 0} {$p < $npts} {incr p} {
            append h " $p"
            foreach c $cols {
                set v [lindex $c $p]
                if {$complex} {
                    append h [format "\t%.15e,%.15e\n" {*}$v]
                } else {
                    append h [format "\t%.15e\n" $v]
                }
            }
            append h "\n"
        }
        puts -nonewline $fh $h
    } else {
        append h "Binary:\n"
        puts -nonewline $fh $h
        for {set p 0} {$p < $npts} {incr p} {
            foreach c $cols {
                set v [lindex $c $p]
                if {$complex} {
                    puts -nonewline $fh [binary format q2 $v]
                } else {
                    puts -nonewline $fh [binary format q $v]
                }
            }
        }
    }
    close $fh
}

proc slurp {file} {
    set fh [open $file rb]
    set d [read $fh]
    close $fh
    return $d
}
proc spit {file data} {
    set fh [open $file wb]
    puts -nonewline $fh $data
    close $fh
}

# the data: a transient (real) and an AC sweep (complex) of a few points
set tr_names {time v(out) v(det)}
set tr_cols {{0 1e-9 2e-9 3e-9 4e-9} {0.9 0.91 0.93 0.92 0.9} {0.5 0.52 0.55 0.56 0.56}}
set ac_names {frequency v(out)}
set ac_cols {{{1e9 0} {2e9 0} {3e9 0}} {{0.5 -0.25} {0.01 0.002} {0.7 0.3}}}
foreach fmt {ascii binary} {
    write_raw [file join $tmp tr_$fmt.raw] "Transient Analysis" 0 $fmt $tr_names $tr_cols
    write_raw [file join $tmp ac_$fmt.raw] "AC Analysis" 1 $fmt $ac_names $ac_cols
}

proc near {a b} {
    foreach x $a y $b {
        if {[llength $x] == 2} {
            if {abs([lindex $x 0] - [lindex $y 0]) > 1e-12 * (1 + abs([lindex $y 0]))} { return 0 }
            if {abs([lindex $x 1] - [lindex $y 1]) > 1e-12 * (1 + abs([lindex $y 1]))} { return 0 }
        } elseif {abs($x - $y) > 1e-12 * (1 + abs($y))} {
            return 0
        }
    }
    return [expr {[llength $a] == [llength $b]}]
}

foreach fmt {ascii binary} {
    test raw-1.1-$fmt "real transient, $fmt, read back whole" -body {
        set p [raw::plot [file join $tmp tr_$fmt.raw]]
        list [raw::names $p] [dict get $p points] [dict get $p complex] \
            [near [raw::vector $p v(det)] [lindex $tr_cols 2]] [near [raw::vector $p time] [lindex $tr_cols 0]]
    } -result {{time v(out) v(det)} 5 0 1 1}

    test raw-1.2-$fmt "complex AC sweep, $fmt, read back whole" -body {
        set p [raw::plot [file join $tmp ac_$fmt.raw] "AC*"]
        list [dict get $p complex] [near [raw::vector $p v(out)] [lindex $ac_cols 1]] \
            [near [raw::vector $p frequency] [lindex $ac_cols 0]]
    } -result {1 1 1}

    test raw-1.3-$fmt "two plots in one file, $fmt" -body {
        set f [file join $tmp two_$fmt.raw]
        spit $f "[slurp [file join $tmp tr_$fmt.raw]][slurp [file join $tmp ac_$fmt.raw]]"
        set ps [raw::read $f]
        list [llength $ps] [dict get [lindex $ps 0] plotname] [dict get [lindex $ps 1] plotname]
    } -result {2 {Transient Analysis} {AC Analysis}}
}

# Faults: every case must raise an error that names the file and the fault.
proc fault_case {name data} {
    set f [file join $::tmp $name.raw]
    spit $f $data
    return $f
}
proc cut_at {data marker {extra 0}} {
    set i [string first $marker $data]
    if {$i < 0} { error "marker '$marker' not in the data" }
    return [string range $data 0 [expr {$i + $extra - 1}]]
}

foreach fmt {ascii binary} {
    set good [slurp [file join $tmp ac_$fmt.raw]]
    set body [expr {$fmt eq "ascii" ? "Values:\n" : "Binary:\n"}]
    set at [expr {[string first $body $good] + [string length $body]}]

    test raw-2.1-$fmt "truncated mid-header, $fmt: fails" -body {
        raw::read [fault_case trunc_head_$fmt [cut_at $good "No. Points" 5]]
    } -returnCodes error -match glob -result "raw: *trunc_head_$fmt.raw: truncated in the header*"

    test raw-2.2-$fmt "truncated inside the variable list, $fmt: fails" -body {
        raw::read [fault_case trunc_vars_$fmt [cut_at $good "\t1\tv(out)"]]
    } -returnCodes error -match glob -result "raw: *trunc_vars_$fmt.raw: truncated in the header*"

    test raw-2.3-$fmt "truncated mid-data, $fmt: fails, no partial data" -body {
        set n [expr {$at + ([string length $good] - $at) * 2 / 3}]
        raw::read [fault_case trunc_data_$fmt [string range $good 0 $n]]
    } -returnCodes error -match glob -result "raw: *trunc_data_$fmt.raw: truncated in the data*"

    test raw-2.4-$fmt "cut right after the data marker, $fmt: fails" -body {
        raw::read [fault_case trunc_marker_$fmt [string range $good 0 [expr {$at - 1}]]]
    } -returnCodes error -match glob -result "raw: *trunc_marker_$fmt.raw: truncated in the data*"

    test raw-3.1-$fmt "garbled header line, $fmt: fails" -body {
        raw::read [fault_case garb_head_$fmt [string map {"No. Variables: 2" "No. Vxriab\x01es 2"} $good]]
    } -returnCodes error -match glob -result "raw: *garb_head_$fmt.raw: unparsed header line*"

    test raw-3.2-$fmt "garbled flag, $fmt: fails" -body {
        raw::read [fault_case garb_flag_$fmt [string map {"Flags: complex" "Flags: compl#x"} $good]]
    } -returnCodes error -match glob -result "raw: *garb_flag_$fmt.raw: unknown flag*"

    test raw-3.3-$fmt "bytes beyond the declared points, $fmt: fails" -body {
        raw::read [fault_case garb_tail_$fmt "$good\x13\x88garbage\x00\x01"]
    } -returnCodes error -match glob -result "raw: *garb_tail_$fmt.raw: *"

    test raw-3.4-$fmt "a point count that disagrees with the data, $fmt: fails" -body {
        raw::read [fault_case garb_count_$fmt [string map {"No. Points: 3" "No. Points: 4"} $good]]
    } -returnCodes error -match glob -result "raw: *garb_count_$fmt.raw: truncated in the data*"

    test raw-4.1-$fmt "empty file: fails" -body {
        raw::read [fault_case empty_$fmt ""]
    } -returnCodes error -match glob -result "raw: *empty_$fmt.raw: empty file"
}

test raw-3.5-ascii {garbled value token, ascii: fails} -body {
    set good [slurp [file join $tmp tr_ascii.raw]]
    raw::read [fault_case garb_val_ascii [string map {"9.300000000000000e-01" "9.3000x0000000000e-01"} $good]]
} -returnCodes error -match glob -result "raw: *garb_val_ascii.raw: bad value*"

test raw-3.6-ascii {point index out of order, ascii: fails} -body {
    set good [slurp [file join $tmp tr_ascii.raw]]
    raw::read [fault_case garb_idx_ascii [string map {"\n 2\t" "\n 7\t"} $good]]
} -returnCodes error -match glob -result "raw: *garb_idx_ascii.raw: point index*"

test raw-3.7-binary {garbled data bytes, binary: a scale out of order fails} -body {
    set good [slurp [file join $tmp tr_binary.raw]]
    set at [expr {[string first "Binary:\n" $good] + 8}]
    # overwrite the second point's time with a large value: the scale steps back after it
    set bad [string replace $good [expr {$at + 24}] [expr {$at + 31}] [binary format q 7.7e-3]]
    raw::read [fault_case garb_scale_binary $bad]
} -returnCodes error -match glob -result "raw: *garb_scale_binary.raw: the scale is not monotonic"

test raw-3.8-binary {a NaN in the data, binary: fails} -body {
    set good [slurp [file join $tmp tr_binary.raw]]
    set at [expr {[string first "Binary:\n" $good] + 8}]
    set bad [string replace $good [expr {$at + 8}] [expr {$at + 15}] [binary format q NaN]]
    raw::read [fault_case garb_nan_binary $bad]
} -returnCodes error -match glob -result "raw: *garb_nan_binary.raw: non-finite value*"

test raw-4.2 {a missing file fails} -body {
    raw::read [file join $tmp no_such.raw]
} -returnCodes error -match glob -result "raw: *no_such.raw: no such file"

# Files written by ngspice itself: the reader must agree with its own layout.
test raw-5.1 {ngspice's own binary and ASCII files of one AC run agree} -body {
    set deck [file join $tmp rc.sp]
    spit $deck "rc\nv1 a 0 dc 0 ac 1\nr1 a b 50\nc1 b 0 1p\n.control\nset num_threads=1\nac lin 11 1e9 3e9\nset filetype=ascii\nwrite [file join $tmp ng_ascii.raw] v(b)\nset filetype=binary\nwrite [file join $tmp ng_bin.raw] v(b)\ntran 10p 1n\nwrite [file join $tmp ng_tran.raw] v(b)\n.endc\n.end\n"
    exec ngspice -b $deck 2>@1
    set a [raw::vector [raw::plot [file join $tmp ng_ascii.raw]] v(b)]
    set b [raw::vector [raw::plot [file join $tmp ng_bin.raw]] v(b)]
    # |H| of the RC at 3 GHz
    set w [expr {2 * acos(-1) * 3e9}]
    set want [expr {1.0 / hypot(1, $w * 50 * 1e-12)}]
    lassign [lindex $b end] re im
    list [llength $a] [near $a $b] [expr {abs(hypot($re, $im) - $want) < 1e-9}] \
        [dict get [raw::plot [file join $tmp ng_tran.raw]] complex]
} -result {11 1 1 0}

cleanupTests
