settling: sampling and DAC settling of the array, switches and vcm decoupling
* ============================================================================
* settling.sp    sampling network settling and DAC settling
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------
vsupply vdd_pin 0 {vdd}

vref_source vref_source 0 {vref}
rref        vref_source vref_pin 10
cref        vref_pin 0 100n

vcm_source vcm_source 0 {vcm}
rcm        vcm_source vcm 1k

* ----------------------------------------------------------------------------
* Package
* ----------------------------------------------------------------------------
* The package corner of records/package.toml sets package = 1: lead and bond
* wire of 0.2 ohm and 1 nH on each pin, with 1 pF at the pad. At the default
* of 0 the pins join the chip through 1 uohm. The package is switched by
* element values because ngspice's .if loses the kit's parameters.
.param package = 0
rpkg_vdd  vdd_pin   vdd_bond   {package ? 0.2 : 1u}
lpkg_vdd  vdd_bond  vdd        {package * 1n}
cpkg_vdd  vdd       0          {package * 1p}
rpkg_vref vref_pin  vref_bond  {package ? 0.2 : 1u}
lpkg_vref vref_bond vref       {package * 1n}
cpkg_vref vref      0          {package * 1p}
rpkg_vss  0         vss_bond   {package ? 0.2 : 1u}
lpkg_vss  vss_bond  vss        {package * 1n}
cpkg_vss  vss       0          {package * 1p}

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* Rising edges at 2.5 ns + k 10 ns, falling edges 5 ns later.
vclk clk_source 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
rclk clk_source clk 50

* ----------------------------------------------------------------------------
* Controller outputs
* ----------------------------------------------------------------------------
* Each output changes 2.0 ns after its clock edge and passes a kit buffer, as
* the controller's outputs do. The routed controller's latest output comes
* 1.85 ns after the edge at ss_n40C_1v60 (flow bench on commit a0cefff), and
* its constraints hold every output to the same 2.0 ns. Frames of 13 clocks
* start at clocks 0, 13, 26, 39, 52 and 65 (the last one 18 clocks). Each
* samples for two clocks with d at 1000_0000, releases the plates and holds
* that code for five clocks, then applies a second code for five clocks and a
* closing code for one.
*
*   frame  clocks  vin             second code   closing code
*   1      0       0, settled      64            0
*   2      13      0 to 1.2 V      192           255
*   3      26      1.2 V, settled  192           255
*   4      39      1.2 V to 0      64            0
*   5      52      0, settled      64            0
*   6      65      0.6 V           127, then 128 0
.param delay = 2.0n
.param edge  = 100p
.param clock = 10n
.func at(k) {2.5n + k*clock + delay}

vsample sample_source 0 pwl(0 {vdd}
+ {at(2)} {vdd} {at(2)+edge} 0
+ {at(13)} 0 {at(13)+edge} {vdd}
+ {at(15)} {vdd} {at(15)+edge} 0
+ {at(26)} 0 {at(26)+edge} {vdd}
+ {at(28)} {vdd} {at(28)+edge} 0
+ {at(39)} 0 {at(39)+edge} {vdd}
+ {at(41)} {vdd} {at(41)+edge} 0
+ {at(52)} 0 {at(52)+edge} {vdd}
+ {at(54)} {vdd} {at(54)+edge} 0
+ {at(65)} 0 {at(65)+edge} {vdd}
+ {at(67)} {vdd} {at(67)+edge} 0)

vd7 d7_source 0 pwl(0 {vdd}
+ {at(7)} {vdd} {at(7)+edge} 0
+ {at(13)} 0 {at(13)+edge} {vdd}
+ {at(46)} {vdd} {at(46)+edge} 0
+ {at(52)} 0 {at(52)+edge} {vdd}
+ {at(59)} {vdd} {at(59)+edge} 0
+ {at(65)} 0 {at(65)+edge} {vdd}
+ {at(72)} {vdd} {at(72)+edge} 0
+ {at(77)} 0 {at(77)+edge} {vdd}
+ {at(82)} {vdd} {at(82)+edge} 0)

vd6 d6_source 0 pwl(0 0
+ {at(7)} 0 {at(7)+edge} {vdd}
+ {at(12)} {vdd} {at(12)+edge} 0
+ {at(20)} 0 {at(20)+edge} {vdd}
+ {at(26)} {vdd} {at(26)+edge} 0
+ {at(33)} 0 {at(33)+edge} {vdd}
+ {at(39)} {vdd} {at(39)+edge} 0
+ {at(46)} 0 {at(46)+edge} {vdd}
+ {at(51)} {vdd} {at(51)+edge} 0
+ {at(59)} 0 {at(59)+edge} {vdd}
+ {at(64)} {vdd} {at(64)+edge} 0
+ {at(72)} 0 {at(72)+edge} {vdd}
+ {at(77)} {vdd} {at(77)+edge} 0)

vdlow dlow_source 0 pwl(0 0
+ {at(25)} 0 {at(25)+edge} {vdd}
+ {at(26)} {vdd} {at(26)+edge} 0
+ {at(38)} 0 {at(38)+edge} {vdd}
+ {at(39)} {vdd} {at(39)+edge} 0
+ {at(72)} 0 {at(72)+edge} {vdd}
+ {at(77)} {vdd} {at(77)+edge} 0)

vtrack track_source 0 pwl(0 {vdd}
+ {at(2)} {vdd} {at(2)+edge} 0
+ {at(13)} 0 {at(13)+edge} {vdd}
+ {at(15)} {vdd} {at(15)+edge} 0
+ {at(26)} 0 {at(26)+edge} {vdd}
+ {at(28)} {vdd} {at(28)+edge} 0
+ {at(39)} 0 {at(39)+edge} {vdd}
+ {at(41)} {vdd} {at(41)+edge} 0
+ {at(52)} 0 {at(52)+edge} {vdd}
+ {at(54)} {vdd} {at(54)+edge} 0
+ {at(65)} 0 {at(65)+edge} {vdd}
+ {at(67)} {vdd} {at(67)+edge} 0)

xsample_buffer sample_source vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xtrack_buffer  track_source  vss vss vdd vdd track  sky130_fd_sc_hd__buf_2
xd7_buffer     d7_source     vss vss vdd vdd d7     sky130_fd_sc_hd__buf_2
xd6_buffer     d6_source     vss vss vdd vdd d6     sky130_fd_sc_hd__buf_2
xd5_buffer     dlow_source   vss vss vdd vdd d5     sky130_fd_sc_hd__buf_2
xd4_buffer     dlow_source   vss vss vdd vdd d4     sky130_fd_sc_hd__buf_2
xd3_buffer     dlow_source   vss vss vdd vdd d3     sky130_fd_sc_hd__buf_2
xd2_buffer     dlow_source   vss vss vdd vdd d2     sky130_fd_sc_hd__buf_2
xd1_buffer     dlow_source   vss vss vdd vdd d1     sky130_fd_sc_hd__buf_2
xd0_buffer     dlow_source   vss vss vdd vdd d0     sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* Full-scale steps start with the sampling window of frames 2 and 4, on
* bottom plates left at the opposite end by the closing code before them.
vin_source vin_source 0 pwl(0 0
+ {at(13)} 0 {at(13)+edge} {vref}
+ {at(39)} {vref} {at(39)+edge} 0
+ {at(60)} 0 {at(60)+edge} {vcm})
rin vin_source vin 50

* ----------------------------------------------------------------------------
* Sampling network
* ----------------------------------------------------------------------------
xphases clk sample track clk_cmp clk_logic s_top s_bot s_conv vdd vss phases

xbot7 vin vref b7 s_bot s_conv d7 vdd vss bottom_switch weight=128
xbot6 vin vref b6 s_bot s_conv d6 vdd vss bottom_switch weight=64
xbot5 vin vref b5 s_bot s_conv d5 vdd vss bottom_switch weight=32
xbot4 vin vref b4 s_bot s_conv d4 vdd vss bottom_switch weight=16
xbot3 vin vref b3 s_bot s_conv d3 vdd vss bottom_switch weight=8
xbot2 vin vref b2 s_bot s_conv d2 vdd vss bottom_switch weight=4
xbot1 vin vref b1 s_bot s_conv d1 vdd vss bottom_switch weight=2
xbot0 vin vref b0 s_bot s_conv d0 vdd vss bottom_switch weight=1
xbott vin vref bt s_bot s_conv vss vdd vss bottom_switch weight=1

xarray top ref b7 b6 b5 b4 b3 b2 b1 b0 bt vss cap_array
xtop   top ref vcm s_top vdd vss top_switch
xdecap vcm vdd vss vcm_decap

* ----------------------------------------------------------------------------
* Next-stage loads
* ----------------------------------------------------------------------------
* controller clock receiver and its wire
xclk_receiver clk_logic vss vss vdd vdd clk_received sky130_fd_sc_hd__buf_2
cclk_logic    clk_logic vss 5f
* comparator clock and input gates, estimates
cclk_cmp clk_cmp vss 20f
ctop_in  top     vss 15f
cref_in  ref     vss 15f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.csparam supply    = {vdd}
.csparam lsb       = {vref/256}
.csparam reference = {vref}
.csparam packaged  = {package}

.control
set num_threads=1
save v(top) v(ref) v(vcm) v(vref) v(vdd) v(vss) v(clk_cmp) v(s_top) v(s_bot) v(s_conv)
+ v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(bt)
tran 50p 820n
let half = supply / 2

* Plates and vcm are taken against the chip ground, which moves under the
* package model.
let top_chip = v(top) - v(vss)
let vcm_chip = v(vcm) - v(vss)

* Phase gaps
* Leaving sampling at clock 2 and entering it at clock 13, each edge taken as
* the first simulated point past half supply.
let after = time gt 22.5n
let top_open   = vecmin(time + (1 - after * (v(s_top) lt half)))
let bot_open   = vecmin(time + (1 - after * (v(s_bot) lt half)))
let conv_close = vecmin(time + (1 - after * (v(s_conv) gt half)))
let after = time gt 132.5n
let conv_open  = vecmin(time + (1 - after * (v(s_conv) lt half)))
let bot_close  = vecmin(time + (1 - after * (v(s_bot) gt half)))
let gap_top_bot  = (bot_open - top_open) * 1e12
let gap_bot_conv = (conv_close - bot_open) * 1e12
let gap_conv_bot = (bot_close - conv_open) * 1e12
echo "gap_top_bot_ps = $&gap_top_bot"
echo "gap_bot_conv_ps = $&gap_bot_conv"
echo "gap_conv_bot_ps = $&gap_conv_bot"

* vcm and top plate during the full-scale steps
* Frames 2 and 4, from the step to the end of the frame.
let rise = (time gt 132.6n) * (time lt 262.5n)
let fall = (time gt 392.6n) * (time lt 522.5n)
let both = rise + fall
let vcm_before_rise = vecmax(vcm_chip * (time lt 132.6n) * (time gt 130n))
let vcm_before_fall = vecmax(vcm_chip * (time lt 392.6n) * (time gt 390n))
let vcm_rise = vecmax(vcm_chip * rise) - vcm_before_rise
let vcm_fall = vcm_before_fall - vecmin(vcm_chip * fall + 10 * (1 - fall))
let vcm_step = vcm_rise
if vcm_fall > vcm_step
  let vcm_step = vcm_fall
end
let vcm_step = 1000 * vcm_step
let top_min = vecmin(top_chip * both + 10 * (1 - both))
let top_max = vecmax(top_chip * both - 10 * (1 - both))
echo "vcm_step_mv = $&vcm_step"
echo "top_min_v = $&top_min"
echo "top_max_v = $&top_max"

* Plates at a high input
* Frames 2 and 3 release the plates at vin = 1.2 V. The bottom plates are
* taken against vref, which carries the wells of their PMOS switches, and the
* top plate against the substrate under its NMOS switches.
let high = (time gt 132.6n) * (time lt 392.5n)
let bottom_over = vecmax((v(b7) - v(vref)) * high - 10 * (1 - high))
foreach plate b6 b5 b4 b3 b2 b1 b0 bt
  let over = vecmax((v($plate) - v(vref)) * high - 10 * (1 - high))
  if over > bottom_over
    let bottom_over = over
  end
end
let bottom_over = 1000 * bottom_over
let top_low = vecmin(top_chip * high + 10 * (1 - high))
echo "bottom_over_vref_mv = $&bottom_over"
echo "top_low_v = $&top_low"

* Chip-side reference and supplies
* Largest departure from the pin voltages once the first conversion starts
let running = time gt 22.5n
let vref_bounce = 1000 * vecmax(abs(v(vref) - reference) * running)
let vdd_bounce  = 1000 * vecmax(abs(v(vdd) - supply) * running)
let vss_bounce  = 1000 * vecmax(abs(v(vss)) * running)
echo "package_model = $&packaged"
echo "vref_bounce_mv = $&vref_bounce"
echo "vdd_bounce_mv = $&vdd_bounce"
echo "vss_bounce_mv = $&vss_bounce"

* Plates at the clk_cmp edge
* On a uniform grid, searched from the clk falling edge of each listed clock
* and interpolated between points. A clk_cmp found already high marks the
* run broken, so the figures print as failed.
linearize v(top) v(ref) v(clk_cmp) v(vss)
let top_grid = v(top) - v(vss)
let ref_grid = v(ref) - v(vss)
let step = time[1] - time[0]
let half = supply / 2
let broken = 0
let top_at  = vector(84) * 0
let diff_at = vector(84) * 0
foreach c 2 6 7 11 15 19 20 24 28 32 33 37 41 45 46 50 54 58 59 63 67 71 72 76 77 81
  let i = floor((7.5n + $c * 10n) / step)
  if v(clk_cmp)[i] > half
    let broken = 1
  end
  while v(clk_cmp)[i] < half
    let i = i + 1
  end
  let w = (half - v(clk_cmp)[i - 1]) / (v(clk_cmp)[i] - v(clk_cmp)[i - 1])
  let top_now = top_grid[i - 1] + w * (top_grid[i] - top_grid[i - 1])
  let ref_now = ref_grid[i - 1] + w * (ref_grid[i] - ref_grid[i - 1])
  let top_at[$c] = top_now
  let diff_at[$c] = top_now - ref_now
end

* Sampled difference
* Each step frame is compared with the settled frame after it, at the same
* code and the same time after release. The constant part of top - ref
* (charge injection and parasitic attenuation, common to every input) cancels,
* and what is left is the settling error of the step.
let error_rise = abs(diff_at[19] - diff_at[32]) / lsb
let error_fall = abs(diff_at[45] - diff_at[58]) / lsb
let error = error_rise
if error_fall > error
  let error = error_fall
end
let reference_spread = abs(diff_at[6] - diff_at[58]) / lsb
let gain = (diff_at[58] - diff_at[32]) / (256 * lsb)
let plate_offset = 1000 * (diff_at[58] + diff_at[32]) / 2

* DAC settling
* Top plate at the clk_cmp edge against its value four clocks later at the
* same code: release to 1000_0000, 128 to 64 or 192, and 128 to 127 and back.
let dac_release = 0
foreach c 2 15 28 41 54 67
  let e = abs(top_at[$c] - top_at[$c + 4]) / lsb
  if e > dac_release
    let dac_release = e
  end
end
let dac_msb = 0
foreach c 7 20 33 46 59
  let e = abs(top_at[$c] - top_at[$c + 4]) / lsb
  if e > dac_msb
    let dac_msb = e
  end
end
let dac_carry = 0
foreach c 72 77
  let e = abs(top_at[$c] - top_at[$c + 4]) / lsb
  if e > dac_carry
    let dac_carry = e
  end
end
let dac_error = dac_release
if dac_msb > dac_error
  let dac_error = dac_msb
end
if dac_carry > dac_error
  let dac_error = dac_carry
end

* Figures
if broken > 0
  echo "error_lsb = failed"
  echo "dac_error_lsb = failed"
else
  echo "error_lsb = $&error"
  echo "error_rise_lsb = $&error_rise"
  echo "error_fall_lsb = $&error_fall"
  echo "reference_spread_lsb = $&reference_spread"
  echo "sampling_gain = $&gain"
  echo "plate_offset_mv = $&plate_offset"
  echo "dac_error_lsb = $&dac_error"
  echo "dac_release_lsb = $&dac_release"
  echo "dac_msb_lsb = $&dac_msb"
  echo "dac_carry_lsb = $&dac_carry"
end
.endc
.end
