# power: benches/power.sp at g by the AC rule (sim::g_by_ac).
set root [pwd]
source [file join $root tcl raw.tcl]
source [file join $root tcl notch.tcl]
source [file join $root tcl sim.tcl]

sim::setup
set g [lindex [sim::g_by_ac] 0]
sim::figure g $g
sim::log_figures [sim::deck power [sim::g_subs $g]]
