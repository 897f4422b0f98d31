* pintrap: the front end, the level above the five leaf cells.
.subckt pintrap in out vdd vss iref clk g0 g1 g2 g3 trim_int trim_cmp code0 code1 code2 code3 code4 calm store strobe cmp
xbias iref clk g0 g1 g2 g3 trim_int trim_cmp vdd vss vbn vbc vbt vbd vbp bias
xlna  in out calm vdd vss vbn vbc lna
* the drawn trap's wiring resistance in its notch path (C_s, the bank's common node, the
* switches' sources), as layout/trap.tcl estimates it from drawn squares and via counts
* (rseries, printed by make layout): C-only extraction leaves it out
rtrap out outt 2.99
xtrap outt code0 code1 code2 code3 code4 g0 g1 g2 g3 vdd vss vbt trap
xdet  out det vdd vss vbd det
xcmp  det store strobe cmp vdd vss vbp cmp
.ends pintrap
