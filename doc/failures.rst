.. ============================================================================
.. failures.rst    design failures met and their fixes
.. ============================================================================

Bidrel design failures
======================

Each failure met while the blocks were designed is kept below with its cause
and its fix. The runs named are single-corner runs of ``signoff sim`` on the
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
comparator's comment and the review table had said the coefficient was
near 1. The pair is kept, because the two things that the rule is for are met:
Id/gm spreads from 0.41 V to 0.59 V (1.43), under the 1.8 allowed, and the
decision takes 0.98 ns at ss, 85 C against 3 ns (whole signoff run of CI on
2026-12-25, schematic). The comment and the table now say strong inversion.
A pair whose threshold sits near vcm at ss, -40 C is the way to the plan's
coefficient, and it would have to keep the spread within 1.8.


13. Trim reach on the array's plates
------------------------------------

The trim, decision and noise benches loaded the comparator with ideal
capacitors of 2.05 pF and 0.51 pF. They now load it with cap_array and the
open top_switch, placed right after the comparator so that a seed draws the
same part as in the converter, with the bottom plates as in calibration (b7 on
vref, the rest on vss) through their switches' on resistance. The open top
switch leaks against the 1 Mohm that sets each plate, so the trip points are
now read on the plates rather than on the sources. On these loads the varactor
bank of item 7 read -42.10 / +45.94 mV with a largest step of 2.91 mV at tt
(the new trim bench, run directly in ngspice with the signoff header of tt,
not through ``signoff sim``). At ss, -40 C, with the ideal capacitors replaced
by 256 and 64 kit MIM units, the same bank read -29.16 / +31.48 mV, so the low
reach missed the 30 mV required.


14. Trim bank of fixed capacitors
---------------------------------

The MOS-varactor bank's own capacitance swing added 1.25 to the spread of the
trim strength from ss, -40 C to ff, 85 C. It is replaced by units of the
kit's vpp cell of 1.8 um (0.78 fF), switched by PMOS devices, and the
integration capacitance by vpp cells of 4.4 um of the same kind. Every
figure below is low / high / largest step (mV) from the trim bench (or a
three-code version of it) run directly in ngspice with the signoff header of
the corner, on the schematic.

- Attempt 1, unit in series with a PMOS switch on the node, 10 integration
  cells a node: ss, -40 C beyond -90 / +90 (the search's range). The switch's
  own channel doubles the unit's swing to about 1.3 fF.
- Attempt 2, unit from the node to x with the switch from x to vdd, 10 cells:
  ss, -40 C -75.7 / +66.1. Still twice as strong as needed.
- Attempt 3, a second vpp cell from x to vss, which puts the unit in series
  with it when off (swing about 0.34 fF), 12 cells: ss, -40 C -39.4 / +28.1,
  5.6 mV off centre from the kickback of the unequal plates.
- Attempt 4, 11 cells and two units always on at P: ss, -40 C -35.74 /
  +35.66 / 2.32; ff, 85 C -50.43 / +47.30 / 3.33. Decision 1.07 ns at ss,
  -40 C and 1.19 ns at ss, 85 C. This design is kept. Through ``signoff
  sim`` of the trim bench it reads ss, -40 C -35.74 / +35.68 / 2.32;
  ss, 85 C -41.99 / +42.40 / 2.74; tt -43.78 / +42.57 / 2.80; ff, -40 C
  -44.45 / +41.35 / 2.85; ff, 85 C -50.49 / +47.32 / 3.27.
- Attempt 5, as attempt 4 with a 1.5 um tail: the trip point of code 0 moved
  by 3.1 % for vcm + 30 mV at ff, 85 C against 2.8 %, because the pair's
  overdrive falls. Not kept.
- Attempt 6, two vpp cells for each capacitor of a unit and 22 cells: ss,
  -40 C -40.3 / +40.6; ff, 85 C -60.2 / +58.0; decision 1.80 ns at ss, 85 C.
  The ratio follows the cap setting less (ss, -40 C at cap low -40.5 /
  +36.5), but the spread over the five corners grows from 1.37 to 1.46
  because the cap setting at ff no longer offsets part of the pair's, and the
  decision is slower. Not kept.

With attempt 4, the crossings read -34.3 / +29.7 at ss, -40 C with cap low
and -53.4 / +56.0 at ff, 85 C with cap high (three codes only): the MOS
capacitance on P and Q, about a sixth of each node, keeps the ratio from
following the cap setting fully, and the kickback offset grows by about
2 mV at cap low.


15. Trip point against common mode at the far codes
---------------------------------------------------

With the bank of item 14 the trim bench's residual bound read 2.78 (ss,
-40 C), 3.26 (ss, 85 C), 3.20 (tt), 3.22 (ff, -40 C) and 3.53 mV (ff, 85 C)
against 2.5 mV, worst at code 31 at every corner. The trim strength follows
the pair's Id/gm, and with the 4 um tail in triode (its drain near 0.15 V)
the tail node follows only about a sixth of a common-mode step. A probe
transient at code 16 (Id and gm of the input device read where P has fallen
by 0.25 V) gives an Id/gm that rises by 3.3 % at ff, 85 C and 4.0 % at ss,
-40 C for vcm + 30 mV.

Three designs were tried. Every figure below was run directly in ngspice with
the signoff header of the corner (a copy of the header that ``signoff sim``
writes), on the schematic. Four decks were used: the trim bench, a three-code
version of it (codes 0, 16 and 31), a ten-search version (codes 0, 15, 16 and
31 at vcm, codes 0, 16 and 31 at vcm + 30 mV and vcm - 30 mV) and the decision
bench. The table below gives low / high / largest step, the movement over vcm
+30 / -30 mV at codes 0, 16 and 31, and the bound, in mV.

=========  =========  ========================  =============  =============  =============  =======
Design     Corner     Low / high / step         Code 0         Code 16        Code 31        Bound
=========  =========  ========================  =============  =============  =============  =======
item 14    ss, -40 C  -35.74 / +35.68 / 2.32    -1.29 / +1.32  +0.11 / n.m.   +1.44 / n.m.   2.78
item 14    ff, 85 C   -50.49 / +47.32 / 3.27    -1.41 / +1.45  +0.03 / n.m.   +1.53 / n.m.   3.53
1          ss, -40 C  -33.78 / +33.68 / n.m.    n.m.           n.m.           n.m.           n.m.
1          ff, 85 C   -47.52 / +42.66 / >=2.92  -1.10 / +1.14  +0.20 / -0.24  +1.43 / -1.49  >2.95
2          ss, -40 C  -37.45 / +34.94 / >=2.33  -0.42 / +0.41  +0.10 / -0.09  +0.55 / -0.56  >1.73
2          ff, 85 C   -55.91 / +47.38 / >=3.34  -0.49 / +0.53  +0.14 / -0.16  +0.71 / -0.72  >2.39
3          ss, -40 C  -35.72 / +37.85 / 2.40    -0.38 / +0.37  +0.13 / -0.14  +0.61 / -0.59  1.91
3          ff, 85 C   -39.96 / +36.17 / 2.53    -0.24 / +0.26  +0.14 / -0.14  +0.54 / -0.61  2.05
=========  =========  ========================  =============  =============  =============  =======

The figures of the design of item 14 other than its movements are from
``signoff sim`` of the trim bench, and its movements are from a first run of
the ten-search deck that made no search at vcm - 30 mV for codes 16 and 31
(n.m. is not measured). Where
only codes 15 and 16 were measured, the largest step is at least their step,
and the bound is given before the noise allowance as a lower limit.

- Attempt 1, a pair nearer moderate inversion: native 8 / 0.5 um pair with
  4 / 0.5 um neutralisation, the 4 um tail, 7 integration cells a node and
  three fixed units. Id/gm falls to 0.36 V at ss, -40 C and 0.56 V at ff,
  85 C, but the tail is still in triode and Id/gm still rises by 3.6 % and
  3.4 % for vcm + 30 mV. The bound at ff, 85 C is at least 1.46 + 1.49 =
  2.95 mV before the noise allowance. Not kept.
- Attempt 2, a tail whose current depends less on vcm: 12 / 0.5 um pair with
  6 / 0.5 um neutralisation and a 1.5 um tail, which stays in saturation
  through the integration (drain 0.46 to 0.58 V at mid-integration against a
  Vdsat of 0.27 to 0.43 V). Id/gm rises by 0.8 % and 0.9 % for vcm + 30 mV,
  but falls to 0.12 V at ss, -40 C and 0.21 V at ff, 85 C (spread 1.71), so
  every bank unit holds two vpp cells on each side and only one integration
  cell a node is left, with six fixed units. The movement falls to a third,
  but the step at ff, 85 C grows to at least 3.34 mV, because the node is
  now mostly the bank's vpp cells and the cap setting no longer offsets the
  pair's spread. The bound at ff, 85 C is at least 1.67 + 0.72 = 2.39 mV
  before a noise allowance of about 0.18 mV. Not kept.
- Attempt 3, trim capacitance that does not follow the cap setting: as
  attempt 2 with both capacitors from each unit node to vss made of NMOS
  gates (0.42 / 0.3 um), no integration cells and seven fixed units. The
  off unit then follows the cap setting more steeply than the vpp cells
  alone, which takes out most of the pair's spread between ss, -40 C and
  ff, 85 C. This design meets the bound at every corner (table below).

The trim bench on attempt 3 reads the figures below. Every code is within
2.5 mV at every corner, and the bound is worst at code 31.

=========  =======================  ========  ==========  ==========
Corner     Low / high / step (mV)   Raw (mV)  Noise (uV)  Bound (mV)
=========  =======================  ========  ==========  ==========
ss, -40 C  -35.72 / +37.85 / 2.40   +0.93     181         1.91
ss, 85 C   -43.13 / +46.74 / 2.93   +1.62     254         2.45
tt         -39.64 / +39.95 / 2.60   +0.03     256         2.06
ff, -40 C  -34.12 / +31.19 / 2.17   -1.55     256         1.76
ff, 85 C   -39.96 / +36.17 / 2.53   -2.01     340         2.05
=========  =======================  ========  ==========  ==========

The decision takes 0.87 ns at ss, -40 C and 0.99 ns at ss, 85 C (decision
bench). The pair's Id/gm is 0.122 V at ss, -40 C, 0.163 V at tt and 0.208 V
at ff, 85 C, a spread of 1.70. Three margins are small. The bound at ss,
85 C is 0.05 mV under 2.5 mV, which is less than the 0.1 mV to which a trip
point is known (item 18). The high reach at ff, -40 C is 1.2 mV over 30 mV
on the schematic, and the extracted P and Q capacitance will lower it. The
raw offset moves from -2.0 mV at ff, 85 C to +1.6 mV at ss, 85 C, so the
fixed units cannot centre every corner at once.

A variant with one vpp cell and one NMOS gate from each unit node to vss
read -45.04 / +48.93 / 3.08 and a bound of 2.55 mV at ss, 85 C (and -40.62 /
+38.56 / 2.60, bound 2.09 at ff, -40 C), so it was not kept.

The metastable bench fails on attempt 3 at ss, -40 C with "trip point above
the fine window". The trip point after a kicked first decision lies 0.39 mV
from the single-decision trip point (2.07 mV), beyond the bench's +-0.3 mV
fine window. On the kept design it lies 0.18 mV away. Attempt 2 fails the
same way, so the wider pair and the saturated tail are the cause, not the
MOS capacitors. A copy of the bench with a +-3 mV window reads 2.247 and
2.457 mV after a 0 and a 1 (the same 0.21 mV apart as on the kept design),
an overlap of 0 ps and a settling of 2.16 ns. Both trip points move by
about 0.28 mV on the second clock, which points at more kickback charge from
the wider pair left on the plates. It must be checked against the budget for
kickback and injection, calibration against conversion (0.2 mV), on the
offset bench.

Attempt 3 is not kept, for two reasons. Its unit node floats while the
switch is off, as in every unit of this bank, but it now carries NMOS gate
capacitance, whose value follows that node's DC level. That level is set only
by leakage over the hold time of the trim code (until the next reset), so
the off capacitance, and with it the trim step, can drift away from what a
nanosecond transient shows. The linear vpp cells of item 14 do not depend on
it. Its reach at ff, -40 C is also 1.2 mV over 30 mV on the schematic, which
leaves no margin for the capacitance that extraction adds on P and Q. The
design of item 14 is kept, and the residual bound stays open with its best
figure of that design, 3.51 mV at ff, 85 C in the whole run of commit
a459e9d. A bank whose off state is linear
with attempt 3's pair and saturated tail (the movement of attempt 2 with the
cap-setting balance of attempt 3) is the next candidate.


16. Noise estimate at the integration's current
-----------------------------------------------

The noise bench bisected the clk_cmp level until P sat at its
mid-integration voltage, which left the tail partly off and the pair at less
than the integration's current. clk_cmp is now held high as in integration,
and noiseless sources feed P and Q until P sits at that voltage, so the pair
carries the integration's current. With the bank of item 14 the estimate
is 298 uV at ss, -40 C, 416 uV at tt and 525 uV at ff, 85 C, over the plan's
0.5 mV at ff, 85 C, where the pair's Id/gm and the temperature are highest
and the integration is shortest (283 ps).


17. Memory from a short reset in the metastability bench
--------------------------------------------------------

The first version of the metastability bench fired the measured clock 2 ns
after the kicked one. At ss, -40 C its trip point read -3.43 mV after a 0
and +3.70 mV after a 1, and the varactor bank of item 7 read 2.12 and
2.81 mV on the same bench. A transient at tt showed P and Q about 3 mV short
of the supply when the second clock came, by an amount that followed the
first decision, because the reset PMOS had not finished charging them. The
bench now leaves 5 ns of reset, as the converter does, and the two trip
points read 1.095 and 1.309 mV (``signoff sim`` of the metastable bench at
ss_cold).


18. Trip points known to about 0.1 mV
-------------------------------------

Two trim runs at ff, 85 C on the same schematic, one read 2.9 ns and one
2.5 ns after the clock edge with slightly different brackets, gave trip
points that differ by up to 0.17 mV, and largest steps of 3.33 and 3.27 mV.
The search's resolution (0.025 mV) is not the limit. The largest step is
therefore known to about 0.1 mV, which is a third of its margin to 3.6 mV.


19. Bottom plates lifted above vref when the input switches open
----------------------------------------------------------------

At a high input the PMOS of the input transmission gate is the last device
conducting. As tg_p rose, its channel charge left into vin and kicked it up
through the 50 ohm source (to 1.67 V at ff, -40 C), and the floating plates
followed it until the PMOS cut off. The plates then sat 0.37 to 0.64 V above
the PMOS wells on vref, and when s_conv fired the top plate fell as low as
-0.23 V at ss, -40 C.

The settling bench now prints the largest bottom-plate voltage above vref
(bottom_over_vref_mv) and the lowest top-plate voltage (top_low_v) over
frames 2 and 3, which release the plates at vin = 1.2 V. Before the fix
(``signoff sim scratch.toml settling --corner X``, schematic):

=======  ===================  =========
Corner   bottom_over_vref_mv  top_low_v
=======  ===================  =========
tt       542.8                -0.134
ss_cold  370.6                -0.232
ff_cold  588.1                -0.161
=======  ===================  =========

ss_hot and ff_hot were not run on the whole bench before the fix. A short
copy of the settling deck (first release only, vin = 1.2 V, not kept) gave
472 mV and 638 mV above vref there.

Attempts, each on that short deck at vin = 1.2 V (first release), figures
as the plate excursion above vref at ss, -40 C and ff, -40 C:

1. Final tg_p pull-up with l = 0.6 um, slowing the rise: 246 mV and 493 mV.
   tg_p then completed after s_conv rose. Rejected.
2. Final tg_p pull-up at weight/16: 137 mV and 226 mV, with tg_p completing
   0.6 ns after s_conv (make before break). Rejected.
3. Half-width dummy PMOS on the plate, gated by an inverter from tg_p:
   273 mV and 388 mV. The dummy acts after the plate has followed vin.
4. Full-width dummy PMOS on vin, gated by tg_n: the kick on vin is gone
   (1.200 V peak) but the plates still rise 203 mV and 348 mV.
5. Full-width dummy PMOS on the plate, gated by tg_n: under 1 mV at the
   release at all five corners. The whole bench then read 430 to 466 mV,
   because the dummy turned off at the start of sampling while the plate
   still floated at vref, before the PMOS of the gate turned on.
6. As 5, with the dummy gate driven by tg_d = not (s_bot_b or tg_p), which
   falls with tg_n and rises only after tg_p has fallen. Kept.

After the fix (``signoff sim scratch.toml settling --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2``, schematic):

=======  ===================  =========  =========  ===========
Corner   bottom_over_vref_mv  top_low_v  error_lsb  dac_error_lsb
=======  ===================  =========  =========  ===========
tt       95.8                 -0.133     0.0042     0.00090
ss_cold  93.9                 -0.144     0.0016     0.00083
ss_hot   103.8                -0.118     0.0023     0.00097
ff_cold  82.6                 -0.169     0.0022     0.00077
ff_hot   94.7                 -0.115     0.0095     0.0171
=======  ===================  =========  =========  ===========

The residue of about 0.1 V comes at the start of sampling. input_switch reads
46.301 ohm at ss_cold, as before, because the dummy is off while sampling.
s_bot_b now drives the dummy gate driver too, so its stage is weight/8. On
leaving sampling at ff_cold, s_bot falls 241.6 ps after s_top and s_conv
rises 236.7 ps after s_bot. dc_codes reads every code exactly at all five
corners, and power at tt reads 560.1 uW (reference 66.7 uW) against 482 uW
in the last CI run. The comparator in the work tree had changed since that
run too, so the dummy's own share of the increase was not separated.


20. Package model on vref and the supplies
------------------------------------------

With 0.2 ohm, 1 nH and 1 pF on vref, vdd and vss at ff, 1.98 V, -40 C, the
chip-side reference moves by up to 432 mV from its pin voltage, vdd by 327 mV
and vss by 383 mV. The figures below come from the settling deck (the
``package`` switch, corner ff_cold_package of records/package.toml) and a copy
of the dc_codes deck with the same switch (the proposed change to that deck),
schematic, nominal part:

======================  ============  ===============
Figure                  ff_cold       ff_cold_package
======================  ============  ===============
dac_error_lsb           0.00077       0.064
error_lsb               0.0022        0.050
bottom_over_vref_mv     82.6          367.4
top_low_v               -0.169        -0.239
vref_bounce_mv          0.19          431.9
vdd_bounce_mv           0.00004       326.8
vss_bounce_mv           0.00004       383.3
dc_codes worst error    0 LSB         1 LSB
======================  ============  ===============

The plates and vcm are taken against the chip's vss, which moves with the
package. Taken against the board ground, as the deck first did, the same run
read a DAC error of 0.50 LSB, which the comparator does not see. DAC settling
meets its row with the package. The DC codes meet theirs only at the limit:
codes 2, 37, 73 and 109 read one low (2 to 1, 37 to 36, 73 to 72, 109 to 108),
and that cause was not found. The bounce also lifts the bottom plates to
367 mV above the chip-side vref.

On-chip decoupling was tried in copies of the settling deck, not kept:

============================================  =============  ==============
Decoupling                                    dac_error_lsb  vref_bounce_mv
============================================  =============  ==============
none                                          0.064          431.9
190 pF MOS, vref to vss                       1.346          156.2
190 pF vref to vss, 190 pF vdd to vss         0.633          86.6
as above, plus 380 pF of 5 x 15 um cells      0.642          89.2
============================================  =============  ==============

Each capacitor cuts the bounce but forms a tank with the 2 nH of the vref and
vss bond wires (about 260 MHz with 190 pF), and its ring is still there at the
comparator clock edge, so the DAC error grows. No decoupling block was kept.
A decoupling network must be damped near sqrt(L/C) before it can help, and
the DC codes with the package are open. Commands:
``signoff sim scratch.toml settling --corner ff_cold_package``
(and the benches settling_decap, settling_supply, settling_damped and
dc_codes_pkg of that scratch configuration). The dc_codes run with the
package took 1014 CPU seconds against 266 at tt without it.


21. Plates floating in reset
----------------------------

The controller reset sample low, so the top switch was open through reset,
the top and reference plates started near 0 V, and clk_cmp fired on them
(vcm at -3.0 mV at the first trial at ss, -40 C). sample is now high in
reset: the top switch holds both plates at vcm and clk_cmp stays low. The
first trial still applies its code two clocks before release and releases
at the fifth edge after rst_n rises, as a conversion does. The controller
bench (26498 checks) and the gate-level reset test pass with the new value
(``make controller-check``). Run against the old controller, the bench
fails 226 of its checks, at every reset and release. dc_codes at tt with the new
controller and input switch reads every code exactly.


22. Offset bench read vin while the top switch opened
-----------------------------------------------------

The offset bench converts with the top level ``bidrel``, so vin reaches the
array through 50 ohm and the real bottom switches, and a bench servo bisects
the 127/128 transition at vcm and vcm +-30 mV. The offset runs below are
single runs of ``signoff sim`` at one corner, nominal, on the schematic,
with a scratch configuration that includes signoff/bidrel.toml and adds each
variant of the deck as a bench.

vin was first read 100 ps before s_top crossed vdd / 2. At that instant the
pin has already moved by +0.1 mV, coupled back through the array as the top
switch starts to open. vin is flat to within 0.2 uV from 2.5 ns to 0.3 ns
before that crossing, so it is now read 500 ps before it, and the analysis
fails a conversion whose vin moves by more than 20 uV over the 2 ns before.


23. vcm above its source in the offset bench
--------------------------------------------

At tt the vcm pin sits 0.06 to 0.25 mV above the 1 kohm source in every
level, rising over the first three conversions after each change of level.
This is the converter's own sampling charge through the 1 kohm, not a
settling error, because the same pattern repeats at each level. The analysis
accepts 0.5 mV from the source level. With a common-mode term near
0.03 mV/mV this stands for about 15 uV of offset.


24. Operating point lost through the offset servo's integrator
--------------------------------------------------------------

The first deck left the integrator node int without a DC path. The operating
point failed (singular matrix at int, gmin and source stepping failed) and
ngspice went on from a transient operating point, as the tool notes warn.
The calibration then took another path: at ss_cold the offset bench
calibrated to 16 while the noisy calibration deck, on the same cells and
controller build, calibrated the same part to 15 without noise, with the
bench's settings and also with 10 ps and reltol 1e-5 (a 400 ns run of that
deck, ``cal_quiet_fine``). A 1 Gohm resistor from int to ground now gives the
operating point, which leaks about 20 nV over a run. With it the bench
calibrates to 15 at ss_cold, as the noisy deck does, and residual_mv there
is 1.125 mV instead of 1.875 mV. At tt both decks gave code 16 and 1.125 mV.
Every offset figure made before that fix is void, and the runs of items 4
and 5 were made again.


25. Offset bench time step and tolerance
----------------------------------------

The fixed deck was run at tt with its own settings (50 ps largest step,
ngspice's default reltol of 1e-3) and, started at the same moment on the
same cells and controller build, with ``option ... reltol=1e-5`` and
``tran 10p 2205n 0 10p`` in a copy of the deck (bench ``offset_fine``):

    signoff sim scratch.toml offset --corner tt --samples 0
    signoff sim scratch.toml offset_fine --corner tt --samples 0

=====================  ===========  ===========  ===========  ===========  =========
Settings               residual     nominal      cm_high      cm_low       CPU
=====================  ===========  ===========  ===========  ===========  =========
50 ps, reltol 1e-3     1.12523      -1.12523     -1.12520     -0.87520     6 m 41 s
10 ps, reltol 1e-5     1.12524      -1.12524     -1.12521     -0.87521     33 m 38 s
=====================  ===========  ===========  ===========  ===========  =========

Figures are in mV. All 18 codes are the same in both runs, so residual_mv
moves by 0.00001 mV, well inside 0.1 mV. Note that the reading is a bracket
of 0.25 mV, so a setting either leaves every code as it was or moves a level
by 0.25 mV or more. The same pair on the first deck, whose operating point
had failed (item 3), gave 0.6252 and 0.6253 mV, with one code flipped at
vcm - 30 mV, where that transition lay on a sampled input (599.50 mV).
Runs with a 100 ps step and with reltol 1e-4 were also made, but the
controller build and the bottom switch changed in the work tree between
them, so they say nothing about the settings alone and are not used.

The present deck (five conversions at vcm and four at each shifted level,
commit 574d3b0) was run again at tt, sample 1, directly with ngspice on the
netlist that ``signoff sim`` wrote, with ``reltol=1e-5`` added and
``tran 10p 1705n 0 10p``. It took 44 min 26 s of CPU and 221 786 time
points, and gave the same trim code (21), the same 13 codes and the same
residual_mv (0.8752 mV) as the deck's own run of that sample.


26. Offset bench run time
-------------------------

A run of the fixed deck takes 6 min 41 s of CPU at tt and 7 min 4 s at
ss_cold, against an aim of 4 minutes at tt. 63 % of the 58 300 time points
of a tt run are at the 50 ps limit, and the rest sit in the comparator's
decisions. The 18 conversions and the 38-clock calibration make 2205 ns.
Five conversions a level (steps of 2, 1, 0.5 and 0.25 mV, a range of
+-3.75 mV) would save 300 ns, about 13 %. A transition beyond that range
would be reported as a bound and fail, and it would lie outside the 2.5 mV
limit in any case. At 20 runs, the bench needed about 140 CPU-minutes,
against about 66 for the deck it replaces. The servo now takes five
conversions at vcm (+-3.75 mV) and four at each shifted level, which starts
where the level before it left vin and bisects +-1.75 mV, so a run
simulates 1705 ns instead of 2205 ns. A shifted level whose transition lies
beyond its range is reported as a failure, never as a figure.


27. Calibration with seeded noise
---------------------------------

The noisy calibration deck (``signoff sim records/calibration.toml
noisy_calibration --corner C --samples 0``) calibrated each part twice, with
the seeded source and with it at zero. The rms is that of the source over
the calibration, 37 draws. These runs were sized with the first comparator's
estimates (541 uV at tt, 1278 uV at ss_cold), over twice the present ones, and
the deck now holds the estimates of the vpp trim bank. With those
(``make noisy-calibration`` on the committed comparator, schematic) the
source's rms over the calibration read 294 uV at ss_cold and 411 uV at tt, and
both parts calibrated to their noiseless codes (15 and 16).

=========  ==========  =========  =====  =========  ========
Corner     noise_rms   rms seen   noisy  noiseless  CPU
=========  ==========  =========  =====  =========  ========
ss_cold    1278 uV     1262 uV    15     15         2 m 19 s
tt         541 uV      534 uV     16     16         2 m 21 s
=========  ==========  =========  =====  =========  ========

In the noiseless run at tt every vote of the search was 5 of 5. The
noiseless codes equal the codes of the fixed offset bench on the same cells
(16 at tt, 15 at ss_cold), so the copy of the top level in the noisy deck
simulates the same converter. No mismatch is drawn at nominal, and no
mismatch sample was run with this deck, so the same draw for a seed is not
shown here.

At a corner with no estimate in the deck the source level is -1 and the deck
prints ``noisy_trim_code = failed`` and exits with 1 after the first
transient. This was run once at ff_hot, where ``signoff sim`` reported the
row as not measured and exited with 1.


28. Trim bench run time
-----------------------

A nominal run of the trim bench took 5 min 20 s of CPU at tt and 5 min 22 s
at ss_cold, and two mismatch samples at tt took 5 min 46 s together. Three
causes were found:

- Every decision ran 3 ns at a fixed 5 ps step, about 620 time points and
  0.86 s a run.
- The bisection compared the bracket with the resolution in floating point,
  so 0.4 mV / 16 came out just above 0.025 mV and about half of the searches
  made one run more than needed (five in place of four at vcm, three in place
  of two at vcm +-30 mV).
- A code's bracket was centred on a straight line through the two codes
  before it. In a mismatch sample the steps alternate by about 0.2 mV with the
  bank units' own mismatch, so the line missed the +-0.2 mV bracket and the
  search had to widen it (165 and 214 runs for samples 1 and 2, against 144
  with no miss).

The deck now caps the step at 20 ps, compares with 1e-9 mV of slack, and
predicts each code from the code without its lowest set bit plus that bit's
step from the nearest pair of codes that differ in it alone, in a bracket of
+-0.1 mV (+-0.4 mV at 2, 4, 8 and 16, which have no such pair). The vcm
+-30 mV tables extrapolate the movement against the vcm table over three
codes instead of two, because each movement carries the rounding of both
tables. The read at 3 ns, the resolutions (0.025 mV at vcm, 0.05 mV at vcm
+-30 mV) and the tolerances are unchanged.

28.1 Settings
~~~~~~~~~~~~~

Codes 0, 16 and 31 at vcm were bisected to 2 uV with each setting, in a copy
of the deck's search run directly with ngspice on the netlist that
``signoff sim`` wrote for nominal tt and ss_cold (schematic). Each column is
30 decisions. The trip points are in mV.

==========================  =======  =========  ========  =========  ========
Settings (tt)               CPU      code 0     code 16   code 31    verdict
==========================  =======  =========  ========  =========  ========
5 ps, 3 ns (as before)      25.6 s   -43.7784   0.7954    42.5712    reference
20 ps, 3 ns                 11.5 s   -43.7864   0.7954    42.5712    adopted
20 ps, 2 ns                 9.7 s    -43.7864   0.7954    42.5712    see below
50 ps, 3 ns                 9.3 s    -43.7364   0.7954    42.6372    rejected
50 ps, 2 ns, trtol = 1      13.9 s   -43.7644   0.7954    42.6332    rejected
20 ps, reltol = 1e-4        8.1 s    -43.9204   0.7874    42.6852    rejected
20 ps, 2 ns, abstol 1e-12,  9.3 s    -43.7864   0.7954    42.5712    not used
vntol 1e-6
==========================  =======  =========  ========  =========  ========

==========================  =======  =========  ========  =========  ========
Settings (ss_cold)          CPU      code 0     code 16   code 31    verdict
==========================  =======  =========  ========  =========  ========
5 ps, 3 ns (as before)      27.3 s   -35.7324   1.1274    35.6652    reference
20 ps, 3 ns                 10.7 s   -35.7224   1.1274    35.6652    adopted
20 ps, 2 ns                 8.9 s    -35.7164   1.1354    35.6592    rejected
==========================  =======  =========  ========  =========  ========

The 20 ps cap moves code 0 by 0.008 mV at tt and 0.010 mV at ss_cold and
leaves codes 16 and 31 where they were. A larger cap is not rescued by a
tighter trtol, and reltol = 1e-4 moves the trip points by up to 0.14 mV. The
2 ns span is right at tt, where dec settles within 1.5 ns, but at ss_cold a
high decision settles to a tenth of the supply only 1.7 ns to 2.4 ns into
the run, and at 2 ns dec was still between the rails (0.29 V to 1.43 V) in
the last runs of the code 16 search, so the span stays 3 ns. The looser
abstol and vntol saved 5 % and were not adopted.

28.2 Whole bench against the former deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The former deck was run as a scratch bench (``trim_base``, a copy of the
deck before the change) and the new one as ``trim``, from /work/main with
``/usr/bin/time``:

    signoff sim scratch.toml trim_base --corner tt --samples 0 -j 1
    signoff sim scratch.toml trim --corner tt --samples 0 -j 1

and the same at ss_cold, and for samples 1 and 2 at tt a configuration whose
rows on ``trim_base_mc`` and ``trim_new_mc`` (the two decks) have two
samples. The post-processing of analysis/trim.py was run on each log. The
differences are the largest over the 32 codes of each table.

=======================  =========  =========  =========  =========  =========
Figure                   tt         ss_cold    sample 1   sample 2   unit
=======================  =========  =========  =========  =========  =========
trip, vcm                0.019      0.024      0.026      0.028      mV
trip, vcm + 30 mV        0.032      0.042      (none)     (none)     mV
trip, vcm - 30 mV        0.040      0.046      (none)     (none)     mV
raw_mv, former           -0.6074    -0.0371    -14.965    -6.0911    mV
raw_mv, new              -0.6151    -0.0371    -14.949    -6.0981    mV
predicted_code           16, 16     16, 16     21, 21     18, 18
bound_mv, former         3.1961     2.7803     (none)     (none)     mV
bound_mv, new            3.1985     2.8117     (none)     (none)     mV
runs, former             357        369        165        214
runs, new                269        269        122        122
CPU, former              5 m 20 s   5 m 22 s   5 m 46 s for both
CPU, new                 1 m 41 s   1 m 32 s   1 m 31 s for both
=======================  =========  =========  =========  =========  =========

Every difference lies within the rounding of the two searches (0.025 mV at
vcm, 0.05 mV at vcm +-30 mV), the predicted codes are the same, and the
calibrated codes of the same samples in the offset bench at tt are 21 and 18.
The two samples of each deck ran in one command (the former one at a time,
the new one side by side), so only their sum is known. The 5 ps reference
runs of 28.1 were not repeated at the other three corners, and no planted
fault was run with the new deck.

Note that residual_bound misses its 2.5 mV limit with both decks (3.20 mV
at tt and 2.81 mV at ss_cold, code 31). The miss comes from the design, not
from the search.


29. Offset bench time step without the 50 ps cap
------------------------------------------------

The offset bench was run at tt, sample 1 (schematic), from the netlist that
``signoff sim`` wrote for that sample, with only the option and tran lines
changed, directly with ngspice. That netlist holds the deck and cells of the
present benches/offset.sp, whose own run of the same sample is the reference.
The post-processing of analysis/offset.py was run on each table.

=========================================  =========  =======  =========================
Settings (tt, sample 1)                    CPU        points   result
=========================================  =========  =======  =========================
50 ps cap (the deck)                       not timed  57 716   trim 21, 0.8752 mV
200 ps cap, chgtol = 1e-17                 > 13 m     (none)   stopped
200 ps cap, chgtol = 1e-16, gear           > 13 m     (none)   stopped
200 ps cap, trtol = 1                      4 m 36 s   30 774   trim 24, codes wrong
200 ps cap, chgtol = 3e-15                 5 m 57 s   40 581   trim 21, 6 codes differ
200 ps cap, chgtol = 1e-15                 7 m 8 s    50 579   trim 21, same 18 codes
200 ps cap, chgtol = 1e-15, gear           8 m 55 s   (kept)   not post-processed
=========================================  =========  =======  =========================

The reference's CPU time was not measured here. 6 min 41 s was measured for a
nominal tt run of the same deck (item 26). With a 200 ps cap and trtol = 1 the
calibration ended on code 24 and the conversions read 127 to 132 where the
reference read 127 and 128, so truncation-error control with the default
chgtol (10 fC) does not see the latch's integration, whose difference between
the two sides is a few fC. With chgtol = 1e-15 the truncation error does see
it: every code and the trim code are as in the reference and residual_mv is
0.8749 mV against 0.8752 mV. That run takes fewer time points but no less CPU.
With chgtol = 3e-15 the first conversion at vcm - 30 mV read 127 in place of
128 (vin 600.0 mV), and that level's figure moved by 0.25 mV. Tighter chgtol
values ran longer still and were stopped. No setting found here halves the
offset bench, and the deck is unchanged.


30. Trim bench at ff_hot
------------------------

The new trim deck was also run once at ff_hot (``signoff sim
scratch.toml trim --corner ff_hot --samples 0``), with no run of
the former deck to compare. It took 3 min 10 s of CPU and 492 runs. At that
corner the trip points depart from superposition by up to 0.12 mV (code 6
lay 0.12 mV from its prediction), so 8 of the 30 vcm codes and about half
of the vcm +-30 mV codes missed their brackets and were searched again. A
bracket of +-0.2 mV for the vcm +-30 mV tables (three runs in place of two)
would avoid most of those misses and was not tried. The other corners
(ss_hot, ff_cold) were not run with the new deck.


31. Trim reach at ss, -40 C with the passives low
-------------------------------------------------

``make crossings`` (doc/crossings.rst, schematic, nominal part) read a trim
reach of -34.31 / +29.72 mV at ss, 1.62 V, -40 C with res and cap low,
against +30 mV for the high reach. The vpp cells of the bank and of the
integration capacitance follow the cap setting together, but the MOS
capacitance on P and Q does not, so at cap low the bank is weaker, and the
kickback offset that the two fixed units on P centre grows by about 2 mV.
The reach is 2.3 mV off centre there. Every other crossing meets the rows
of dc_codes, trim and decision, with the largest step 3.571 mV against
3.6 mV at ff, 1.98 V, 85 C with the passives high.

One fewer fixed unit on P was tried on a copy of the comparator (trim
bench, nominal part, schematic, ``signoff sim`` at each corner). It moved
the centre the wrong way and by more than expected, because the fixed unit
is on (0.78 fF on P), twice the 0.39 fF that a bank unit switches.

==============  =====================  =====================  ============
Corner          Two fixed units (mV)   One fixed unit (mV)    Centre moved
==============  =====================  =====================  ============
ss_cold         -35.72 / +35.68        -38.65 / +32.95        -2.85 mV
ss_cold_rc_low  -34.31 / +29.72        -37.10 / +27.11        -2.70 mV
ff_hot_rc_high  -53.40 / +55.96        -57.83 / +51.83        -4.21 mV
==============  =====================  =====================  ============

The figures with two units come from the whole run of commit a459e9d (ss_cold)
and from doc/crossings.rst (commit ad31af0, the same comparator and trim
search). The crossing needs about 1.4 mV the other way, which a third unit on
P with its switch held off (0.39 fF through its two vpp cells in series) would
give. That would leave -34.3 mV at ss_cold against the -33 mV margin row,
1.3 mV of margin where there is 2.7 mV now, and the capacitance that
extraction adds on P and Q will lower both reaches at the crossing again. The
change was not made. The crossing is to be measured again on the extracted
comparator, and the miss stays listed in ``signoff/pending``.


32. Package switch in the dc_codes deck
---------------------------------------

The package switch of item 20 was first put into the dc_codes deck as well,
with 1 uohm and 0 H in place of each pin's package when the switch is off.
In the whole sign-off run of commit a459e9d (``.ci/run`` on a clean clone)
the dc_codes run at ff_hot stopped with a time step too small on the branch
of the 0 H inductor in vss, at 533 ns. The dc_codes deck is back to its
direct supplies and ground, the package model is kept in the settling deck
alone (``make package``), and the DC codes with the package in item 20
remain those of the copy of the deck that was run for that record.


33. Whole sign-off run time
---------------------------

The whole run of commit a459e9d took 44 minutes of wall time on 8 cores
against the 30 minutes aimed at, and the offset bench took most of it (20
runs on the whole converter). Three attempts were made to shorten it.

1. Fewer conversions and a faster trim search (items 26 and 28): the offset
   servo went from 18 conversions to 13 (2205 ns to 1705 ns simulated), and a
   nominal trim run from 5 min 20 s to 1 min 41 s of CPU at tt.
2. Solver settings without the 50 ps cap (item 29): none kept every code
   and took less CPU.
3. A 75 ps cap, and the cost of a time point. A scratch copy of the offset
   deck with a 75 ps cap, run with ``signoff sim`` on the schematic, gave
   the same 13 codes and figures as the 50 ps deck at tt (samples 1 to 4)
   and at ss_cold (nominal part). At ss_cold the two decks started together
   and took 658 s and 603 s of wall time, a saving of 8 %, because a longer
   step takes more Newton iterations. A 100 ps cap flipped one code at tt
   sample 1 (residual_mv 0.6251 against 0.8752), and ngspice's device
   bypass with that cap left vin moving by 69 uV at the end of a sampling
   phase, which analysis/offset.py rejects. Those two and the runs below
   were made directly with ngspice on the netlist that ``signoff sim`` wrote
   for tt, sample 1. The first 120 ns of the deck took 45.4 s of CPU alone
   and 40.6 s to 53.7 s with eight copies running at once, so the runs do
   not slow each other down. The deck has 4426 equations and 640 MOSFETs
   (279 in the nine bottom switches, 173 in the controller's kit buffers,
   111 in the comparator and 48 in the phase generator), and device
   evaluation takes 70 % of the CPU.

None of these meets the aim, and the 50 ps cap is kept. A conversion makes
one decision near the 127/128 transition, so a bisection to 0.25 mV needs
five conversions over +-3.75 mV and four over +-1.75 mV, and the 13
conversions after the 38-clock calibration are the fewest with which a fixed
search measures the three levels. A search that stops when its bracket
closes would save about one conversion a level where the transition barely
moves, and was not built.

The whole run of commit d586e0e (``.ci/run`` on a clean clone) took 39
minutes (2342 s). Its benches' runs add up to 242 minutes, of which the
offset bench's 20 runs take 155 (6.2 to 8.9 minutes each with eight runs
sharing the machine), so 8 cores need 30 minutes for the benches alone,
before the planted fault and the build. The whole run of commit b19c4ec,
with the same circuits and benches, took 39 minutes (2320 s) and its
benches' runs 239 minutes, 156 of them in the offset bench. The run time
stood in ``signoff/pending`` until the changes of item 39, after which the
whole run of commit e1ed130 took 23 minutes.


34. Drawn comparator: routing that was not mirrored
----------------------------------------------------

The first layout that passed DRC and the Netgen match routed each net on the
first free track of its channel. Its extraction put 38.3 fF of wiring on p
and 36.7 fF on q, and the decision bench (``signoff sim``, trim code 16,
nominal part) read a trip point of 10.1 mV at ss_hot against 1.7 mV for the
schematic. The same netlist without its wiring capacitors read 1.7 mV, so the
wiring alone made the difference. The two nets of each pair (p and q, outp
and outn, inp and inn, set and clear, dec and dec_b) now get mirrored risers
and tracks that span the mirror of each other, and a pair whose tracks cross
the axis takes slots on either side of the pairs that share a slot. The trip
point then read 11.7 mV, because the single clk_cmp track lay next to outn
but not outp (2.40 fF against 2.09 fF), and dropping the wiring of outp and
outn alone moved it to -0.4 mV. A net of its own now rises on the axis or on
two mirrored columns, and in a channel where a pair crosses the axis it gets
a second track above the pair, so that it lies beside both nets alike. The
trip point then read -0.36 mV at ss_hot.


35. Drawn trim bank: unit nodes coupled to their neighbours
-----------------------------------------------------------

With every unit drawn the same way round, a unit's floating node faced the
next unit's p (or q) column, 0.22 fF a unit, and the trim bench on the
extraction read a largest step of 4.49 mV at ff_hot against 3.6 mV. Units
mirrored in turn faced node to node instead, 1.09 fF from one floating node
to the next, which ties the units' states together. A ground shield between
units put 1.1 fF from each node to ground, which cut the trim reach to
-21.6 mV and +22.7 mV at ss_cold. A unit's step is C^2 / (C + D + Cp), so
capacitance from the node to p or q leaves it alone while capacitance to a
fixed net (Cp) weakens it, and more at the corners where the kit's vpp cells
are small. The units are drawn the same way round without a shield, with
0.35 to 0.47 fF from each node to fixed nets.


36. Drawn trim bank: p and q beside the trim lines
--------------------------------------------------

The risers of the bank's gate lines came down over the units, and p's riser
ran between those of bits 4 and 3, so p carried 5.6 fF to each of trim4_b
and trim3_b. The steps at codes 8 and 16 then read 5.05 mV and 0.69 mV at
ff_hot, the others 3.4 to 3.6 mV. The extraction with those capacitors
removed gave the opposite pattern, so the coupling itself set the weights of
bits 3 and 4: p's fall kicks a trim line through its driver, whose strength
follows the bit, and the kick returns to p by the state of that bit. The
risers now come down in an alley between the banks, p and q next to the axis
between ground risers, a ground track runs between each row's node track and
its gate tracks, and an always-on unit's gate is track 5 (vss on P) instead
of a strap beside the next unit, which had added 0.33 fF to that unit's node.
The steps then read 3.24 to 3.43 mV apart from 2.16 mV at codes 8 and 24 and
1.61 mV at code 16 (ff_hot), and trim_step 3.43 mV was met.


37. Drawn comparator: the trim centre moved
-------------------------------------------

After item 36 the extraction's reach was -38.20 mV and +32.09 mV at
ss_cold, so trim_margin_high (+33 mV) was missed: the wiring moved the
centre down by about 3 mV. Item 31 found that each always-on unit on P moves
the centre up by 1.4 to 2.7 mV, so P now has three (xfixed_p2 in the
schematic, and rows of twelve units with fillers in the layout). The reach
then read -34.25 mV and +35.44 mV at ss_cold and -49.44 mV and +48.07 mV at
ff_hot, and trim_step 3.41 mV at ff_hot.


38. signoff and the vpp capacitors
----------------------------------

signoff flattens a layout before Magic extracts it. Magic writes the kit's
vpp capacitors only as subcircuit calls of cells marked as device
primitives, so the flat extraction has none of the comparator's 156 vpp
cells, and signoff's LVS reports them all missing from the layout. The kit
ships a model but no layout for the 1.8 um cell, which is drawn in
``layout/trim_unit.tcl`` after its siblings. ``make comparator-lvs`` extracts
the layout with Magic hierarchically, with the vpp cells as calls and the
transistors flat, and matches it with Netgen and the kit's setup file. That
extraction, with its wiring capacitance, is the comparator's netlist in both
configurations through the ``extracted`` key. signoff first refused it
because it held 452 fF of wiring against Magic's 963 fF, which counts the
vpp cells' own fingers as wiring; after the changes above it holds more than
half, and signoff takes it.


39. Bench run time: a closing search, KLU and decision stops
------------------------------------------------------------

Three changes shorten the converter benches. No corner, sample, row, limit,
cell, time step or tolerance changed, and the offset bracket is still
0.25 mV wide and read from the vin pin.

1. The offset servo's 13 fixed conversions are replaced by the search that
   item 33 left unbuilt. The deck's control script stops ngspice 0.95 ns
   after each clock edge that raises valid, reads data7, sets the next
   input's current window with ``alter`` and resumes. Each level keeps a
   bracket on its transition and converts at its middle. Once the bracket is
   0.25 mV wide, an end that no conversion has read is read, and if its code
   does not straddle 128 the bracket moves past it, twice as far each time.
   The level at vcm starts on +-2 mV and each shifted level on +-0.25 mV
   around the lower end of the bracket at vcm. The run ends 12.5 ns after
   the valid pulse that closes the third level. A budget of 23 conversions
   (2705 ns) closes every level for a transition within 3.75 mV of vref / 2
   at vcm and within 1.75 mV of that end at each shifted level, and
   ``tests/test_offset.py`` runs the copy of the search in
   ``tests/cases/offset_case.py`` over those ranges. The fixed servo covered
   3.75 mV at vcm and 1.75 mV around the previous level's last input.
   ``analysis/offset.py`` takes each conversion's level from its vcm.
2. The offset and dc_codes decks use KLU in place of Sparse. On a copy of
   the 13-conversion deck with KLU, every trim code, code and residual at tt
   (samples 1 to 4), ss_cold and ff_hot was as before, and one printed vcm
   moved by 1 uV. Its first 600 ns at tt, sample 1, run directly with
   ngspice, took 95 s against 135 s. Device bypass on the same 600 ns took
   127 s and moved vin and the trim bits, so it is not used. With KLU the
   dc_codes deck gave the same trim code and eight codes at all five
   corners.
3. Each decision run of the trim bench lasted 3 ns. It now stops at the
   first time point where set or clear is above 90 % of the supply with dec
   and dec_b at opposite rails, and reads dec there. The noise estimate's
   runs have no stop. All 25 runs (five corners, nominal and four samples)
   gave the same trip point for every code of every table and the same
   figures as before, on the schematic. On the extracted comparator, in the
   whole CI run of commit d7a80f8, the stop fired at a run's first time
   point at ss_hot and in four samples at ss_cold, so ngspice had scalars
   to read (``indexing a scalar (dec)``) and those runs gave no value. The
   stop was taken out again, and each decision run lasts 3 ns.

KLU took nothing off the trim bench (127 s against 128 s at tt) and moved
raw_mv by 0.017 mV. In the power bench it took the converter run from 171 s
to 121 s but moved interface_uw from 8.799 to 8.845 uW and reference_uw
from 66.7 to 66.69 uW, so neither bench uses it. Starting the trim clock
0.3 ns earlier took a further 7 % off and moved least_step_mv by 0.011 mV,
and was not kept.

34.1 Offset figures
~~~~~~~~~~~~~~~~~~~

``signoff sim`` on the schematic, the fixed deck before the change and the
new one after, in mV. cal_clocks is 38 in every run.

============  =========  ================  ================  ================  ==============  ===========
Run           Trim code  Nominal           vcm + 30 mV       vcm - 30 mV       residual_mv     Conversions
============  =========  ================  ================  ================  ==============  ===========
tt, sample 1  21, 21     -0.3752, -0.375   -0.8752, -0.8749  -0.1252, -0.125   0.8752, 0.8749  13, 10
tt, sample 2  18, 18     -0.8752, -0.8749  -0.8751, -0.8748  -0.8751, -0.8749  0.8752, 0.8749  13, 8
tt, sample 3  11, 11     1.375, 1.375      1.375, 1.375      1.375, 1.375      1.375, 1.375    13, 8
tt, sample 4  17, 17     -1.125, -1.125    -1.375, -1.375    -1.125, -1.125    1.375, 1.375    13, 8
ss_cold       15, 15     1.125, 1.125      0.8748, 0.8751    0.8748, 1.125     1.125, 1.125    13, 8
ff_hot        16, 16     0.1247, 0.1248    0.1248, 0.1251    0.1248, 0.3749    0.1248, 0.3749  13, 9
============  =========  ================  ================  ================  ==============  ===========

Every bracket but two is the same, within the servo's 0.3 uV. At vcm - 30 mV
the ss_cold bracket moved from (600.75, 601.00] to (601.00, 601.25] mV and
the ff_hot bracket from (600.00, 600.25] to (600.25, 600.50] mV, which moves
ff_hot's residual_mv from 0.1248 to 0.3749 mV. In both the two brackets
share an end, where the fixed deck read 128 (at 600.9999 and 600.2497 mV)
and the search read 127 (at 601.0000 and 600.2500 mV). A probe copy of the
deck converted fixed inputs at that level after calibration: at ss_cold,
601.0 mV read 127, 127 and 128 in three conversions, and at ff_hot
600.25 mV read 127 three times. The transition there lies on a sampled
input to within what a conversion resolves, so either bracket holds it, and
which side is read depends on the order of the conversions. The fixed deck
met the same at vcm - 30 mV in item 25.

34.2 Run times
~~~~~~~~~~~~~~

Each time is one run's wall time, with at most three runs of these benches
at a time on the shared machine. Pairs named "side by side" started
together.

=========  =============================================  ===================  ===================
Bench      Runs                                           Before (s)           After (s)
=========  =============================================  ===================  ===================
offset     tt, samples 1 and 2, side by side              360, 327             209, 206
offset     the same with KLU alone                        360, 327             244, 242
offset     tt, samples 1 to 4, ss_cold, ff_hot            504, 480, 486, 451,  263, 222, 200, 229,
                                                          466, 452             224, 253
dc_codes   tt, ss_cold, ss_hot, ff_cold, ff_hot           302, 295, 247, 284,  255, 183, 205, 199,
                                                          279                  216
trim       tt and ff_hot, nominal, side by side           103, 187             79, 127
trim       tt and ff_hot, samples 1 and 2, side by side   46, 50, 83, 77       32, 31, 53, 55
=========  =============================================  ===================  ===================

The whole CI run of commit 618667e, with the extracted comparator and the
trim bench's 3 ns runs, took 23 minutes of wall time (1405 s). Its benches'
runs add up to 150 minutes: 82 in the offset bench (3.6 to 4.7 minutes a
run), 37 in trim and 19 in dc_codes.


40. Trim bench on the extracted comparator: code 14 at ff_cold, and a stop
--------------------------------------------------------------------------

In the whole CI run of commit 618667e the trim bench read trim_step 5.25 mV
at ff_cold against 3.6 mV. The steps are 2.80 to 2.95 mV apart from codes
8, 16 and 24 (1.36 to 1.88 mV) and codes 14 and 15 (5.25 and 0.40 mV): the
trip point of code 14 at vcm lies 2.4 mV above the line of codes 13 and 15,
while at vcm + 30 mV the same code lies on its line. A single-corner run
that reads each decision at 4 ns in place of 3 ns gave the same trip points
to 0.01 mV, so a late decision is not the cause. While the row failed,
the planted bank fault, which fails that row, could catch nothing, and both
stood in ``signoff/pending``; item 41 gives the cause and the fix.

In the same run the trim bench's tt sample 2 ended with ngspice's
``Timestep too small`` at the stop time (a last step of 2.5e-23 s, in the
kit buffer that loads dec_b), so that sample gave no raw_offset and no
predicted_code. signoff then leaves out those rows' figures for every
sample, and ``analysis/same_part.py`` finds no predicted code to compare
and fails, which fails ``make test``. Runs that stopped at 4 ns, or with
``option minbreak=1e-15`` or ``option delmin=1e-25``, failed the same way
at their stop time. Runs that stop at 3.0005 ns gave that sample its
figures (raw_mv -5.364 mV, predicted code 17) and the same figures as
before for sample 1 and the nominal part at tt, and the deck now stops
there.

The whole CI run of commit e1ed130, with that stop, gave every sample its
figures and otherwise the same figures as the run of 618667e.
``analysis/same_part.py`` then found ff_cold sample 3 calibrated to code 19
in the converter against code 17 on its own trim table, two codes apart, the
other 19 samples on their predicted code or one next to it. ff_cold is the
corner whose trim table has the odd step at code 14, and ``make test``
failed on that sample; both came from the latch of item 41.


41. The SR latch left metastable by the operating point
-------------------------------------------------------

Cause of item 40. Every run of the trim, decision and metastable benches
starts from an operating point with clk_cmp low, where the SR latch behind
the comparator holds: both of its NOR gates see low inputs, and the
operating point settled on the balanced, metastable solution (dec and dec_b
both at 0.92 V at ff, -40 C) or on either rail, depending on the trim code
and the plate voltages. From the balanced point the latch resolves at a
time that only the numerics set; at ff_cold it resolved about 0.75 ns after
the clock edge, in the middle of the regeneration, and the step of dec,
dec_b and the kit buffers behind them reached P and Q through the drawn
wiring, 8 to 9 mV of P minus Q at 0.8 ns. Which codes it moved followed from
which runs started balanced: code 14 in the whole CI runs, codes 12 to 15 in
a run without ngspice's hsa compatibility mode.

In the converter the latch always holds the previous decision, so the
benches now start it there: ``.ic v(dec) = 0 v(dec_b) = {vdd}`` holds it low
for the operating point of every run. Runs at ff_cold (extracted comparator,
single trip points on a 0.25 mV grid, outside signoff) put codes 12 to 16 at
-9.9, -7.1, -4.4, -1.6 and -0.1 mV, on one line, with dec held low and with
dec held high alike, so the held state moves no trip point by a grid step.
The trim bench at ff_cold (``signoff sim signoff/bidrel.toml trim --corner
ff_cold``) then read trim_step 2.97 mV in place of 5.25 mV, and its sample 3
predicted code 19, the code that the converter calibrates that part to in
the offset bench, where the earlier table predicted 17.

42. The planted bank fault simulated the clean extraction
---------------------------------------------------------

With trim_step met, the planted bank fault was checked for the first time,
and every one of its five runs failed before simulating: signoff found the
copy's ``build/extracted/comparator_own.spice`` to be no extraction of the
patched schematic, because the patch changes the layout script and nothing
in the copy ran it again. The fault now names ``make -s comparator-extract``
as its build, which redraws and extracts the patched comparator in about
5 s. Its trim tables then fall by about 20 mV between codes 15 and 16, and
the bench spent most of its time on the common-mode tables, which mean
nothing for such a table. The trim bench now skips those tables and the
noise estimate once its table at vcm is not monotonic, and leaves the bound
unmeasured. In the whole CI run of commit 3ae8495 the fault failed
trim_step at all five corners (11 to 15 mV) and took 185 s.

43. The controller's decision paths and outputs at the slow corner
------------------------------------------------------------------

The first routed controller (flow bench, stock ORFS on sky130_fd_sc_hd)
missed setup at ss_n40C_1v60 by 0.88 ns. dec arrives up to 9 ns after the
rising clock edge (clk_cmp rises at the falling edge and the
metastable_settle row allows 4 ns), and its paths to the trim, vote and data
registers ran through an input buffer and four gate levels. Writing the
selection as a mux in the RTL did not keep it, because Yosys turned the
hold-or-update feedback into enables and ABC merged the mux into the logic
ahead of it. Both next states are now formed from the registers alone and dec
selects between them through one inverting mux per steered bit, in a module
kept whole; the dec paths went from -0.79 ns to +0.23 ns.

The outputs could not meet the 1.5 ns budget of the design review (R9):
a reset flip-flop's path is 1.76 to 1.85 ns at that corner (0.57 ns of clock
tree, 0.83 to 0.94 ns clock to output, about 0.3 ns of port buffer), and
turning off port buffering or widening the tree's clusters did not help.
The set-type outputs (sample, d7, trim_search) are now stored inverted in
reset flip-flops, which cut their arrival from 2.28 ns to about 1.81 ns. The
budget is taken from the DAC instead: the settling bench moves the switch
drivers 2.0 ns after the edge, and dac_settling read 0.055 LSB at ss_cold
with it. Relaxing the outputs then left the reset removal checks 0.1 ps
from failing at the slow corner, which the flow's own estimate did not see;
the flow now repairs hold to a 0.3 ns margin.

44. Whole-converter benches with the routed output delay
--------------------------------------------------------

With the d_cosim controller's outputs moved from 0.3 ns to the routed 2.0 ns,
two samples of the offset bench at ss_cold lost their last level. The deck
read each conversion 0.95 ns after the clock edge, before data7 had moved,
and ended the run 12.5 ns after the edge, when the last valid pulse was
still high, so the analysis left that pulse out. The deck now reads 2.65 ns
after the edge, opens the servo window and moves vcm after that read, and
ends 14.5 ns after the edge. The new controller's gate-level netlist also
stopped the power bench, which read only single-bit assigns and plain names;
it now reads ranges, concatenations and the escaped names of generate
blocks. With both, offset at ss_cold met 0.63 mV on all four samples,
dc_codes read every code exactly at ss_cold and ff_hot, and power read
599 uW at tt (single-corner runs).

45. xschem in batch
-------------------

In batch with -q, xschem exits 10 without a message when a net has no
driver, for example a label on a net that only input pins touch, so the
symbols' pin directions matter and the exit status is the only sign. Without
PDK_ROOT the kit's xschemrc stops before it reads the project's symbol path,
and every block comes out as a missing symbol. A subcircuit symbol with no
schematic beside it is netlisted as an empty subcircuit unless it is marked
spice_primitive. The make target and the test pass PDK_ROOT, give every
symbol that mark and fail on any non-zero exit.

46. Continuous integration past 30 minutes
------------------------------------------

With the model, agreement and flow benches and three planted faults, the
whole CI run of commit 2f27937 took 31.5 minutes (1890 s): the benches 1430 s
and the faults 399 s, of which the bank fault's trim runs, two at a time,
took 393 s. Under that fault the trim bench spent most of its 280 to 330
decisions widening brackets at the codes whose trip points the crossed bits
move by 13 to 23 mV, two times wider at each miss. A miss now reaches eight
times as far, and once a step of the table at vcm falls the rest of the
table is read to 0.5 mV; the fault's trim run at ff_hot then took 211
decisions in place of 334, and the clean table at tt 331 in place of 313.
signoff starts the runs in the order of the rows, so the metastable and
start-up rows, whose single runs take about three minutes, moved to the head
of the project's rows, and the power bench's converter run holds five
conversions in place of eight. The whole run of commit ada52f8 took 64.7
minutes with 419 run-minutes, its unchanged benches 1.9 to 2.3 times slower
than in the 29.9 minute run of commit a715d7c (README, section 2).

47. Tracking distortion of the input switches, and the model that missed it
---------------------------------------------------------------------------

The first model took the tracking delay from the gates' DC resistance on
the array's capacitance. On 64 conversions of a sine near Nyquist at
ss_cold (``make model-vs-transistors``, commit acde151) it gave 49.33 dB
SNDR and its largest spur in bin 4, where the whole converter on transistors
gave 46.72 dB with a second harmonic 13 dB stronger. The cause is the PMOS
of each input transmission gate: at ss_cold its channel forms between 0.5
and 0.9 V and adds about 1.7 pF to its gate and 0.7 pF to its well over the
256 units, which the 50 ohm source must charge, so the network's delay rises
from 460 to 745 ps over the input range. The model now takes the measured
small-signal delay of the whole sampling network at fin over 0 to 1.2 V
(model bench, tracking deck), and gave 46.44 dB on the same samples (commit
4f97ab7). The distortion itself stays: sndr is met with 0.94 dB to spare at
ss_cold and the sfdr stretch row is missed there. A bootstrapped NMOS switch
or a lower source impedance would remove it; neither was tried. That record
ran with the controller's outputs 0.3 ns after the clock edge; the sine deck
now uses the routed 2.0 ns, and has not been run again.

48. Trim unit drawn larger than its model
-----------------------------------------

The benches simulated the kit's model of the 1.8 um vpp cell (0.783 fF),
but the drawn cell extracted at 1.585 fF, 1.229 fF on Magic's ratio for the
kit's m1m2 noshield cells (1.275 and 1.303). The cell now has one finger a
side on each layer and reads 0.783 fF on that ratio, which
``tests/test_trim_unit.py`` holds within 10 %.

49. Short trim steps at the carries into codes 8, 16 and 24
-----------------------------------------------------------

On the extraction these steps were 0.51 to 0.68 of the mean at ff_hot (trim
bench, nominal part, commit f76a0c9). The
units beside the riser alley and beside a filler lacked the neighbouring
p or q column that every other unit node couples to (0.08 against 0.24 fF).
The alley ends and the inner fillers now carry it, and every gate riser
spans the six tracks, since a riser of its bit's length made the bit-2
units 1.2 % stronger. The smallest step is 0.89 of the mean at ff_hot
(commit 9f5bd1d). The rest comes from the units' nodes coupling 0.09 fF to
each other. The couplings were read from the extracted netlists with a
listing, and the 1.2 % from a linear capacitance model of them, neither
kept in the project.

50. The vcm wander in the residual bound
----------------------------------------

With 95 pF on the vcm net a full-scale step moved it 29.9 mV at ss_cold
(settling bench, commit f76a0c9), and the trip point's movement over vcm
+-30 mV made 1.64 of the 3.56 mV residual bound at ff_hot. 2040 MOS cells
under 30 MIM plates a layer gave 11.3 mV and a bound of 2.59 mV with a
12 mV row (settling and trim benches, commit 8da5cea). 2800 cells under 42
plates give 8.22 mV at worst, the vcm_wander row is 9 mV, and the bound
reads 2.32 mV at ff_hot (whole CI run of commit a715d7c), at an estimated
39,000 um2 of decoupling.

51. Trim reach at the crossings
-------------------------------

The columns of item 49 put 0.5 fF more wiring on q than on p, and the high
reach at ss_cold_rc_low fell to 29.17 mV (trim bench, commit a690f2c). A
fourth fixed unit on P, its switch held off, and no columns in the fillers
at the rows' outer ends lift it to 30.66 mV, with -33.67 mV at ss_cold
against the -33 mV margin row. The largest step at ff_hot_rc_high read
3.604 mV against 3.6 mV (``make crossings`` on commit b73f5ef) until the
risers of item 49 made it 3.491 mV (commit 9f5bd1d). In row 0 the held-off
unit's riser to the vdd rail broke metal2 spacing, so it sits in row 2.

52. A calibration from power-up one trim step off
-------------------------------------------------

After the supplies ramped from 0 V and 10 us of reset, the nominal part at
tt calibrated to code 16 and read 2.625 mV (offset bench from power-up,
commit 89d1b3a, extracted comparator), where a start from the operating
point gave code 15 and 0.125 mV (offset bench, commit cdab4eb). The figures below give the search's threshold for bit 4 as the
source in series with the comparator's reference input at which the
trial's majority turns, against the conversion's trip points in the same
terms, +0.025 mV at code 15 and -2.525 mV at code 16, whose midpoint is
-1.25 mV (tt, nominal part, extracted comparator, probe decks that are not
kept).

Two causes put the threshold at +0.04 mV after the power-up. A trim unit
that no code had switched on kept the level that the ramp left on its
floating node, about 1.3 V (power-up run of the offset bench, extracted),
and its switch's drain junction then loaded P
less than at vdd (16 such units at 0.9 V moved the trial's trip point by
0.72 mV on the schematic). The five votes were also taken on held plates,
so the first vote's kickback stayed on them, 0.13 mV after a 0 and
0.58 mV after a 1, and the other four votes followed it.

- Attempt 1, reset code 15, so that every unit is on before the first
  trial: -0.92 mV from the operating point and -0.52 mV from the power-up.
  The first vote still set the others, so it was not kept.
- Attempt 2, kept: reset code 15, and the plates sampled again for one
  clock before each of the five votes, ten clocks a trim bit and 53 to
  cal_done. -1.00 mV from both starts, and the offset bench reads code 15
  and 0.125 mV from the power-up (signoff sim offset --corner tt on commit
  ada52f8, extracted comparator).

The threshold still lies 0.25 mV above the midpoint. The search unit moves
the trip point by 0.577 of the step from code 15 to 16 on the trim bench,
because it is 0.536 of the mean step on the extraction (0.506 on the
schematic) and the carry into code 16 is one of the short steps of item 49,
0.93 of the mean (trim bench at tt on commit cdab4eb, extracted and
schematic). residual_bound now takes the larger of the search unit's shift
and the step less it, in place of half the step, and reads 2.147 mV at tt
(2.08 mV before; trim bench on commit ada52f8, extracted).

In the whole CI run of commit ada52f8 (extracted comparator) every sample
calibrated within 1.625 mV from the power-up, and residual_bound reads
2.41 mV at worst (ff_hot). The
1.625 mV is tt, sample 2, at vcm + 9 mV, which read 1.375 mV on the former
controller from the operating point. That part sits near the threshold
between codes 12 and 13. From the operating point this controller also
reads 1.375 mV at all three levels, and with the search's grid at 0.05 mV
the part reads 1.425 mV after the power-up against 1.375 mV on the former
controller from the operating point (single runs at tt, extracted
comparator, not kept).

53. Whole-converter decks fired the comparator at the operating point
----------------------------------------------------------------------

The controller's outputs sit low at the operating point until its first
event 2 ns in, so sample was low and, with the clock low, clk_cmp high: the
operating point was a decision on unsampled plates with P and Q near
0.06 V. When sample rose, P and Q went back to vdd and lifted the floating
unit nodes well above it, and the SR latch kept that decision. A power-up
state handed to the offset deck through .ic lost its unit levels and its dec
level this way, and the handed-over run ended on code 15 where a 10 us run
with the clock running gave code 16 (tt, extracted, probe decks not kept).
Every whole-converter deck now starts its clock high, so clk_cmp stays low
until the controller's first event; with that start the handed-over run gave
the same first trial as the 10 us run to 0.001 mV.

