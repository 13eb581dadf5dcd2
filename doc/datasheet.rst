.. ============================================================================
.. datasheet.rst    Bidrel 8-bit 10 MS/s SAR ADC datasheet
.. ============================================================================

Bidrel: 8-bit, 10 MS/s SAR ADC on SKY130
========================================

1. Description
--------------

Bidrel is an 8-bit successive-approximation ADC for the general-purpose
analog input of a microcontroller, on SKY130. It converts 0 to 1.2 V against
an external 1.2 V reference at 10 MS/s from a 100 MHz clock, on one 1.62 to
1.98 V supply over -40 to 85 C. The input is sampled on the bottom plates of
a binary cap_mim_m3_1 array of 256 units (2.5 pF with its wiring), and a
StrongARM latch with an SR latch resolves one bit each clock. After every
reset the controller trims the comparator's offset with a 5-bit capacitive
bank, searching for the code with a majority of five decisions a bit, and
holds that code until the next reset.

A conversion takes ten clocks: two to sample and eight to resolve the bits,
MSB first. The calibration takes ten clocks for each of the five trim bits,
five pairs of a sampling clock and a decision clock, and ends 53 clocks
after reset is released. In reset the trim code is 15, so that every unit of
the bank is driven before the search starts.

2. Sources of the figures
-------------------------

Every figure below comes from one whole run of continuous integration
(``.ci/run``) on a clean clone of commit ada52f8 (2026-12-26), unless it says
otherwise.
The comparator is simulated from its own extraction of the drawn layout, and
the other blocks from their schematics. Rows marked "model" come from the
Python model of the converter (``model/``), whose parameters the model bench
simulates at the same corner. The corners are the following.

=========  =======  =======  ========  ==========
Corner     Process  vdd (V)  Temp (C)  Passives
=========  =======  =======  ========  ==========
tt         tt       1.80     27        typical
ss_cold    ss       1.62     -40       high
ss_hot     ss       1.62     85        high
ff_cold    ff       1.98     -40       low
ff_hot     ff       1.98     85        low
=========  =======  =======  ========  ==========

Mismatch is drawn with the kit's own models at fixed seeds, four samples at
each corner for the offset rows and ten at tt for INL.

3. Pins
-------

The converter's pins are listed in the table below.

=============  =========  ==================================================
Pin            Direction  Function
=============  =========  ==================================================
vdda, vddd     supply     1.62 to 1.98 V, analog and logic
vss            supply     ground
vin            input      0 to 1.2 V, from 50 ohm or less
vref           input      1.2 V through 10 ohm, 100 nF at the pin
vcm            input      0.6 V through 1 kohm
clk            input      100 MHz, one conversion each ten clocks
rst_n          input      asynchronous reset, active low; its release starts
                          the calibration
data[7:0]      output     code k for vin in [k, k + 1) LSB, LSB = vref / 256
valid          output     high for one clock when data is new
cal_done       output     high from the end of calibration
trim[4:0]      output     the comparator's trim code
=============  =========  ==================================================

4. Operating conditions
-----------------------

The converter is specified under the conditions below. rst_n must stay low
for at least 10 us after vdd, vref and vcm are applied, because the trim code
found at its release is kept until the next reset.

=========================  ===============================
Condition                  Value
=========================  ===============================
supply                     1.62 to 1.98 V
temperature                -40 to 85 C
clock                      100 MHz, 10 MS/s
reference                  1.2 V through 10 ohm, 100 nF
mid-scale bias             0.6 V through 1 kohm
input source               50 ohm
=========================  ===============================

5. Characteristics
------------------

Each row below is held at every corner of section 2 unless the corner column
names fewer. Worst is the figure of least margin, with the corner or sample
where it occurs. In the source column, "extracted" is the whole converter
with the comparator's extraction and the other blocks' schematics,
"schematic" a block on its schematic alone, and "routed" the controller's
routed layout.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 18 12

   * - Row
     - Limit
     - Worst
     - Where
     - Source
   * - DC codes after calibration, eight inputs, error
     - 1 LSB
     - 0 LSB
     - every corner
     - extracted
   * - residual input-referred offset after a calibration from power-up
     - 2.5 mV
     - 1.625 mV
     - tt, sample 2
     - extracted
   * - residual offset, stretch
     - 1.2 mV
     - 1.625 mV (missed)
     - tt, sample 2
     - extracted
   * - clocks from reset release to the end of calibration
     - 64
     - 53
     - every sample
     - extracted
   * - trip point at the most negative trim code
     - -30 mV
     - -33.67 mV
     - ss_cold
     - extracted
   * - trip point at the most positive trim code
     - +30 mV
     - +36.48 mV
     - ss_cold
     - extracted
   * - largest step between adjacent trim codes
     - 3.6 mV
     - 3.24 mV
     - ff_hot
     - extracted
   * - smallest trim step over the mean step
     - none
     - 0.89
     - ff_hot
     - extracted
   * - residual bound: the search threshold's distance from the farther of
       two adjacent codes, the trip point's movement over vcm +-9 mV and
       the vote's noise allowance
     - 2.5 mV
     - 2.41 mV
     - ff_hot
     - extracted
   * - vcm net's step after a full-scale input step
     - 9 mV
     - 8.22 mV
     - ss_hot
     - schematic
   * - comparator decision time, 1 mV beyond the trip point
     - 3 ns
     - 1.92 ns
     - ss_hot
     - extracted
   * - comparator noise, an estimate from .noise
     - none
     - 329 uV at tt, 411 uV
     - ff_hot
     - extracted
   * - full-scale step from 50 ohm, error at the end of sampling
     - 0.25 LSB
     - 0.0048 LSB
     - ss_hot
     - schematic
   * - DAC error at the comparator clock, worst bit transition
     - 0.25 LSB
     - 0.055 LSB
     - ss_cold
     - schematic
   * - input switch resistance, variation over 0 to 1.2 V
     - 50 ohm
     - 46.3 ohm
     - ss_cold
     - schematic
   * - power at 10 MS/s, logic and reference included
     - 800 uW
     - 597 uW
     - tt
     - extracted
   * - SNDR, fin = 4095/8192 fs
     - 46 dB
     - 46.96 dB
     - ss_cold
     - model
   * - SFDR, fin = 4095/8192 fs, stretch
     - 55 dB
     - 51.60 dB (missed)
     - ss_cold
     - model
   * - INL with the kit's capacitor mismatch
     - 0.75 LSB
     - 0.043 LSB
     - tt, sample 7
     - model
   * - residual offset, model against transistors
     - 1 mV
     - 0.20 mV
     - ff_cold
     - model and extracted
   * - controller, routed: DRC and antenna violations
     - 0
     - 0
     - flow
     - routed
   * - controller setup slack, slow and fast with 5 % derate
     - 0 ns
     - 0.069 ns
     - ss_n40C_1v60
     - routed
   * - controller hold slack, slow and fast with 5 % derate
     - 0 ns
     - 0.257 ns
     - ff_n40C_1v95
     - routed

The vcm net is decoupled on chip by about 360 pF at ss (MOS cells under two
layers of MIM), so a full-scale input step moves it by at most 8.22 mV. The
residual offset is measured on the whole converter at vcm and at vcm
+-9 mV, the limit of that step, after its supplies, reference and bias ramp
from 0 V and reset is held for 10 us. The residual bound takes the trip
point's movement over the same +-9 mV.

6. Offset before and after calibration
--------------------------------------

The table below gives the comparator's input-referred offset of the 20
mismatch samples, at trim code 16 before calibration and on the whole
converter after it.

=========================================  ============================
Figure                                     Value (extracted comparator)
=========================================  ============================
offset at code 16, before calibration      +4.13 to +15.98 mV
residual after calibration, magnitude      0.125 to 1.625 mV
trim codes reached                         9 to 14
samples on their predicted code            16 of 20, the others one below
=========================================  ============================

The predicted code is the one that the search reaches on the sample's own
32-code trim table.

The model calibrates 1000 parts at each corner, their raw offsets drawn
from the mean and standard deviation of 30 mismatch samples at tt (+2.40 mV
and 14.00 mV, ``records/offset_spread.rst``). The share within 2.5 mV is
0.992 at ss_cold and 0.997 to 0.999 at the other corners. The parts that
miss are those whose raw offset lies beyond the trim range.

The trim transfer below is the trip point on the plates against the trim
code at each corner (trim bench, extracted comparator).

.. image:: trim_transfer.png

The model's residual, from its search without noise on the part's own
32-code trim table, is compared with the whole converter's residual at vcm
at each corner in the table below (agreement bench).

=========  =========  =================  ======================  ==========
Corner     Trim code  Model (mV)         Transistors (mV)        Difference
=========  =========  =================  ======================  ==========
tt         15         +0.265             +0.125                  0.140
ss_cold    15         -0.328             -0.375                  0.047
ss_hot     15         -0.724             -0.875                  0.152
ff_cold    16         -1.076             -0.875                  0.201
ff_hot     16         -1.514             -1.375                  0.138
=========  =========  =================  ======================  ==========

7. Dynamic performance
----------------------

The model converts 8192 samples of a full-scale sine at fin = 4095/8192 fs,
with kT/C and comparator noise drawn in every conversion, after a
calibration with noise. The sampling network's tracking delay, measured over
the input range at each corner, carries the input switches' distortion. The
table below gives the model's figures.

=========  =========  =========  ===============
Corner     SNDR (dB)  SFDR (dB)  Largest spur
=========  =========  =========  ===============
tt         48.44      54.60      second harmonic
ss_cold    46.96      51.60      second harmonic
ss_hot     47.88      53.17      second harmonic
ff_cold    48.66      56.00      second harmonic
ff_hot     48.79      57.73      second harmonic
=========  =========  =========  ===============

The spectrum below is the model's at the corner of least SNDR.

.. image:: spectrum.png

The second harmonic sets the SFDR at every corner. It comes from the PMOS of
each input transmission gate, whose channel forms between 0.5 and 0.9 V and
adds capacitance that the 50 ohm source must charge. ``make
model-vs-transistors`` holds the model against the whole converter on 64
conversions of a sine of 31 cycles at ss_cold (outside CI, recorded in
``records/model_vs_transistors.rst``); its run on commit 4f97ab7 gave the
figures below.

==============  ===========  =====  ============
Figure          Transistors  Model  Model, R C
==============  ===========  =====  ============
SNDR (dB)       46.72        46.44  49.33
SFDR (dB)       49.69        51.65  56.93
largest spur    bin 2        bin 2  bin 4
==============  ===========  =====  ============

The last column is an earlier form of the model, which took the tracking
delay from the gates' DC resistance on the array's capacitance alone.

8. Static linearity
-------------------

INL and DNL come from the model's transition levels, noiseless and at DC,
with the bit capacitances of each mismatch sample measured in ngspice at
its seed. The plot below is the tt sample of largest INL.

.. image:: linearity.png

9. Input switch
---------------

The bottom-plate transmission gates are sized so that their parallel
resistance moves by at most 50 ohm over 0 to 1.2 V at ss, 1.62 V, -40 C
(input_switch bench, schematic).

.. image:: input_switch.png

10. Layout
----------

The comparator, with its trim banks, trim drivers and SR latch, is drawn in
Magic (``layout/comparator.tcl``, with the trim unit in
``layout/trim_unit.tcl``) on 8384 um^2, with 661 fF of wiring in its own
extraction. It passes DRC in the kit's KLayout deck and in Magic, and Netgen
matches its extraction to the schematic (274 devices). The drawn 1.8 um trim
capacitor extracts at its model's 0.783 fF on Magic's ratio for the kit's
own cells. The rest of the converter is not drawn.

.. image:: comparator_layout.png

11. Open items
--------------

The items below stand in ``signoff/pending``.

===========================  =================================================
Item                         State
===========================  =================================================
comparator LVS in signoff    signoff's flat extraction loses the vpp cells;
                             ``make comparator-lvs`` stands in
reference_decoupling         no damped on-chip decoupling for the package
ci_time                      whole CI runs take 28.5 to 64.7 minutes, aim 30
===========================  =================================================

The plots are generated by ``doc/plots.py`` from the run folders of the same
CI run.
