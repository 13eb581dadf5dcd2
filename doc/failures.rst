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
that much (-36.9 mV to +25.1 mV at ss, -40 C). Four fixed units on node P
move the trip point back, and because the units and the kickback both scale
with the pair's Id/gm, the correction holds over corners.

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
alters the sources' values and runs in about 2.5 minutes.
