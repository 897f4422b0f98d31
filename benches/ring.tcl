# ring: benches/ring.sp at g by the AC rule (sim::g_by_ac) and the highest-Q code (sim::deep_code) at that g.
set root [pwd]
source [file join $root tcl raw.tcl]
source [file join $root tcl notch.tcl]
source [file join $root tcl sim.tcl]

sim::setup
set g [lindex [sim::g_by_ac] 0]
sim::figure g $g
set code [sim::deep_code $g]
sim::log_figures [sim::deck ring [dict merge [sim::g_subs $g] [dict create "set qcode = " "set qcode = $code"]]]
