# step: one comparison step of the whole circuit (benches/step.sp) two codes above and below the
# best code. g by the AC rule (sim::g_by_ac) and the best code by an AC scan at that g, then the deck.
set root [pwd]
source [file join $root tcl raw.tcl]
source [file join $root tcl notch.tcl]
source [file join $root tcl sim.tcl]

sim::setup
set g [lindex [sim::g_by_ac] 0]
sim::figure g $g
set best [sim::best_code $g]
sim::log_figures [sim::deck step [dict merge [sim::g_subs $g] [dict create "set best = " "set best = $best"]]]
