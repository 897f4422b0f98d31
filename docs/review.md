# Design review: status

The findings of the pintrap design review (DR-1 to DR-10, in the design review of the plan) and of
the second review of the plan (cases 1 to 6; see the second review's cases in doc), each with the
bench, row or test that shows it and its status after the sign-off run named in the README's
results. "Open" items are in `signoff/pending` with their figures.

| id | finding | shown by | status now |
|---|---|---|---|
| DR-1 | the detector's output cannot charge the comparator's storage | det bench (det.settle_ns, comparator attached, store high); cal.code_error | built: a PMOS output follower drives det with its own 2 pF. det_settle met at tt, open at the ss corners |
| DR-2 | the calibration tone compresses the trap at the notch | tune.calm_shift_pct (row calm_shift); cal.code_error (row code_error); the rejection rows at the searched code | built: calm cuts the LNA's input transconductance; the trap's transconductors are degenerated for the tone. See the rows' figures for their status |
| DR-3 | the search cannot resolve the bottom of the notch | cal.code_error; search_loss over 20 seeds with noise (not built) | RF gain stage ahead of the follower (k_eff about 50 /V at tt), 2 pF on det. The model and the seeded noise at det are not built (pending) |
| DR-4 | notch depth budgeted on the wrong output impedance | tune.rnet_best_ohm, tune.rnet_min_ohm; ring bench | R_net measured on the trap alone at every code; the LNA's Z_th printed by the lna bench |
| DR-5 | LNA capacitance and headroom against its bias point | cal.gain_min_db, cal.s11_max_db at the ss corners; the lna bench's operating points | built: gm/ID about 10, a PMOS bleed at out, junctions simulated (nf given) |
| DR-6 | one offset-stored stage cannot reach gain 30 at 1.71 V | step.down, step.up over 20 seeds (rows decision, decision_up) | built: two offset-stored res_high_po-loaded pairs and a StrongARM |
| DR-7 | off bank switches leave floating nodes | cal.code_error (transient search against the AC best code) | built: a PMOS pull-up from the inverted bit on each off drain |
| DR-8 | the trap's noise is amplified in band | cal.nf_max_db (row nf) | the trap's transconductors are degenerated; NF is open (see pending) |
| DR-9 | the step bench passes for the wrong reason | step bench: tone on from t = 0, a stale store from code 0 first, both directions | built |
| DR-10 | CI arithmetic, tone injection, LNA bias mirror | .ci/run time; the benches drive the tone as the port's EMF; cells/bias.sp | built: the LNA's bias is a scaled replica of its input device at L = 0.15 um |
| case 1 | the tone overdrives the trap's sensing transconductor | cal.code_error; the calm-mode tone check of the trap | see the second review's cases |
| case 2 | the allowed calm shift breaks the 1 dB search loss | tune.calm_shift_pct; search_loss (not built) | see the second review's cases |
| case 3 | C-only extraction leaves out wiring resistance | the drawn trap (not built) | not built yet: the rule is in the pending row of the drawn trap |
| case 4 | the noise budget omits the notch transconductor's feed | cal.nf_max_db | see the second review's cases |
| case 5 | 25 ns covers a 6 dB step, not the search's larger jumps | det bench (bigstep_residue_mv); the logic's store phase | see the second review's cases |
| case 6 | both step cases expect cmp = 1 | step bench, row decision_up (step.up requires cmp = 0, in the logic's order) | fixed |
