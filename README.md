# pintrap

pintrap is a 3.1-4.8 GHz inductorless UWB low-noise front end on SKY130 1.8 V devices, for a
microcontroller with on-chip UWB ranging. A resistive-shunt-feedback cascode LNA drives the
mixer; a series gm-C trap (a cascode active inductor tuned by a 5-bit MIM bank) notches the
co-located 2.40-2.48 GHz Bluetooth and 802.11b/g band. A gyrator's centre drifts with process and
temperature, so at start-up the front end tunes itself: calibration logic couples a 2.44 GHz tone
into the input and searches the bank code on the sign of an envelope detector's change from one
code to the next, judged by an offset-stored comparator.

The trap's centre moves with process and temperature as gm / C, so after reset the logic first trims
the trap's gm against the 200 MHz clock: a replica of the gyrator's slices charges a MIM integrator
for a fixed number of clock cycles, the trim comparator (its offset stored) decides each trial, and
a 4-step binary search, one integration a bit, sets the trim code g (16 + g slices of the gyrator
on). In the whole circuit the trials read gm low: each one connects the newly enabled slice groups'
tail gates, in the trap as in the replica, to vbt, which has not settled when the next integration
starts (Design failures, BI19). So the trim that the cal bench runs lands on g 12 at tt, 15 at
ss_hot, 14 at ss_cold and 4 at ff_cold (the clean-clone CI named below), where the trim bench, which
leaves the trap out, lands on 8, 15, 12 and 0. Then ready rises and the search for the bank code may
start.

rst_n may rise once the bias has settled after power-up: with the supply and iref ramped from 0 over
1 us, every bias line, the trap's x and y, out and det are within 1 mV or 1 % of their operating
point 1.02 us (ff_cold) to 1.11 us (ss_cold) after the ramp starts (the start bench's settle_ns in
the clean-clone CI named below). start may follow ready, but no sooner than 6 ms after power-up: the
LNA's 10 kohm gate bias charges the board's DC block (100 nF in the specification's rf_port) with a
time constant of 1 ms, 14 % more with the resistor at its high corner, which the start bench sets
aside, and the search reads det through the LNA's bias. After done, out's 1 ns mean comes within 1 %
of its normal-mode level 67 ns (ff_cold) to 298 ns (ss_cold) after calm falls (113 ns at tt, 192 at
ss_hot: a scratch bench that runs the cal bench's circuit on to 1.4 us after reset (ss_cold's
stopped on a time step at 1.365 us and was read to there), signoff sim at the four corners on commit
c6dab40, 2026-12-25, outside CI), so the normal-mode figures below apply from 300 ns after done.

This is the trimmed, drawn pintrap: every block at transistor level, the trap drawn in Magic (DRC
and LVS in signoff) and simulated from its C-only extraction with its wiring resistance at its port,
the gm trim and the search co-simulated with the transistors (the SystemVerilog logic through
ngspice's d_cosim and Icarus). It does not yet do its main job: on the extracted trap the notch
stops below about 2.3 GHz at the typical and slow corners and half the bank's codes have none,
because the drawn wiring on the gyrator's internal nodes drives the trap's loss negative (Design
failures, T28 and T30), so rejection and the rows that rest on the notch are open. At those codes
the front end is an oscillator: after an input step out holds a limit cycle of 120-200 mV pp (the
ring bench at tt, ss_hot and ss_cold in the clean-clone CI named below; Design failures T31); a mend
of the trap that stops it at tt and ss_hot (T32, drawn in Y29) loses the blocker row at both and is
not adopted. The nf rows are met at the codes that the search reaches, far from the best code; at
the code of least gain at 2.44 GHz NF reads 6.6-7.0 dB at tt, ss_hot and ff, 85 C (Design failures,
T39). Every open item stands in `signoff/pending` with its best figure and reason, and the figures
of every corner are in [Results](doc/results.md). The real-number model, the logic's flow and the
datasheet are not built yet.

```
 bench: signal + (tone_en ? 2.44 GHz -15 dBm : 0), both as the EMF of the 50 ohm rf_port
 50 ohm --DC block-- pad (120 fF) --in--> [LNA] ---------------+--------------------> out --> mixer_load
                                 shunt-feedback cascode CS     |          |
                                 calm: input gm cut            |          +--> [DET] -----------> det
                                                             [TRAP]        RF gain stage, source
                                                 series MIM + cascode      follower, res_high_po +
                                                 active inductor to vss    MIM two-pole filter,
                                      code[4:0] -> 5-bit bank, g[3:0] -> slices   low-impedance output
 iref 50 uA, clk --> [BIAS + gm trim] --> vbn vbc vbt vbd vbp, trim_cmp             |
                                                            [CMP] <-----------------+
                                                  two-stage offset-stored preamp + StrongARM --> cmp
 clk, rst_n, start --> [pintrap_cal (SystemVerilog)] --> g[3:0], trim_int, ready, code[4:0], calm,
                               ^  ^                         tone_en, store, strobe, done
                               |  +-- trim_cmp
                               +----------------------------------------------------------- cmp
```

## Results at the typical corner

The rows of the specification and the project's own rows, at tt (1.80 V, 27 C); the view
column is signoff's, which reads 'schematic' while any block of a bench is one (lna, det, cmp
and bias are; the trap is simulated from its extraction). Every corner and mismatch sample is in [Results](doc/results.md); what is not met is in
`signoff/pending`.

<!-- results:begin -->
_Generated by tcl/results.tcl from .ci/run on a clean clone of commit 54a96e8, 8 cores (make test: signoff run signoff/trap.toml, then signoff/pintrap.toml), 2026-12-27 02:38 to 03:35 UTC, exit 0 after 3444 s; do not edit by hand._

| row | limit | tt | unit | view |
|---|---|---|---|---|
| gain | >= 8 | 15.37 | dB | schematic |
| rejection | >= 15 | -5.544 | dB | schematic |
| rejection_band | >= 10 | -6.09 | dB | schematic |
| nf | <= 6 | 4.967 | dB | schematic |
| s11 | <= -7 | -7.795 | dB | schematic |
| blocker | <= 1 | -0.2798 | dB | schematic |
| decision | >= 1 | 0 to 1 over 20 mismatch samples |  | schematic |
| ringing | <= 0.5 | 1.023 |  | schematic |
| power | <= 20 | 22.14 | mW | schematic |
| search_time | <= 400 | 353.6 | ns | schematic |
| det_settle | <= 25 | 15.62 | ns | schematic |
| rejection_stretch | >= 20 | -5.544 | dB | schematic |
| rejection_band_untrimmed | >= 10 | 0.683 | dB | schematic |
| rejection_tt | >= 15 | -5.544 | dB | schematic |
| stab_lna | >= 45 | 40.78 | deg | schematic |
| stab_det | >= 45 | 60.35 | deg | schematic |
| stab_cmp | >= 45 | 98.19 | deg | schematic |
| start | >= 1 | 1 |  | schematic |
| logic | <= 0 | 0 |  | configured |
| decision_up | >= 1 | 0 to 1 over 20 mismatch samples |  | schematic |
| code_error | <= 1 | 21 |  | schematic |
| det_bigstep | <= 0.3 | 0.033 | mV | schematic |
| det_settle_place | <= 25 | 23.26 | ns | schematic |
| tone_shift | <= 0.1 | 3 | % | schematic |
| notch_every_code | <= 0 | 16 |  | schematic |
| decision_corners | >= 1 | 0 |  | schematic |
| decision_up_corners | >= 1 | 1 |  | schematic |
| trim_centre_seeds | <= 12 | -20.44 to -5.993 over 20 mismatch samples | % | schematic |
| best_code | <= 28 | 4 |  | schematic |
| rnet_best | <= 10 | -114.4 | ohm | schematic |
| rnet_best_lo | <= 10 | -116.5 | ohm | schematic |
| tune_span | >= 20 | not measured (see signoff/pending) | | |
| model_centre | <= 1 | not measured (see signoff/pending) | | |
| search_loss | <= 1 | not measured (see signoff/pending) | | |
| logic_reset | <= 0 | not measured (see signoff/pending) | | |
| flow_setup | >= 0 | not measured (see signoff/pending) | | |
| flow_hold | >= 0 | not measured (see signoff/pending) | | |
| flow_drc | <= 0 | not measured (see signoff/pending) | | |
| flow_antenna | <= 0 | not measured (see signoff/pending) | | |
| calm_shift | <= 0.3 | not measured (see signoff/pending) | | |
| trim_centre | <= 12 | not measured (see signoff/pending) | | |
| rnet_best_hi | <= 10 | not measured (see signoff/pending) | | |
<!-- results:end -->

## Pins

| pin | dir | meaning |
|---|---|---|
| in | in | RF input at the pad (the board supplies the DC block) |
| out | out | RF output into the mixer's switch pair |
| vdd, vss | supply | 1.71-1.89 V; vss is the substrate |
| iref | in | 50 uA reference current |
| clk | in | 200 MHz clock of the logic; the gm trim integrates over its cycles |
| g0..g3 | in | the trap's gm trim code from the logic (16 + g slices on) |
| trim_int, trim_cmp | in, out | trim: reset and offset store while high; the trim comparator's decision |
| code0..code4 | in | the trap's bank code (larger code, lower centre) |
| calm | in | calibration mode: the LNA's input gm cut during the search |
| store, strobe | in | the comparator's storage and latch |
| cmp | out | 1 when det now exceeds the stored det |

## Commands

    make cal        # the gm trim and the start-up search at the typical corner
    make test       # all that CI runs: tcltests, the logic bench, the layout, both sign-offs, the pending list
    make layout     # the trap's GDS from layout/trap.tcl (Magic), in build/layout/, with its series-R estimate
    make crossings  # each block's shortest bench at the crossed corners (not in CI; figures in Results)

`make sim BENCH=tune CORNER=ss_hot` runs one bench at one corner while designing; `make logic`
runs the calibration logic's bench alone. `.ci/run` installs what the project uses and calls
`make test`.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`): it simulates every
bench at every corner and mismatch sample, checks the drawn trap's DRC and LVS, and judges each
row. Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, which CI prints; it is not a sign-off.
There are two configurations: `signoff/pintrap.toml`, the whole front end, which includes the
locked limits `signoff/pintrap.limits.toml` and simulates the trap from its extracted layout, and
`signoff/trap.toml`, the drawn trap alone (DRC, LVS and its bank ratio). `make test` runs the
trap's, then the whole front end's, each with every core, and each bench may take three times its
`minutes` (`patience = 3`): how long a bench takes follows the machine. CI needs 8 cores and about
an hour: the clean-clone run named in the results took 57 minutes on 8 cores, and the same machine
has run every bench at half that speed (Design failures W6, W7).

## Documents

- [Results](doc/results.md): every row at every corner and mismatch sample, with the run and
  view (schematic or extracted) that made it, and the crossed corners.
- [Design review](doc/design_review.rst): each finding of the reviews, its fix and what covers it.
- [Design failures](doc/failures.md): what failed on the way, its cause and its fix.

## Where things are

    cells/      lna.sp trap.sp det.sp cmp.sp bias.sp (leaf cells, one block a file), pintrap.sp (top)
    rtl/        pintrap_cal.sv, the gm trim and the start-up search;  tb/ its bench
    benches/    Tcl command benches (cal tune tone rnet trim step stab start ring blocker power)
                around their decks, det.sp and bank.sp (decks), fixtures/ (locked)
    tcl/        raw.tcl (ngspice raw reader), notch.tcl (notch finder), sim.tcl (deck runner),
                results.tcl (writes the results tables from a run)
    layout/     trap.tcl (Magic), merge.py (the extraction's parallel fingers merged for simulation),
                netcap.py (wiring capacitance by net), plot.py (the layout's PNG)
    tests/      tcltest suite (all.tcl), faults/ (deliberate test bugs that signoff plants)
    signoff/    pintrap.toml, pintrap.limits.toml (locked), trap.toml, pending
    crossings/  the crossed-corner configuration (make crossings)
    doc/        results.md, design_review.rst, failures.md, plots/
