# raw.tcl: read ngspice raw files, binary and ASCII, real and complex.
#
#   raw::read FILE          -> list of plots, in file order
#   raw::plot FILE ?NAME?   -> the last plot, or the last whose Plotname matches NAME (glob)
#   raw::vector PLOT VAR    -> the values of VAR: reals, or {re im} pairs in a complex plot
#   raw::names PLOT         -> the variable names, the scale (time or frequency) first
#
# A plot is a dict: file, title, plotname, flags, complex (0 or 1), names, points, data
# (a dict from variable name to its values). The reader takes the whole file or nothing:
# an empty file, a header cut short, a data block with too few bytes or values, a line or
# token it cannot parse, a point index out of order and a non-finite value each raise an
# error whose message names the file and the fault, with errorcode {RAW FAULT FILE}.

namespace eval raw {
    namespace export read plot vector names
}

proc raw::Fail {file fault msg} {
    return -code error -errorcode [list RAW $fault $file] "raw: $file: $msg"
}

proc raw::read {file} {
    if {![file exists $file]} {
        Fail $file missing "no such file"
    }
    set fh [open $file rb]
    set bytes [::read $fh]
    close $fh
    if {[string length $bytes] == 0} {
        Fail $file empty "empty file"
    }
    set plots {}
    set pos 0
    set n [string length $bytes]
    while {$pos < $n} {
        lassign [ReadPlot $file $bytes $pos] plot pos
        lappend plots $plot
        # blank lines between plots are allowed, anything else must start a plot
        while {$pos < $n && [string index $bytes $pos] in {"\n" "\r" " " "\t"}} {
            incr pos
        }
    }
    return $plots
}

# Read one header line from pos; returns {line nextpos}, or fails when no newline is left.
proc raw::Line {file bytes pos what} {
    set nl [string first "\n" $bytes $pos]
    if {$nl < 0} {
        Fail $file truncated "truncated in the header ($what)"
    }
    set line [string range $bytes $pos [expr {$nl - 1}]]
    return [list [string trimright $line "\r"] [expr {$nl + 1}]]
}

proc raw::ReadPlot {file bytes pos} {
    set plot [dict create file $file title "" plotname "" flags "" complex 0 \
                  names {} points -1 data {}]
    set nvars -1
    set seen {}
    # header: key: value lines up to Variables:
    while 1 {
        lassign [Line $file $bytes $pos "before Variables"] line pos
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]} {
            Fail $file garbled "unparsed header line '[Clip $line]'"
        }
        switch -- $key {
            Title    { dict set plot title $value }
            Date     - Command - Option - Dimensions {}
            Plotname { dict set plot plotname $value }
            Flags {
                foreach f $value {
                    switch -- $f {
                        real    { dict set plot complex 0 }
                        complex { dict set plot complex 1 }
                        padded - unpadded - forward - log {}
                        default { Fail $file garbled "unknown flag '$f'" }
                    }
                }
                dict set plot flags $value
            }
            "No. Variables" {
                if {![string is integer -strict $value] || $value < 1} {
                    Fail $file garbled "bad variable count '[Clip $value]'"
                }
                set nvars $value
            }
            "No. Points" {
                if {![string is integer -strict $value] || $value < 0} {
                    Fail $file garbled "bad point count '[Clip $value]'"
                }
                dict set plot points $value
            }
            Variables {
                break
            }
            default {
                Fail $file garbled "unknown header key '[Clip $key]'"
            }
        }
        lappend seen $key
    }
    foreach need {Plotname Flags {No. Variables} {No. Points}} {
        if {$need ni $seen} {
            Fail $file garbled "header has no '$need' line"
        }
    }
    set points [dict get $plot points]
    if {$points == 0} {
        Fail $file empty "plot '[dict get $plot plotname]' has no points"
    }
    # variable list: index name type
    set names {}
    for {set i 0} {$i < $nvars} {incr i} {
        lassign [Line $file $bytes $pos "variable $i of $nvars"] line pos
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] < 3 || [lindex $f 0] ne $i} {
            Fail $file garbled "bad variable line '[Clip $line]' (expected index $i)"
        }
        set name [lindex $f 1]
        if {$name in $names} {
            Fail $file garbled "variable '$name' listed twice"
        }
        lappend names $name
    }
    dict set plot names $names
    lassign [Line $file $bytes $pos "Values or Binary"] line pos
    set complex [dict get $plot complex]
    switch -- $line {
        Values: {
            lassign [ReadAscii $file $bytes $pos $names $points $complex] data pos
        }
        Binary: {
            lassign [ReadBinary $file $bytes $pos $names $points $complex] data pos
        }
        default {
            Fail $file garbled "expected 'Values:' or 'Binary:' after $nvars variables, got '[Clip $line]'"
        }
    }
    CheckScale $file [dict get $data [lindex $names 0]] $complex
    dict set plot data $data
    return [list $plot $pos]
}

proc raw::ReadAscii {file bytes pos names points complex} {
    # the block ends where the next plot's Title line starts, or at the end of the file
    set end [string first "\nTitle:" $bytes $pos]
    if {$end < 0} {
        set end [string length $bytes]
    }
    set tokens [regexp -all -inline {\S+} [string range $bytes $pos [expr {$end - 1}]]]
    set nvars [llength $names]
    set need [expr {$points * ($nvars + 1)}]
    if {[llength $tokens] < $need} {
        Fail $file truncated "truncated in the data: [llength $tokens] of $need values and indices"
    }
    if {[llength $tokens] > $need} {
        Fail $file garbled "[expr {[llength $tokens] - $need}] values beyond the $points points declared"
    }
    set cols [lrepeat $nvars {}]
    set k 0
    for {set p 0} {$p < $points} {incr p} {
        if {[lindex $tokens $k] ne $p} {
            Fail $file garbled "point index '[Clip [lindex $tokens $k]]' where $p was due"
        }
        incr k
        for {set v 0} {$v < $nvars} {incr v} {
            set t [lindex $tokens $k]
            incr k
            if {$complex} {
                set parts [split $t ,]
                if {[llength $parts] != 2 || ![Finite [lindex $parts 0]] || ![Finite [lindex $parts 1]]} {
                    Fail $file garbled "bad complex value '[Clip $t]' at point $p of '[lindex $names $v]'"
                }
                lset cols $v end+1 [list [expr {double([lindex $parts 0])}] [expr {double([lindex $parts 1])}]]
            } else {
                if {![Finite $t]} {
                    Fail $file garbled "bad value '[Clip $t]' at point $p of '[lindex $names $v]'"
                }
                lset cols $v end+1 [expr {double($t)}]
            }
        }
    }
    set data [dict create]
    foreach name $names col $cols {
        dict set data $name $col
    }
    return [list $data $end]
}

proc raw::ReadBinary {file bytes pos names points complex} {
    set nvars [llength $names]
    set per [expr {$complex ? 2 : 1}]
    set count [expr {$points * $nvars * $per}]
    set need [expr {8 * $count}]
    set have [expr {[string length $bytes] - $pos}]
    if {$have < $need} {
        Fail $file truncated "truncated in the data: $have of $need bytes"
    }
    binary scan $bytes @${pos}q$count vals
    set end [expr {$pos + $need}]
    set cols [lrepeat $nvars {}]
    set k 0
    for {set p 0} {$p < $points} {incr p} {
        for {set v 0} {$v < $nvars} {incr v} {
            if {$complex} {
                set re [lindex $vals $k]
                set im [lindex $vals [expr {$k + 1}]]
                incr k 2
                if {![Finite $re] || ![Finite $im]} {
                    Fail $file garbled "non-finite value at point $p of '[lindex $names $v]'"
                }
                lset cols $v end+1 [list $re $im]
            } else {
                set x [lindex $vals $k]
                incr k
                if {![Finite $x]} {
                    Fail $file garbled "non-finite value at point $p of '[lindex $names $v]'"
                }
                lset cols $v end+1 $x
            }
        }
    }
    set data [dict create]
    foreach name $names col $cols {
        dict set data $name $col
    }
    return [list $data $end]
}

# The scale (time, frequency or sweep) runs one way; a block read out of step does not.
proc raw::CheckScale {file col complex} {
    set up 0
    set down 0
    set prev ""
    foreach x $col {
        if {$complex} {
            set x [lindex $x 0]
        }
        if {$prev ne ""} {
            if {$x > $prev} { set up 1 }
            if {$x < $prev} { set down 1 }
        }
        set prev $x
    }
    if {$up && $down} {
        Fail $file garbled "the scale is not monotonic"
    }
}

proc raw::Finite {x} {
    if {![string is double -strict $x]} {
        return 0
    }
    if {[string match -nocase *nan* $x] || [string match -nocase *inf* $x]} {
        return 0
    }
    # a double that overflowed to infinity in scanning is no value either
    return [expr {abs(double($x)) < 1e300}]
}

proc raw::Clip {s} {
    set s [string map {"\n" " " "\r" " " "\0" "?"} $s]
    if {[string length $s] > 40} {
        set s "[string range $s 0 39]..."
    }
    # show control bytes of a garbled file as '?'
    regsub -all {[^\x20-\x7e]} $s ? s
    return $s
}

proc raw::plot {file {name *}} {
    set found {}
    foreach p [read $file] {
        if {[string match -nocase $name [dict get $p plotname]]} {
            set found $p
        }
    }
    if {$found eq ""} {
        Fail $file noplot "no plot named '$name'"
    }
    return $found
}

proc raw::names {plot} {
    return [dict get $plot names]
}

proc raw::vector {plot var} {
    set data [dict get $plot data]
    if {![dict exists $data $var]} {
        # ngspice may write v(x) or x, and folds case
        foreach n [dict keys $data] {
            if {[string equal -nocase $n $var] || [string equal -nocase $n "v($var)"]} {
                return [dict get $data $n]
            }
        }
        Fail [dict get $plot file] novar "no variable '$var' in plot '[dict get $plot plotname]'"
    }
    return [dict get $data $var]
}
