.. ============================================================================
.. failures.rst    design failures met and their fixes
.. ============================================================================

Bidrel design failures
======================

Each failure met while the blocks were designed is kept below with its cause and
its fix. The runs named are single-corner runs of ``signoff sim`` on the
schematic unless stated otherwise.


1. Comparator input pair in weak inversion
------------------------------------------

With its gates at vcm = 0.6 V, a low-Vt input pair (nfet_01v8_lvt) ran at
0.14 uA/um at ss, -40 C, an inversion coefficient near 0.06. Its Id/gm, which
sets the trim's input-referred strength, spread from 35.6 mV (ss, -40 C) to
74.9 mV (ff, 85 C), a ratio of 2.1 against the 1.8 allowed. A PMOS pair was
worse (5.2). The pair is now the native nfet_03v3_nvt at W = 4 um, L = 0.5 um,
whose Id/gm runs from 0.40 V to 0.60 V over the five corners, a ratio of 1.5.
Its negative threshold lets the tail rise to about 1 V in reset, which adds
kickback (item 4).
The figures of this item come from operating-point runs of the pair alone
at the five corners on the kit's models (schematic), made while it was sized
and not kept as a bench.

2. Hysteresis from the SR latch
-------------------------------

A NAND SR latch placed directly on outp and outn loaded the two nodes by its
own state, and the trip point moved by several millivolts with the previous
decision. Two inverters now separate the StrongARM outputs from a NOR latch,
so each node sees one fixed gate.

3. Trip points from default tolerances
--------------------------------------

The first trim runs used ngspice's default tolerances and time step, and the
trip point of a code moved by millivolts with the step size. The trim and
decision benches set reltol = 1e-5, abstol = 1e-15, vntol = 1e-8 and a 5 ps
step, where the trip point no longer moves.

4. Systematic offset from kickback
----------------------------------

When clk_cmp rises, the tail falls from about 1 V and the pair's gate
capacitance pulls both plates down. The same charge moves the 0.51 pF
reference plate four times as far as the 2.05 pF top plate, so the comparator
saw about 6 mV more than was applied, and the trim range was off centre by
that much (-36.9 mV to +25.1 mV at ss, -40 C). A fixed MOS capacitor on node
P (now W = 1.29 um, about 3.1 bank units) moves the trip point back, and
because the capacitor and the kickback both scale with the pair's Id/gm, the
correction holds over corners: the raw trip point at code 16 is +0.16 mV at
ss, -40 C and +2.5 mV at ff, 85 C (item 7, attempt 5).

5. Weak trim drivers
--------------------

With minimum inverters on every bit, node P dragged the channel of the
16-unit bank along as it fell, and the step from code 15 to code 16 was 1.0 mV
at ff, 85 C against about 3.4 mV elsewhere. The drivers are now sized with the
bit weight (NMOS 4 um for bit 4).

6. Trim bench reloaded the kit on every run
-------------------------------------------

The first trim bench changed the input with ``alterparam`` and ``reset``,
which reloads the whole kit each time, and a run took 14 minutes. It now
alters the sources' values and runs in about 3 minutes at nominal. A
mismatch sample, which the specification judges on its raw offset alone,
bisects code 16 only and takes about 10 seconds.

7. Trim reach against trim step
-------------------------------

The reach of +-30 mV at ss, -40 C and the largest step of 3.6 mV at ff, 85 C
pull against each other: the trim's input-referred strength is 1.78 times
larger at ff, 85 C than at ss, -40 C (the pair's Id/gm alone spreads by 1.5,
and the MOS bank's capacitance swing adds the rest). A span of 60 mV over 31
steps at ss, -40 C is 1.94 mV a step, so 3.45 mV at ff, 85 C on average, and
the logarithmic end steps add 2 to 3 percent. Three attempts, each run with
``signoff sim signoff/bidrel.toml trim --samples 0`` on the schematic
(low / high / largest step, mV):

- Attempt 1, minimum drivers, no fixed capacitor: ss, -40 C -36.9 / +25.1 /
  2.39; ff, 85 C -60.8 / +45.5 / 3.58. Off centre by the kickback (item 4),
  so the high reach failed; the step from code 15 to 16 was 1.0 mV (item 5).
- Attempt 2, drivers sized with the bit weight, four fixed minimum units on P:
  ss, -40 C -27.4 / +33.3 / 2.02; ff, 85 C -48.3 / +61.3 / 3.61. Over
  corrected by about 3 mV, so the low reach failed, and the step was 0.01 mV
  over.
- Attempt 3, one fixed capacitor of 2.6 units: ss, -40 C -30.36 / +30.47 /
  2.05; ss, 85 C -38.1 / +38.9 / 2.58; tt -43.2 / +44.8 / 3.02; ff, -40 C
  -46.5 / +49.0 / 3.17; ff, 85 C -53.3 / +56.7 / 3.64. The reach is met, the
  step misses by 0.04 mV at ff, 85 C.

Two further attempts followed the neutralisation of item 10, which moved
the trip points:

- Attempt 4, neutralisation added, bank as in attempt 3: ss, -40 C -30.55 /
  +28.68 / 1.98; ff, 85 C -53.1 / +54.5 / 3.55. The step is met, the high
  reach missed by 1.3 mV: the centre moved by -0.94 mV and the span fell to
  59.2 mV.
- Attempt 5, integration capacitors 5.8 um wide instead of 6, fixed
  capacitor 1.29 um: ss, -40 C -30.16 / +30.45 / 2.02; ss, 85 C -37.5 /
  +38.9 / 2.55; tt -42.7 / +45.3 / 2.92; ff, -40 C -46.3 / +49.8 / 3.20;
  ff, 85 C -52.6 / +57.5 / 3.64. The reach is met, the step misses by
  0.04 mV.

Each attempt that met one row missed the other by a few hundredths of the
limit, so the trim strength's spread over corners, not the bank's size, is
what stands in the way. The design keeps attempt 5, which meets the
specification's reach, and the step row stays in ``signoff/pending`` with
3.64 mV. A trim whose strength does not follow Vt (a bank of MIM units
behind switches) is the next candidate.

8. Wrong decisions in the whole-converter benches
-------------------------------------------------

At tt the first dc_codes run returned 41 for 37, 77 for 73, 132 for 128 and
113 for 109. Saved waveforms showed the comparator keeping bit 3 of the 37
conversion with the top plate 11.8 mV above the reference plate, and bit 0
with 16.4 mV, while its calibrated trip point was within 0.3 mV of zero. The
dc_codes and offset decks ran with a 200 ps largest time step, too coarse for
the latch's integration of a few fC; with 50 ps the same decisions come out
right and the conversions are exact. Both decks now step at 50 ps at most
(about 1.5 times the run time).

9. Time step too small at the end of a trim run
-----------------------------------------------

At ss, -40 C one run of the trim bisection stopped with "timestep too small"
on the tail node at its last time point, which had no capacitance of its own
besides the device junctions. The tail now carries its estimated wire load,
2 fF, and the runs finish.

10. Hysteresis of the comparator
--------------------------------

With the first full run, the residual offset reached 2.64 mV at ff, -40 C
(sample 2), above the 2.5 mV limit, and most residuals were positive. The
offset bench's staircase always rises. The deck of that run at tt, sample 2,
was run again on its own with the staircase falling instead: the trip point
read 0.36 mV against 1.77 mV rising, so it followed the previous decisions
by about 0.7 mV either way. The side that resolves pulls its drain to 0
through the input device's gate-drain capacitance, which is larger in
triode than on the way back up in reset, so each decision left a charge on
its floating plate that depended on the decision. Half-width native
capacitors from each plate to the opposite drain now take the same charge
when the other side resolves. The same pair of runs then read 0.28 mV rising
and 0.33 mV falling.

11. Input switch span at ss, -40 C
----------------------------------

The input transmission gate's resistance spread by 51.9 ohm over 0 to 1.2 V
at ss, 1.62 V, -40 C, against 50 ohm. Both of its devices are now 10% wider,
with the same ratio, and the span is 46.3 ohm (``signoff sim
signoff/bidrel.toml input_switch``). The sampling settling error at ss stays
below 0.004 LSB.


12. Input pair in strong inversion, not near an inversion coefficient of 1
--------------------------------------------------------------------------

The plan sizes the pair for an inversion coefficient near 1 at ss, -40 C. A
DC sweep of one native device (4 / 0.5 um, drain at 1 V, source at 0 V) with
the kit's models, a one-off deck not kept as a bench, gives gm/Id =
2.41 /V at a gate of 0.6 V against a weak-inversion peak of 46.4 /V at ss,
-40 C, and 1.68 /V against 23.6 /V at ff, 85 C: strong inversion, an
inversion coefficient of a few hundred by the EKV relation. The cause is
the native device's threshold near 0 V under gates held at vcm = 0.6 V; the
comparator's comment and the review table had said the coefficient was near
1. The pair is kept, because the two things that the rule is for are met:
Id/gm spreads from 0.41 V to 0.59 V (1.43), under the 1.8 allowed, and the
decision takes 0.98 ns at ss, 85 C against 3 ns (whole signoff run of CI on
2026-12-25, schematic). The comment and the table now say strong inversion.
A pair whose threshold sits near vcm at ss, -40 C is the way to the plan's
coefficient, and it would have to keep the spread within 1.8.
