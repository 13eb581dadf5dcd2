# Bidrel

Bidrel is an 8-bit, 10 MS/s successive-approximation ADC on SKY130 for the
general-purpose analog input of a microcontroller. It converts 0 to 1.2 V
against an external 1.2 V reference from a 100 MHz clock, on one 1.62 to 1.98 V
supply over -40 to 85 C. A binary cap_mim_m3_1 array samples the input on its
bottom plates, and a StrongARM latch with an SR latch resolves one bit a clock.
The comparator offset is trimmed by a 5-bit capacitive bank, whose code a search
sets after every reset.

## 1. Block diagram

The blocks below are one SPICE subcircuit each, in `cells/`. The controller is
SystemVerilog in `rtl/`, run in ngspice through d_cosim and Verilator. The comparator
is also drawn, and every bench simulates its extracted netlist (section 3).

```
             track                               sample
 vin ──50Ω──[TG]──┐                      ┌──[top_switch]──┐
 vref ─10Ω──[P ]──┼─ b7..b0, bt ─ array ─┤ top            ├── vcm net ──1kΩ── vcm pin
 vss ───────[N ]──┘   (256 C)            │                │   (vcm_decap, 360 pF)
   bottom_switch                         │     ┌─[C_ref switch]
                                     inp │     │ inn  (C_ref = 64 C)
                                   ┌─────┴─────┴────┐
 clk ──► phases ── clk_cmp ───────►│ comparator     │
           │ s_top s_bot s_conv    │ StrongARM,     ├── dec ──► controller ──► data[7:0]
           └──► switch drivers     │ trim bank, SR  │◄── trim[4:0]           valid, cal_done
                                   └────────────────┘    trim_search
```

The top level is also an xschem schematic, `xschem/bidrel.sch`, with one
symbol per block. Continuous integration netlists it in batch (`make xschem`),
and `tests/test_xschem.py` fails on any instance, subcircuit, pin net or
parameter in which it differs from `cells/bidrel.spice`.

## 2. Results

The datasheet, `doc/datasheet.rst`, gives the same figures with the converter's
pins, operating conditions and plots.

The figures below come from one whole run of continuous integration
(`.ci/run`) on a clean clone of commit ada52f8 on 2026-12-26, with a copy of
the shared folder beside it. Every
transistor bench of the converter simulates the comparator's own extraction
of its drawn layout (section 3) and the other blocks from their schematics;
signoff's table labels these figures "on the schematic" because of those
other blocks. The sndr, sfdr, inl and parts_within rows come from the Python
model (section 4), whose block parameters the model bench simulates at the
same corner, and model_agreement holds the model against the transistors.
The controller's rows come from its routed layout (section 10). Worst is
over the corners named in the specification (tt, ss_cold, ss_hot, ff_cold,
ff_hot) and, where a row draws mismatch, over four samples at each (ten at
tt for inl).

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| function_typical: eight DC codes after calibration | 1 LSB | 0 LSB | tt | transistors | met |
| dc_codes: the same at every corner | 1 LSB | 0 LSB | all five | transistors | met |
| residual_offset, on the whole converter after a power-up, worst of vcm and vcm +-9 mV | 2.5 mV | 1.625 mV | tt, sample 2 | transistors | met |
| residual_offset_stretch | 1.2 mV | 1.625 mV | tt, sample 2 | transistors | missed (stretch) |
| raw_offset at code 16, reported | none | +4.13 to +15.98 mV | 20 samples | transistors | reported |
| calibration_clocks | 64 | 53 | all | transistors | met |
| trim_range_low, trim_margin_low | -30 mV, -33 mV | -33.67 mV | ss_cold | transistors | met |
| trim_range_high, trim_margin_high | +30 mV, +33 mV | +36.48 mV | ss_cold | transistors | met |
| trim_step (project row) | 3.6 mV | 3.24 mV | ff_hot | transistors | met |
| trim_step_evenness, smallest step over the mean step (project row) | none | 0.89 to 0.92 | ff_hot least | transistors | reported |
| residual_bound (project row) | 2.5 mV | 2.41 mV | ff_hot | transistors | met |
| vcm_wander (project row) | 9 mV | 8.22 mV | ss_hot | transistors | met |
| decision_time | 3 ns | 1.92 ns | ss_hot | transistors | met |
| metastable_overlap, metastable_settle (project rows) | 0 ps, 4 ns | 0 ps, 3.68 ns | ss_cold | transistors | met |
| comparator_noise, an estimate from .noise | none | 329 uV at tt, 411 uV worst | ff_hot | transistors | reported |
| sampling_settling | 0.25 LSB | 0.0048 LSB | ss_hot | transistors | met |
| dac_settling (project row) | 0.25 LSB | 0.055 LSB | ss_cold | transistors | met |
| bottom_plate_excursion (project row) | 200 mV | 111 mV | ss_hot | transistors | met |
| top_plate_low (project row) | -0.25 V | -0.171 V | ff_cold | transistors | met |
| top_switch_first, conversion_after_bottom (project rows) | 150 ps, 100 ps | 242 ps, 237 ps | ff_cold | transistors | met |
| input_switch_span | 50 ohm | 46.3 ohm | ss_cold | transistors | met |
| power, with the synthesized controller | 800 uW | 597 uW | tt | transistors | met |
| startup_drift, startup_codes (project rows) | 0.2 mV, 1 LSB | 0.0004 mV, 0 LSB | tt | transistors | met |
| sndr | 46 dB | 46.96 dB | ss_cold | model | met |
| sfdr (stretch) | 55 dB | 51.60 dB | ss_cold | model | missed (stretch) |
| inl | 0.75 LSB | 0.043 LSB | tt, sample 7 | model | met |
| parts_within, share of 1000 parts within 2.5 mV (project row) | none | 0.992 | ss_cold | model | reported |
| model_agreement | 1 mV | 0.20 mV | ff_cold | model, transistors | met |
| controller_bench, reset_test | 0 | 0 | RTL, gate level | logic | met |
| route_violations | 0 | 0 | flow | routed | met |
| setup_slack, hold_slack | 0 ns | 0.069 ns, 0.257 ns | slow, fast | routed | met |

The drawn comparator alone (`signoff/comparator.toml`, same run) passed
DRC in the kit's KLayout deck and in Magic, its decision_time (1.93 ns at
ss_hot on the extraction) and its planted layout fault. The table below gives
its figures.

| Figure | Value |
|---|---|
| comparator.area_um2 | 8384 um^2 |
| comparator.wiring_fF, the own extraction's wiring capacitance | 661 fF |
| devices matched by `make comparator-lvs` | 274 |

The converter's configuration ended in SIGNOFF PASS: all 32 of its rows met
or reported, its three planted faults caught and its lock matched. The
crossed bank bits failed trim_step at every corner, the narrow input PMOS
failed sndr, and the vote kept on two decisions of five failed
controller_bench. The comparator's configuration ended in SIGNOFF OPEN,
because its LVS item is a `tool:` row in `signoff/pending`, which `make
comparator-lvs` stands in for. The design is therefore not signed off as a
whole. `analysis/same_part.py` found all 20 mismatch samples calibrated to
the code that their own trim table predicts, or one below it (16 on it).
The job exited with status 0.

The residual_offset_stretch row reads 1.625 mV at tt, sample 2, at vcm +
9 mV, a part near the search's threshold between codes 12 and 13
(`doc/failures.rst`, item 52).

The job took 64.7 minutes of wall time on 8 cores (3880 s, 22:46 to 23:51
UTC), against the 30 minutes aimed at: the converter's benches took 3388 s
and its planted faults 400 s after them. The benches whose simulations
commits 89d1b3a and ada52f8 left unchanged (settling, metastable, trim and
model) ran 1.9 to 2.3 times slower than in the whole run of commit a715d7c,
which took 29.9 minutes (1793 s), and two later runs of those same benches
took 44.9 and 46.7 minutes. Earlier runs took 28.5 to 31.5 minutes
(`doc/failures.rst`, item 46), so the aim is not held. The table below gives each bench's runs, each
timed from its command file to its log in its run folder, 419 run-minutes
in all. The power-up run takes 0.3 to 0.6 minutes of each offset run.

| Bench | Runs | Minutes a run | Run-minutes |
|---|---|---|---|
| offset | 20 | 8.8 to 13.0 | 211 |
| agreement | 5 | 10.0 to 11.4 | 53 |
| trim | 25 | 1.2 to 4.5 | 50 |
| dc_codes | 5 | 8.2 to 10.1 | 46 |
| power | 1 | 17.8 | 18 |
| settling | 5 | 2.1 to 2.7 | 12 |
| model | 15 | 2.3 or less | 9 |
| metastable, startup | 1 each | 5.5, 8.9 | 14 |
| flow, controller | 1 each | 2.5, 1.5 | 4 |
| decision, noise, input_switch | 8 | 1.0 or less | 2 |

The offset bench calibrates the converter after a power-up. Its first run
(`benches/power_up.sp`) ramps the supplies, the reference and the bias from
0 V in 20 ns and holds reset for 10 us, with the clock held high and a 5 ns
step cap. The calibration and the conversions (`benches/offset.sp`) then
start from every node's voltage at the end of that run. The offset bench
picks each conversion's input from the codes before it and ends once its
three levels of vcm are bracketed to 0.25 mV, and the offset and dc_codes
decks use KLU (`doc/failures.rst`, item 39).

## 3. Comparator layout

The comparator, with its trim bank, trim drivers and SR latch, is drawn by
one Magic Tcl script, `layout/comparator.tcl`, which `make layout` runs into
`build/layout/` (the GDS is not committed). Its transistors come from the
kit's generator, each with its own guard ring and a metal1 rail on the
ring's bottom side. Rows of devices alternate with routing channels, in which
metal2 stubs rise to metal3 tracks and metal4 risers join a net's tracks
across channels. The plot below is `doc/comparator_layout.png`
(`make layout-plot`).

![Comparator layout](doc/comparator_layout.png)

The matching that the design needs is drawn as follows.

| Part | Arrangement |
|---|---|
| Input pair | each side split in two halves, in one row inp_a, inn_a, inn_b, inp_b (A B B A) about the axis, with the neutralisation transistors beside them and a dummy at each end |
| Latch, reset devices, output inverters, SR latch | mirrored about the axis, P side left and Q side right |
| Routing | the two nets of each pair (p and q, outp and outn, inp and inn, set and clear, dec and dec_b) on mirrored tracks and risers; a net of its own on the axis or on two mirrored risers |
| Integration capacitors | eleven kit vpp cells a node, in two mirrored columns |
| Trim banks | three rows of twelve units a side, mirrored unit for unit, Q's search unit and fillers where P has its three always-on units and its unit held off; a ground track between each row's node track and its gate lines, and the risers in an alley between the banks with ground risers beside p and q |
| Trim unit surroundings | every unit node faces the p or q and vss columns of a neighbour: the alley end of each row and every inner filler carry the same columns, so every unit node couples to its side within 3.0 % (the extracted netlist of commit 656287a, read by a listing that is not kept in the project) |

The bank's unit capacitor, the kit's 1.8 um vpp cell, has a model but no
layout in the kit, so `layout/trim_unit.tcl` draws it, with one finger a
side on each layer. Magic's flat extraction reads the kit's own m1m2
noshield cells at 1.275 and 1.303 times their models, and the drawn cell at
1.010 fF, which is 0.783 fF on the mean of those ratios, the model's value
(Magic's extraction in `tests/test_trim_unit.py`, run on commit a715d7c).
`tests/test_trim_unit.py` extracts the three cells and fails when the drawn
cell moves more than 10 % from its model. signoff
flattens a layout before Magic extracts it, and Magic writes vpp cells only
as subcircuit calls, so signoff's own LVS finds none of them; that item
stands in `signoff/pending` with the reason. `make comparator-lvs` stands in
for it: Magic extracts the layout with the vpp cells as calls and the
transistors flat, with C-only parasitics, and Netgen matches that netlist to
`cells/comparator.spice` with the kit's setup file. The same netlist is the
comparator's `extracted` netlist in both configurations, so every bench of
the converter simulates the drawn comparator. The schematic carries no
estimated wire load and matches the layout device for device.

## 4. Converter model

The SNDR, SFDR and INL rows are judged on a Python model of the converter
(`model/`), whose parameters the `model` bench (`benches/model.py`) simulates
at the corner being judged. The bench writes its own small decks
(`benches/model_decks/`) around the corner's header and cells, runs them in
ngspice, and hands their figures to the model. Each mechanism is one module,
and each takes its figures from the deck given in the table below.

| Mechanism | Module | Deck and figure |
|---|---|---|
| kT/C of the top plate and C_ref | `sampling.py` | `array.sp`, capacitances from an AC run |
| input tracking, v_sampled = vin - tau(vin) dvin/dt when the top switch opens | `sampling.py` | `tracking.sp`, delay of the sampled difference behind the 50 ohm source at fin, over 0 to 1.2 V in 25 mV steps |
| bit capacitances, top-plate parasitic and gain | `array.py` | `array.sp`, each bit's current from its own bottom-plate source |
| comparator noise, an estimate from .noise | `comparator.py` | `trim.sp`, at code 16 as in the trim bench |
| trim table and the offset search (five bits, majority of five) | `comparator.py` | `trim.sp`, 32 codes at vcm to 0.05 mV, and code 16 with the search unit on |
| DAC settling at the comparator clock | `settling.py` | `settling.sp`, share of the release step and of a 64 LSB bit step left at the clk_cmp edge |

The tracking delay is measured on the whole sampling network in tracking
(transmission gates, array, top switch, vcm decoupling and the 50 ohm source),
so it holds the gates' resistance and every capacitance that moves with vin.
The largest of these is the channel of the gates' PMOS, which forms between
0.5 and 0.9 V and then adds about 1.7 pF to its gate and 0.7 pF to its well
over the 256 units at ss_cold (operating points of the tracking network).
The gates' DC resistance on the array's capacitance alone gave a delay that
moved less than half as much over the input range, and a second harmonic
13 dB below the transistors' on the short sine described at the end of this
section.

The model calibrates with noise, as the controller does. Every decision of
the search is made on plates sampled again for it, so each of the five
decisions of a trim bit draws its own kT/C and its own comparator noise. It then converts 8192 samples of a full-scale sine (half an LSB
inside the input range) at fin = 4095/8192 fs, with fresh kT/C and decision
noise in every conversion, from a fixed seed. SNDR and SFDR come from
`analysis/spectrum.py`. INL comes from the transition levels of the same
part, noiseless and at DC, through `analysis/linearity.py`.

Capacitor mismatch is not drawn in Python. A mismatch sample measures the
capacitance of each of its bits in ngspice at the sample's seed, with the
comparator, array and top switch placed first and in that order, as in the
trim bench and the converter. The seed then draws the same part, so the
model's INL belongs to the very array that the transistor benches of that
sample simulate. The kit's model library sets that draw (SKY130 SPICE
models, global mismatch parameters: sw_mm_cmim = 4.7e-3 for
sky130_fd_pr__cap_mim_m3_1, the sigma of the area capacitance being the
coefficient over sqrt(W L) in um), which is 0.24 % for the array's 2.0 um
effective unit. A mismatch sample prints only inl_lsb, and the corners carry
no mismatch. The model's residuals (`residual_mv`, and
`noiseless_residual_mv` for the search without noise) are trip points on the
plates after the search unit is switched off.

The figures below are from the model, with block parameters from the
extracted comparator and the other blocks' schematics, in the whole CI run
of commit ada52f8 (section 2). The last column is the time of the four
ngspice runs, eight runs sharing the machine. The model itself takes well
under a second.

| Corner | SNDR (dB) | SFDR (dB) | Tracking delay (ps) | Trim code | Residual (mV) | Parts within 2.5 mV | Block runs (s) |
|---|---|---|---|---|---|---|---|
| tt | 48.44 | 54.60 | 329 to 496 | 15 | -0.24 | 0.997 | 123 |
| ss_cold | 46.96 | 51.60 | 462 to 749 | 15 | 0.34 | 0.992 | 82 |
| ss_hot | 47.88 | 53.17 | 546 to 753 | 15 | 0.72 | 0.997 | 92 |
| ff_cold | 48.66 | 56.00 | 232 to 381 | 16 | 1.05 | 0.997 | 139 |
| ff_hot | 48.79 | 57.73 | 266 to 418 | 16 | 1.51 | 0.999 | 103 |

The SNDR row is met at every corner, with 0.96 dB to spare at ss_cold. The
SFDR stretch row is missed at tt, ss_cold and ss_hot. At every corner the
largest spur is the second harmonic (bin 2), from the tracking delay's rise
with vin. In the same run the ten mismatch samples at tt gave an INL of
0.021 to 0.043 LSB against the 0.75 LSB limit. The trim table takes most of
a corner's time. The planted fault `tests/faults/input_pmos_narrow.patch`
draws the transmission gate's PMOS at 0.42 um for 2.42 um, and the model's
SNDR at ss_cold falls to 39.66 dB (the faults check of the same CI run,
model figures from the faulted schematic).

The model also calibrates 1000 parts at each corner. Their raw offsets are
drawn from a normal distribution with the mean and standard deviation that
30 mismatch samples of the trim bench at tt gave (`make offset-spread`,
`records/offset_spread.rst`: +2.40 mV and 14.00 mV, from -29.95 to
+28.80 mV). Each part's trim table is the corner's table moved by its raw
offset less the nominal part's, and each is searched with noise as the
controller searches. The parts_within row reports the share of parts whose
residual lies within 2.5 mV, a figure of the model. The parts that miss are
those whose raw offset lies beyond the trim range. At ss_cold, where the
range is narrowest, 12 of the 1000 parts lie beyond it and 8 miss 2.5 mV.
In the run of commit a715d7c every part within the range ended within
2.17 mV at every corner (its draws replayed by hand on that run's trim
tables, with the plates' kT/C drawn once a trim bit as the model then did, a
replay that is not kept). The four mismatch samples at each corner of the
transistor benches lie within the range.

`make model-vs-transistors` holds the model against the whole converter on
64 conversions of a sine near Nyquist at ss_cold (about 20 minutes on one
core) and writes `records/model_vs_transistors.rst`. Its run on commit
4f97ab7 gave the figures in the table below. The largest spur of both is the
second harmonic (bin 2). On commit acde151, with the tracking delay taken
from the gates' DC resistance on the array alone, the model gave 49.33 dB
and 56.93 dB on the same samples.

| Figure | Transistors | Model |
|---|---|---|
| SNDR (dB) | 46.72 | 46.44 |
| SFDR (dB) | 49.69 | 51.65 |

## 5. Commands

The main job builds the controller for d_cosim and its gate-level netlist,
draws the comparator and extracts it, then calibrates the converter and converts the eight DC inputs on transistors
at the typical corner, printing the codes:

    make all && signoff sim signoff/bidrel.toml dc_codes --corner tt

The tests run pytest on the product's Python code and the comparator's Netgen
match (`make comparator-lvs`), then `signoff run` whole on
each configuration in `signoff/`, compare each mismatch sample's calibrated trim
code with the code that its own trim table predicts (`analysis/same_part.py`),
and print `signoff/pending`:

    make all && make test

Continuous integration (`.ci/run`) installs the Python packages of
`requirements.txt` and runs the second command.

Five longer runs are kept outside continuous integration, and their results
are recorded in `doc/failures.rst`, `doc/crossings.rst`,
`records/model_vs_transistors.rst` and `records/offset_spread.rst`.
The table below lists them.

| Target | Runs |
|---|---|
| `make package` | the settling bench at ff_cold with and without a package model of 0.2 ohm, 1 nH and 1 pF on vref and each supply |
| `make noisy-calibration` | one calibration at tt and ss_cold with seeded comparator noise, against the same part without it |
| `make crossings` | dc_codes, trim and decision at eight process, supply, temperature and passive crossings, written to `doc/crossings.rst` |
| `make offset-spread` | the trim bench at tt over 30 mismatch samples, whose raw offsets' mean and spread the model's parts are drawn from, written to `records/offset_spread.rst` |
| `make model-vs-transistors` | 64 conversions of a sine, 31 cycles, on the whole converter at ss_cold against the model on the same instants, written to `records/model_vs_transistors.rst` |
| `make layout-plot` | the layout plot `doc/comparator_layout.png`, with KLayout's module under `$PYTHON_EXE` |
| `make datasheet-plots` | the datasheet's plots in `doc/`, from the last `signoff run` of `signoff/bidrel.toml`, with matplotlib |

## 6. Tools

The project needs ngspice with XSPICE and d_cosim, Verilator, Yosys with
read_slang, Icarus Verilog, xschem, Python 3 with numpy, scipy and pytest
(and matplotlib for the datasheet's plots), Magic and Netgen, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off command. The last
line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failed item stands in `signoff/pending` with its reason,
and the design is not signed off.

## 7. Operating requirements

The reference, bias and supplies must be settled before the calibration runs,
because the trim code is kept until the next reset. rst_n must therefore stay
low for at least 10 us after vdd, vref and vcm are applied. The table below
gives the pins.

| Pin | Direction | Function |
|---|---|---|
| vdda, vddd | supply | 1.62 to 1.98 V, analog and logic |
| vss | supply | ground |
| vin | input | 0 to 1.2 V, from 50 ohm or less |
| vref | input | 1.2 V through 10 ohm with 100 nF at the pin |
| vcm | input | 0.6 V through 1 kohm |
| clk | input | 100 MHz, one conversion each ten clocks |
| rst_n | input | asynchronous reset, low active, starts the calibration on release |
| data[7:0] | output | code k for vin in [k, k+1) LSB, LSB = vref/256 |
| valid | output | high for one clock when data is new |
| cal_done | output | high from the end of calibration |
| trim[4:0] | output | the comparator's trim code |

## 8. Stability and start-up

The converter has no feedback amplifier and no self-biased block. The
mid-scale bias and the reference come from outside the chip, and the
comparator is a dynamic latch that starts every decision from its reset, so
no stability or start-up row applies.

## 9. Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | analog blocks and the top `bidrel`, SPICE |
| `xschem/` | symbols of the blocks and the top-level schematic, with their generator |
| `rtl/` | controller, its d_cosim wrapper, testbenches, synthesis script |
| `benches/` | ngspice benches, one a figure group, and the model bench's decks in `benches/model_decks/` |
| `layout/` | the comparator's Magic script, its own extraction and Netgen match, the plot script |
| `analysis/` | code capture and the benches' post-processing, Python |
| `model/` | the converter model, one module a mechanism, Python |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `records/` | configurations of the runs kept outside continuous integration, the crossings and sine scripts, and the sine record |
| `flow/` | the controller's ORFS configuration, constraints, flow script and timing script |
| `doc/` | datasheet with its plots and their script, design review table, design failures, crossings and the layout plot |

## 10. Routed controller

The controller is placed and routed by the stock OpenROAD-flow-scripts flow
for sky130hd at 100 MHz, from `rtl/controller.sv` with `flow/config.mk` and
the constraints `flow/controller.sdc`. `make flow` runs it from an empty
`build/flow/` with a fixed seed, in about 1.5 minutes on two cores. The flow
repairs timing at two Liberty corners, ss_n40C_1v60 and ff_n40C_1v95, which
bound the converter's 1.62 to 1.98 V and -40 to 85 C. The constraints take
dec 9 ns after the rising edge, which is clk_cmp at the falling edge plus the
4 ns of the metastable_settle row, and hold every output to 2.0 ns after the
clock edge.

dec therefore leaves about 1 ns before the next edge at the slow corner. The
controller forms both next states of the data bits, the votes and the trim
bits from its registers alone, and dec selects one of them through a single
inverting mux in front of each of those 16 flip-flops. The mux is a module of
its own (`decision_select`), which synthesis keeps, so that it is neither
merged into the logic ahead of it nor turned into a flip-flop enable. The
outputs that reset high (sample, d[7], trim[3:0] and trim_search) are stored
inverted in reset flip-flops, which are about 0.6 ns faster from clock to
output than the set type at the slow corner.

The output budget is taken from the DAC. At the slow corner the clock tree
takes 0.57 ns and a reset flip-flop with its port buffer about 1.2 ns, so the
1.5 ns first budgeted could not be met. The settling bench moves every
controller output 2.0 ns after the clock edge, the routed worst of 1.85 ns
rounded up, and the constraints hold the outputs to the same 2.0 ns. The
table below gives its rows from `signoff sim signoff/bidrel.toml settling
--corner ss_cold` and `--corner ss_hot` on commit ea8f951, on the schematic.

| Row | Limit | ss_cold | ss_hot |
|---|---|---|---|
| dac_settling | 0.25 LSB | 0.055 LSB | 0.0011 LSB |
| sampling_settling | 0.25 LSB | 0.0016 LSB | 0.0022 LSB |

The flow bench (`benches/flow.py`) runs the flow, reads the routing
violations from its route log and DRC report, and times the routed design in
OpenSTA at each corner alone. Parasitics are extracted by OpenRCX with the
kit's maximum RC at the slow corner and its minimum RC at the fast one, and
every delay is derated by 5 %, early and late. The table below gives its
figures from the flow bench in the whole CI run of commit ada52f8, on the
routed layout.

| Figure | Value |
|---|---|
| standard cells, without fill and taps | 277 |
| design area, die | 3090 um^2, 77.6 um by 77.6 um |
| routing DRC violations, antenna nets | 0, 0 |
| setup slack at ss_n40C_1v60, ff_n40C_1v95 | 0.069 ns, 0.740 ns |
| hold slack at ss_n40C_1v60, ff_n40C_1v95 | 0.848 ns, 0.257 ns |

Setup is limited by the outputs at the slow corner, where d[2] reaches its
pin 1.83 ns after the clock edge. The paths from dec through the muxes had
0.23 ns of slack there on the routed design of commit a715d7c (OpenSTA with
the bench's extraction and derates, every endpoint reported). The worst hold
path at the fast corner runs from the track flip-flop back to itself
(0.257 ns), and the removal checks of the synchronized reset follow with
0.33 ns. The flow's own estimate puts hold about 0.1 ns above the bench's
figure, so the flow repairs hold to a margin of 0.3 ns. On the design of
commit a715d7c the flow's finish report, with its own parasitics and
without derates, had 0.68 ns of clock tree in place of 0.57 ns and gave
-0.07 ns of setup at the slow corner. The rows are judged on the bench's
figures.
