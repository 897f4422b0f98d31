# Design review: status

The findings of the design review of the plan (DR-1 to DR-10) and of the second review of the
plan (cases 1 to 6, described in "A second review of the plan: the cases"), each with the bench,
row or test that shows it and its status after the sign-off run named in the README's results.
Open items are in `signoff/pending` with their figures.

| id | finding | shown by | status now |
|---|---|---|---|
| DR-1 | the detector's output cannot charge the comparator's storage | det bench (det.settle_ns, comparator attached, store high); cal.code_error | built: a PMOS flipped voltage follower drives det with its own 2 pF (its local loop holds det while the storage recovers). det_settle met at every corner (11.9-19.6 ns, clean-clone CI run of 695aa34) |
| DR-2 | the calibration tone compresses the trap at the notch | rows calm_shift, tone_shift, code_error; the rejection rows at the searched code | built: calm leaves 1/16 of the LNA's input on, the trap's gm1 is degenerated. At tt the search lands on the best code (code_error 0, 23.3 dB); tone_shift 0.63 % at tt and calm_shift at the ss corners are open |
| DR-3 | the search cannot resolve the bottom of the notch | cal.code_error; row search_loss over 20 seeds with noise | RF gain stage ahead of the follower (k_eff 52 /V at tt), 2 pF on det. The model, search_loss and the seeded noise at det are not built (pending) |
| DR-4 | notch depth budgeted on the wrong output impedance | tune.rnet_best_ohm, tune.rnet_min_ohm; ring bench | R_net measured on the trap alone at every code (+6.8 ohm at the best code at tt); ringing met at every corner |
| DR-5 | LNA capacitance and headroom against its bias point | rows gain and s11 at the ss corners; the lna bench's operating points | gain met at every corner (13.8-15.0 dB); s11 open at ss_hot and ss_cold. The lna bench runs with `make sim BENCH=lna`; signoff runs no bench that no row reads |
| DR-6 | one offset-stored stage cannot reach gain 30 at 1.71 V | rows decision and decision_up over 20 seeds | built: two offset-stored res_high_po-loaded pairs and a StrongARM; both rows met in all 20 samples |
| DR-7 | off bank switches leave floating nodes | cal.code_error (transient search against the AC best code) | built: a PMOS pull-up from the inverted bit on each off drain; code_error 0 at tt |
| DR-8 | the trap's noise is amplified in band | row nf | open: 7.7 dB at tt (the LNA alone 5.2 dB, the trap's noise conductance about 15-20 mS) |
| DR-9 | the step bench passes for the wrong reason | step bench: tone on from t = 0, a stale store from code 0 first, both directions | built |
| DR-10 | CI arithmetic, tone injection, LNA bias mirror | .ci/run time; the benches drive the tone as the port's EMF; cells/bias.sp | built: the LNA's bias is a scaled replica of its input device at L = 0.15 um; the whole sign-off takes about 4 minutes on 8 cores |
| case 1 | the tone overdrives the trap's sensing transconductor | row tone_shift; cal.code_error | held; open (listed): the search lands on the best code at tt, by a 0.055 mV step at det (the notch under the tone sits half a code low); row tone_shift 0.63 % at tt |
| case 2 | the allowed calm shift breaks the 1 dB search loss | rows calm_shift, tone_shift; search_loss (not built) | held; open (pending) |
| case 3 | C-only extraction leaves out wiring resistance | the drawn trap | held; not built yet: the rule is in the pending row of the drawn trap |
| case 4 | the noise budget omits the notch transconductor's feed | row nf | held; open (pending) |
| case 5 | 25 ns covers a 6 dB step, not the search's larger jumps | row det_bigstep; the logic's 8-cycle store phase | held; fixed: met at every corner (the detector's output is a flipped voltage follower); the model's detector settling is not built yet |
| case 6 | both step cases expect cmp = 1 | row decision_up (step.up requires cmp = 0, in the logic's order) | held; fixed: met in all 20 samples |
