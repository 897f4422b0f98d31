# pintrap

pintrap is a 3.1-4.8 GHz inductorless UWB low-noise front end on SKY130 1.8 V devices, for a
microcontroller with on-chip UWB ranging. A resistive-shunt-feedback cascode LNA drives the
mixer; a series gm-C trap (a cascode active inductor tuned by a 5-bit MIM bank) notches the
co-located 2.40-2.48 GHz Bluetooth and 802.11b/g band. A gyrator's centre drifts with process and
temperature, so at start-up the front end tunes itself: calibration logic couples a 2.44 GHz tone
into the input and searches the bank code on the sign of an envelope detector's change from one
code to the next, judged by an offset-stored comparator.

This is the first complete pintrap: every block at transistor level, the search running with the
transistors in the loop. It is a first cut. At the typical corner the search lands on the trap's
best code; most rows still miss at the other corners, and several are not built yet. Every open
item stands in `signoff/pending` with its best figure and reason.

```
 bench: signal + (tone_en ? 2.44 GHz -15 dBm : 0), both as the EMF of the 50 ohm rf_port
 50 ohm --DC block-- pad (120 fF) --in--> [LNA] ---------------+--------------------> out --> mixer_load
                                 shunt-feedback cascode CS     |          |
                                 calm: input gm cut            |          +--> [DET] -----------> det
                                                             [TRAP]        RF gain stage, source
                                                 series MIM + cascode      follower, res_high_po +
                                                 active inductor to vss    MIM two-pole filter,
                                                 code[4:0] -> 5-bit bank   low-impedance output
 iref 50 uA --> [BIAS] --> vbn vbc vbt vbd vbp                                       |
                                                            [CMP] <-----------------+
                                                  two-stage offset-stored preamp + StrongARM --> cmp
 clk, rst_n, start --> [pintrap_cal (SystemVerilog)] --> code[4:0], calm, tone_en, store, strobe, done
                               ^------------------------------------------------------------ cmp
```

## Results at the typical corner

The rows of the specification and the project's own rows, at tt (1.80 V, 27 C), schematic
netlists. Every corner and mismatch sample is in docs/results.md; what is not met is in
`signoff/pending`.

<!-- results:begin -->
<!-- results:end -->

## Commands

    make cal     # the start-up search at the typical corner: searched code, best code, rejection
    make test    # all that CI runs: tcltests, the logic bench, the whole sign-off, the pending list

`make sim BENCH=tune CORNER=ss_hot` runs one bench at one corner while designing; `make logic`
runs the calibration logic's bench alone. `.ci/run` installs what the project uses and calls
`make test`.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`): it simulates every
bench at every corner and mismatch sample and judges each row. Its last line is the verdict, and
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints; it is not a sign-off. The configuration is
`signoff/pintrap.toml`, which includes the locked limits `signoff/pintrap.limits.toml`.

## Where things are

    cells/      lna.sp trap.sp det.sp cmp.sp bias.sp (leaf cells, one block a file), pintrap.sp (top)
    rtl/        pintrap_cal.sv, the start-up search;  tb/ its bench
    benches/    cal.tcl tune.tcl (Tcl command benches), det step ring blocker power lna (decks),
                fixtures/ (locked)
    tcl/        raw.tcl (ngspice raw reader), notch.tcl (notch finder), sim.tcl (deck runner),
                results.tcl (writes the tables above from a run)
    tests/      tcltest suite (all.tcl)
    signoff/    pintrap.toml, pintrap.limits.toml (locked), pending
    docs/       review.md (design review status), failures.md, results.md
    doc/        design_review.rst (a second review's cases)
