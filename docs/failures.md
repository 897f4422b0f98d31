# Design failures

Each failure met while building pintrap: what was seen, its cause, and the fix. Figures name the
deck that showed them; "scratch" decks are block-level runs made while designing, not kept in the
repository.

## Trap

**T1. First trap topology: centre 1.19 GHz and R_net 885 ohm at code 16, tt.** A
gyrator of L = 0.15 um devices with a PMOS transconductor on x (scratch decks of the trap's first
cut, tt and ff_cold; no series resonance at all at ss_hot and ss_cold). Cause: at L = 0.15 um the
devices' gm/gds is only 4-14, so x and y carried 0.1-0.55 mS of output conductance, which maps to
hundreds of ohms of series loss (R = g_y / (gm1 gm2)); cascodes at L = 0.15 um pushed their main
devices into triode at 1.71 V; a lvt PMOS at L = 0.35 um put 67 fF of gate on y. Fix: the topology
was replaced (see the trap cell's header): a non-inverting CS-plus-mirror notch transconductor,
current sources at L >= 0.5 um, and a feedback resistor into the notch stage's gate for loss
compensation.

**T2. Off bank units lossy.** A pull-up PFET of 0.42/0.15 um put its on-resistance in series with
the off units (0.19 mS at y at 0.5 GHz). Fix: a long, weak pull-up (l = 10 um), 0.11 mS.

**T3. ss corners aborted on a BSIM4 fatal parameter check** for switches of 1 um fingers
(w = 4, nf = 4). Fix: fingers of 2 um or more.

## Detector

**D1. det settled in 41 ns.** Two equal-impedance RC sections: the second loaded the first, giving
a dominant pole near 7 ns instead of two of about 1.7 ns. Fix: the impedance rises along the
ladder (1 kohm / 1 pF, then 2.5 kohm / 0.5 pF) and the follower runs at 100 uA instead of 40 uA:
28 ns.

**D2. det crept by 0.15-0.3 mV over 100 ns after a step.** The second gain stage's rectified DC
shift coupled through its 100 fF coupling capacitor into the follower's gate bias, whose time
constant was 60 ns. Fix: a stiffer divider (43 uA, about 10 kohm) with a 3 pF bypass: 24.2 ns at
tt (det bench, tt). Not cured at ss_hot (38.5 ns) and ss_cold (26.3 ns): open in signoff/pending.

**D3. det tail from the comparator's load.** The storage capacitors' common mode settles through
the preamplifier's load resistors, not 1/gm, and draws current from det through the 2 pF storage
capacitor. Removing the first stage's output capacitors helped in part; shrinking the follower's
coupling capacitor to 50 fF cut k_eff to 48.6 /V and was reverted.

## Comparator

**C1. Latch offset of several mV, dependent on the previous decision.** The NAND SR latch hung
directly on the StrongARM's outputs and loaded them by its state. Fix: equal inverters buffer both
outputs ahead of a NOR latch; after this, +-0.1 mV at det decides correctly at all four corners
and three mismatch seeds (scratch comparator decks).

## Benches and tools

**B1. ngspice control: `let x = a > b` wrote a file named b.** In ngspice's control language `>`
and `<` on a `let` line are redirections, so the step bench's decision flags were garbage. Fix:
the comparison operators `gt` and `lt` (conditions of `if` and `while` are expressions and are
not affected).

**B2. Loop state lost across analyses.** `let` vectors belong to the plot that was current, and
each AC analysis makes a new plot, so a best-code search kept its first values. Fix: loop state in
`set` variables (`set k = "$&kk"`).

**B3. Step bench stopped at the strobe edge, and det moved with the integration settings.** With
the trapezoidal rule, reltol 1e-3 and 20 ps steps, the step bench died at the second strobe
("timestep too small", trouble at the strobe source), and with gear at those settings the
comparator's input step det(best-2) - det(best-3) read +1.9 mV, -0.7 mV or -9.3 mV as the
settings changed (step bench, tt, with a behavioural trap standing in). Cause: the rectified
envelope at det is a small DC left by a 2.44 GHz waveform, so integration error at 20 ps steps
shows up at det, and the trapezoidal rule rings at the latch's edges. Fix: gear, reltol 1e-4 and
steps of at most 10 ps in every transient bench (-9.2 mV, against -9.9 mV at reltol 1e-5).
