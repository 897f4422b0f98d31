=============
Design review
=============

The findings of the design reviews of the plan (DR-1 to DR-10 on the plan, DR-11 to DR-26 on the
trap's range after the first cut) and the six cases of the second review, DR-27 on the ringing
bench, DR-28 on the waits and trim figures that the documents give and DR-29 on the NF's reference
and corners, each with its failing case, its severity, the fix or the reason for none, the test or
run that covers it, and its status after the run named in Results. Severity: *high* breaks a binding
row of the specification; *medium* breaks a project row or a budget that a binding row rests on;
*low* costs margin or time. Open items stand in the pending list (``signoff/pending``) with their
figures.

.. list-table::
   :header-rows: 1
   :widths: 7 26 6 26 20 15

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
     - status
   * - DR-1
     - 2 pF of storage on the detector's filter node: a 100-200 ns time constant against a 30 ns window, each decision set by earlier codes
     - high
     - an output follower of at most 500 ohm drives det, which carries its own 2 pF; settling measured with the comparator attached and store high
     - row det_settle (det bench); cal.code_error
     - built; det_settle in Results
   * - DR-2
     - the calibration tone compresses the trap at the notch, moving the notch the search sees by several codes
     - high
     - calibration mode (calm) cuts the LNA's input gm; the notch device degenerated and biased at twice its peak current
     - rows calm_shift, tone_shift, code_error; the rejection rows at the searched code
     - built; calm_shift and tone_shift open (pending)
   * - DR-3
     - a bare square-law follower (k about 5 /V) and kT/C on a small node cannot resolve the bottom of the notch
     - high
     - an RF gain stage ahead of the follower (k_eff >= 50 /V), 2 pF on det, a 0.3 mV decision budget, seeded noise in the model and the cal bench
     - rows code_error, decision, decision_up; search_loss (model, issue 7)
     - built (RF gain stage, 2 pF on det); search_loss and the seeded noise not built (issue 7)
   * - DR-4
     - notch depth budgeted on the open-loop output impedance, not the closed-loop Z_th
     - high
     - budget on Z_th; R_net within its window at the best code and above -Z_th/2 at every code
     - rows rnet_best (rnet bench), ringing (ring bench)
     - built; R_net window open over the corners (pending)
   * - DR-5
     - 40 mS at 2-3 mA puts the LNA at gm/ID 13-20: too much capacitance and too little headroom
     - medium
     - gm/ID 8-10, cascode at half width, a current-reuse pfet instead of a load carrying all the current, junction areas on every drain
     - rows gain, s11 and nf at every corner
     - built; s11 open (pending), nf met at every corner in Results
   * - DR-6
     - one offset-stored preamp stage cannot reach a gain of 30 at 1.71 V
     - high
     - two cascaded res_high_po-loaded pairs of gain 5-7, each with its offset stored
     - rows decision, decision_up over 20 seeds; stab_cmp
     - built; decision and decision_up open (pending): the notch below the band (Design failures T28, T30)
   * - DR-7
     - off bank switches leave floating drains whose capacitance depends on code history
     - medium
     - a PMOS pull-up from the inverted bit holds each off drain at vdd
     - row code_error (transient search against the AC best code)
     - built; code_error open (pending)
   * - DR-8
     - the trap's noise current reaches out amplified in band
     - high
     - the notch transconductor source-degenerated, gm_eff about 3 mS
     - row nf at every corner
     - built; nf met at every corner in Results (the noise at x, 28 mS on the schematic, not measured again)
   * - DR-9
     - started from a tone-off operating point the step bench decides downward whatever the trap does
     - high
     - tone on from t = 0, a stale store from code 0 first, and the mirror case that must decide upward
     - rows decision and decision_up (step bench)
     - built; step bench
   * - DR-10
     - CI budget arithmetic, tone injection after the DC block, an L = 0.5 um mirror setting an L = 0.15 um device
     - low
     - 25 minutes on 8 cores; the tone is the port's EMF; the LNA's bias from a replica at L = 0.15 um
     - the CI run's time; the benches' sources; cells/bias.sp
     - not met: 57 minutes on 8 cores in the clean-clone run named in Results, against 25 (Design failures W4-W7)
   * - DR-11
     - R_net of -10 ohm at Z_th = 98 ohm leaves 10.1 dB over the band
     - high
     - R_net at the best code within 0 to +10 ohm at every trim code in use
     - row rnet_best (rnet bench, every corner)
     - row built; open over the corners (pending)
   * - DR-12
     - with the best code at 29-31 the step bench's codes 32 and 33 do not exist
     - high
     - the best code within 3 to 28 at every corner and seed
     - row best_code (tune bench, every corner)
     - row built; figures in Results
   * - DR-13
     - with the notch at the bank's end the first comparison sits on a flat curve
     - high
     - the gm trim keeps the natural centre within 12% of 2.44 GHz
     - row code_error at every corner; row trim_centre
     - trim built; code_error open (pending)
   * - DR-14
     - the built calibration mode carries 22 times less detector signal than the plan's 1 dB argument took
     - medium
     - a 0.15 mV decision budget or more detector gain near the notch; tone shift under 0.1%
     - rows decision, decision_up (20 seeds), tone_shift; search_loss (issue 7)
     - open: tone_shift (pending); search_loss with the model (issue 7)
   * - DR-15
     - a bank covering the physics spread of 1.75:1 costs 21 mW and noise at x
     - high
     - the gm trim against the clock instead of a wider bank
     - trim bench; row power
     - built: the gm trim (trim bench); power open (pending)
   * - DR-16
     - a continuous switched-capacitor servo has no DC operating point for .op, AC and .noise
     - high
     - the trim's result is a held digital code, a static input in every deck
     - every AC row at every corner, with g from the trim's rule or an AC scan
     - built: g is a static input; every AC deck biased
   * - DR-17
     - a servo takes microseconds to start and the search would not wait
     - medium
     - the trim runs once after reset; the logic holds start until ready
     - logic bench; cal bench (trim, then search)
     - built: the trim before ready in the logic; logic bench passes
   * - DR-18
     - a current servo through the degeneration runs out of headroom at ss_hot
     - high
     - gm moves by the number of slices on, each at its own fixed current density
     - trim bench; start bench; tune bench at ss_hot
     - built: slices at fixed density; start bench, trim bench
   * - DR-19
     - a current servo starves the notch device at ff_cold (blocker, tone)
     - high
     - as DR-18: the per-slice current never falls
     - rows blocker and tone_shift at ff_cold
     - built; blocker open (pending)
   * - DR-20
     - a bank ratio of 1.45 gives 18.4% against tune_span's 20%
     - high
     - f(0)/f(31) >= 1.55 with junction areas at every corner
     - row tune_span at every corner; the trap's own bank-ratio row
     - row built on the drawn trap (bank_ratio); open (pending)
   * - DR-21
     - trap, detector and comparator devices carried no junction areas
     - medium
     - ad/as/pd/ps on every device; the drawn trap's extraction carries its own
     - every row after the fix; LVS of the drawn trap
     - built: areas on every device; LVS of the drawn trap passes
   * - DR-22
     - one trim step of one finger moves R_net across its whole window
     - high
     - the trim switches whole slices, C_ff and R_f shares included
     - rnet bench: R_net at g - 1, g and g + 1; row rnet_best
     - built: whole slices switched; rows rnet_best_lo and rnet_best_hi open (pending)
   * - DR-23
     - fewer fingers at ff_cold leave the notch device under-biased for the tone and the blocker
     - high
     - slices sized so that the fewest in use still bias the notch device at twice its peak
     - rows blocker and tone_shift at ff_cold
     - open: blocker (pending)
   * - DR-24
     - a comparator tripping at half the test voltage, a coarse low-end step and device capacitance give -13.5% at ff_cold
     - high
     - a stored-offset comparator tripping at the test voltage itself (>= 200 mV), 4 bits, the target half a step above the centring gm
     - rows trim_centre (every corner) and trim_centre_seeds (20 seeds)
     - built: k = 1, v about 250 mV, the replica at v/4 (a departure, Design failures BI2); trim rows open (pending)
   * - DR-25
     - a start during the trim is lost, or the trim counts in search_time
     - medium
     - ready, and a latched early start served once ready rises; search_time from the start the search serves
     - logic bench: start before ready, start held from reset; cal.search_ns
     - built: ready and the latched start; logic bench passes
   * - DR-26
     - tail mirrors on the single-ended notch device remove its gm and the DC at x
     - high
     - slices switched at their gates, each with its own x and y current sources
     - start bench; trim bench at every corner
     - built: each slice group with its own x and y sources; start bench
   * - case 1
     - the calibration tone overdrives the trap's sensing transconductor: the notch the search sees moves or vanishes
     - high
     - calibration mode leaves a small share of the LNA's input on; the trap's gm1 degenerated
     - rows tone_shift and code_error
     - open: tone_shift (pending)
   * - case 2
     - the allowed calm shift of 0.3% costs up to 5 dB of search loss near a code midpoint
     - medium
     - the total centre shift, tone included, below 0.1%
     - rows calm_shift, tone_shift; search_loss (issue 7)
     - open: calm_shift, tone_shift (pending); search_loss with the model (issue 7)
   * - case 3
     - capacitance-only extraction leaves out the wiring resistance that sets notch depth
     - high
     - the layout script's series-resistance estimate from drawn squares and vias, kept under 1 ohm and carried as a resistor at the trap's port in the top cell
     - make layout (rseries); every row on the extracted trap
     - built: rseries 2.99 ohm printed by make layout (above the 1 ohm budget: it trades against wiring capacitance, Design failures Y15) and carried as rtrap in the top cell
   * - case 4
     - the noise budget omits the current source that feeds the notch transconductor
     - high
     - noise at x, the feed included, under about 5 mS
     - row nf at every corner
     - open: the trap is 43-48 % of the added noise at 3.1 GHz on the extraction; nf and nf_ff_hot are met only at the searched code, over 6 dB at the best code (Design failures T39)
   * - case 5
     - 25 ns covers a 6 dB step, not the search's larger jumps
     - medium
     - an 8-cycle store phase and a detector that recovers from large steps
     - row det_bigstep at every corner
     - built; det_bigstep in Results
   * - case 6
     - both step cases expected cmp = 1, so a circuit stuck at 1 passed
     - high
     - the mirror case in the logic's own order must answer 0
     - row decision_up (20 seeds)
     - built; decision_up open (pending)
   * - DR-27
     - the ringing bench stepped only the deepest notch, so codes with R_net below -Z_th oscillated unseen
     - high
     - every code without a notch and the least-damped one stepped, at the trim's g
     - rows ringing, det_settle_place
     - built; both open (pending)
   * - DR-28
     - no wait was given before rst_n or start, nor when rows hold after done; the trim's figures were the trim bench's
     - medium
     - the waits, and the whole circuit's trim g, in the README
     - start and cal benches
     - built
   * - DR-29
     - NF read at the run's temperature and never at ff, 85 C
     - high
     - NF at T0 = 290 K; row nf_ff_hot
     - cal bench
     - built; met only at the searched code (Design failures T39)
