=====================================
A second review of the plan: the cases
=====================================

Six cases were found by reading the plan and the specification, without simulation. Each was
checked here with the shortest simulation that shows it, where the part exists; each entry says
what was run, what it showed, and what the project does about it. The status of every case is
also in the review table (Design review: status). Cases that did not hold for the plan would be
marked so; all six held.

1. The calibration tone overdrives the trap's sensing transconductor
---------------------------------------------------------------------

Held. Under the -15 dBm tone with the LNA in calibration mode, the trap's node x carries a few
hundred millivolts. The first trap that met its small-signal targets at tt had an undegenerated
nfet pair as its sensing transconductor; in a whole-circuit transient in calibration mode the
peak-to-peak at out rose monotonically with the code (77, 136, 172, 192 mV at codes 4, 8, 12, 16)
while the small-signal best code was 12, and the transistor-level search ended at code 1. The
notch under the tone was not shifted by a few per cent: it was gone.

What the project does: the LNA's calibration mode leaves one sixteenth of its input fingers on
(at the suggested gm/8 the search still ended three codes low, on code 9 against 12), with a
switched shunt that keeps out's DC and Z_th; the trap's gm1 pair is degenerated (34 ohm a side)
and its x source carries 1.6 mA. The tune bench now measures the notch under the tone by
stepping the tone across it in calibration mode (row tone_shift, 0.1 %): 0.63 % at tt, half a
code. The transistor-level search lands on the best code there (row code_error, 0;
23.3 dB of rejection), but its step from code 9 to 10 moved det by only 0.055 mV in the CI run
of commit 695aa34, because the notch under the tone sits between those codes; code 9 would give
15.4 dB. The detector's RF gain was not raised by 6 dB: its designer found that the load
resistors' drop or a third stage costs the headroom and settling it has at 1.71 V; the
comparator still decides the smaller steps at tt over 20 mismatch samples. The other corners
are open in signoff/pending.

2. The allowed calm shift breaks the 1 dB search loss
------------------------------------------------------

Held, as arithmetic: the plan's own numbers (a 1.3 % step, Z0 = 450 ohm, R_net = 3 ohm) give a
5 dB loss for a 0.3 % shift when the notch lies near the midpoint of two codes, and about 2 dB for
0.1 %. The project's calm_shift row (0.3 %) bounds the small-signal shift only; the shift under
the tone is what the search sees, and it is judged through code_error and the rejection rows.
The search_loss row, which samples notch positions over 20 seeds on the model, is not built yet
(the real-number model is pending); the rule that the total centre shift, tone included, stays
under 0.1 % is in its pending row.

3. Capacitance-only extraction leaves out the wiring resistance that sets notch depth
--------------------------------------------------------------------------------------

Held for the plan's drawn trap, which is not built yet. The rule is in the pending row of the
drawn trap: extract it with resistance as well as capacitance (parasitics = "rc"), or keep
explicit series resistors, computed from the layout, in the series-capacitor and bank paths.

4. The noise budget omits the current source that feeds the notch transconductor
---------------------------------------------------------------------------------

Held. The trap's notch transconductor needs a DC feed at x, since the series MIM blocks DC; that
source's noise at x is amplified in band like the gyrator's own. In this trap the notch
device M3 and its pfet source at x make that noise; the trap's designer estimates 15-20 mS of
noise conductance at x against the 5 mS the case asks for. With the LNA alone at about 5.2 dB
NF at tt, the front end's NF is 7.7 dB at tt (row nf, 6 dB); the figures are in
signoff/pending. The remaining noise is an open item.

5. 25 ns settling covers a 6 dB step, but the search stores after much larger jumps
-----------------------------------------------------------------------------------

Held. At tt the detector, loaded by the comparator with store high, was 3.2 mV from its final
value 25 ns after the tone at out fell from 90 to 6 mV peak, and 1.4 mV after 40 ns, against a
decision budget of 0.3 mV. The calibration logic's store phase is now 8 cycles (40 ns) and its
compare phase 5 (25 ns): 72 cycles, 360 ns, inside the 400 ns search_time row. The detector's
follower bias was made low-impedance, and its output stage became a flipped voltage follower so
that the comparator's storage, recovering, no longer drags det; the det bench prints the
residue 40 ns after such a step (row det_bigstep, 0.3 mV), met at every corner, 0.22 mV at
ss_cold the largest (every corner in Results, from the CI run of 695aa34). The model's detector settling belongs
to the model, which is not built yet (pending).

6. Both cases of the step bench expect cmp = 1
-----------------------------------------------

Held for the bench as first specified. The mirror case now runs in the logic's own order: store
at best-3, compare best-2, and the comparator must answer 0 (decide upward). step.up prints 1 only
then; the project's row decision_up holds it at every corner and over the 20 mismatch samples,
beside the locked decision row, so a circuit pushed towards 1 fails one of the two.
