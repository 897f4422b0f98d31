# blocker: benches/blocker.sp at g by the AC rule (sim::g_by_ac) and the best code (sim::best_code) at that g.
set root [pwd]
source [file join $root tcl raw.tcl]
source [file join $root tcl notch.tcl]
source [file join $root tcl sim.tcl]

sim::setup
set g [lindex [sim::g_by_ac] 0]
sim::figure g $g
set code [sim::best_code $g]
sim::log_figures [sim::deck blocker [dict merge [sim::g_subs $g] [dict create "set best = " "set best = $code"]]]
