model settling: top plate at the comparator clock after release and a bit step
* ============================================================================
* settling.sp    DAC settling share at release and at one bit step
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0

vref_source vref_source 0 {vref}
rref        vref_source vref 10
cref        vref 0 100n

vcm_source vcm_source 0 {vcm}
rcm        vcm_source vcm 1k

* ----------------------------------------------------------------------------
* Clock and controller outputs
* ----------------------------------------------------------------------------
* Rising edges at 2.5 ns + k 10 ns. vin = 0 is sampled in clocks 0 and 1,
* released at clock 2 with d at 1000_0000, and d moves to 0100_0000 at clock 5.
* Each output changes 2.0 ns after its edge and passes a kit buffer, as the
* routed controller's outputs do at ss_n40C_1v60 (1.85 ns, rounded up).
vclk clk_source 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
rclk clk_source clk 50

.param delay = 2.0n
.param edge  = 100p
.func at(k) {2.5n + k*10n + delay}

vsample sample_source 0 pwl(0 {vdd} {at(2)} {vdd} {at(2)+edge} 0)
vtrack  track_source  0 pwl(0 {vdd} {at(2)} {vdd} {at(2)+edge} 0)
vd7     d7_source     0 pwl(0 {vdd} {at(5)} {vdd} {at(5)+edge} 0)
vd6     d6_source     0 pwl(0 0     {at(5)} 0     {at(5)+edge} {vdd})
vdlow   dlow_source   0 0

xsample_buffer sample_source vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xtrack_buffer  track_source  vss vss vdd vdd track  sky130_fd_sc_hd__buf_2
xd7_buffer     d7_source     vss vss vdd vdd d7     sky130_fd_sc_hd__buf_2
xd6_buffer     d6_source     vss vss vdd vdd d6     sky130_fd_sc_hd__buf_2
xdlow_buffer   dlow_source   vss vss vdd vdd dlow   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Sampling network
* ----------------------------------------------------------------------------
vin_source vin_source 0 0
rin        vin_source vin 50

xphases clk sample track clk_cmp clk_logic s_top s_bot s_conv vdd vss phases

xbot7 vin vref b7 s_bot s_conv d7   vdd vss bottom_switch weight=128
xbot6 vin vref b6 s_bot s_conv d6   vdd vss bottom_switch weight=64
xbot5 vin vref b5 s_bot s_conv dlow vdd vss bottom_switch weight=32
xbot4 vin vref b4 s_bot s_conv dlow vdd vss bottom_switch weight=16
xbot3 vin vref b3 s_bot s_conv dlow vdd vss bottom_switch weight=8
xbot2 vin vref b2 s_bot s_conv dlow vdd vss bottom_switch weight=4
xbot1 vin vref b1 s_bot s_conv dlow vdd vss bottom_switch weight=2
xbot0 vin vref b0 s_bot s_conv dlow vdd vss bottom_switch weight=1
xbott vin vref bt s_bot s_conv vss  vdd vss bottom_switch weight=1

xarray top ref b7 b6 b5 b4 b3 b2 b1 b0 bt vss cap_array
xtop   top ref vcm s_top vdd vss top_switch
xdecap vcm vdd vss vcm_decap

* ----------------------------------------------------------------------------
* Next-stage loads
* ----------------------------------------------------------------------------
* controller clock receiver, comparator clock and input gates, estimates as
* in the settling bench
xclk_receiver clk_logic vss vss vdd vdd clk_received sky130_fd_sc_hd__buf_2
cclk_logic    clk_logic vss 5f
cclk_cmp      clk_cmp   vss 20f
ctop_in       top       vss 15f
cref_in       ref       vss 15f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.csparam supply = {vdd}
.csparam lsb    = {vref/256}

.control
set num_threads=1
save v(top) v(ref) v(clk_cmp)
tran 50p 79n

* Plates at each clk_cmp rise, on a uniform grid, searched from the clk
* falling edge of the clock and interpolated between points. A clk_cmp found
* already high marks the run broken.
linearize v(top) v(ref) v(clk_cmp)
let step = time[1] - time[0]
let half = supply / 2
let broken = 0
let top_at = vector(8) * 0
foreach c 2 4 5 7
  let i = floor((7.5n + $c * 10n) / step)
  if v(clk_cmp)[i] > half
    let broken = 1
  end
  while v(clk_cmp)[i] < half
    let i = i + 1
  end
  let w = (half - v(clk_cmp)[i - 1]) / (v(clk_cmp)[i] - v(clk_cmp)[i - 1])
  let top_at[$c] = v(top)[i - 1] + w * (v(top)[i] - v(top)[i - 1])
end

* top plate held at vcm, read at clock 2's rising edge before it opens
let i = floor(22.5n / step)
let top_sampled = v(top)[i]

* Shares of the step still missing at the decision, signed: the plate at the
* decision against its value two clocks later at the same code. Four clocks,
* as in the settling bench, moved the shares by 2e-7 of the step at tt, far
* below an LSB.
let release_step = top_at[4] - top_sampled
let bit_step = top_at[7] - top_at[4]
let release_share = (top_at[2] - top_at[4]) / release_step
let bit_share = (top_at[5] - top_at[7]) / bit_step
let release_lsb = abs(top_at[2] - top_at[4]) / lsb
let bit_lsb = abs(top_at[5] - top_at[7]) / lsb
let release_step_mv = 1000 * release_step
let bit_step_mv = 1000 * bit_step

if broken > 0
  echo "release_share = failed"
  echo "bit_share = failed"
else
  echo "release_share = $&release_share"
  echo "bit_share = $&bit_share"
  echo "release_lsb = $&release_lsb"
  echo "bit_lsb = $&bit_lsb"
  echo "release_step_mv = $&release_step_mv"
  echo "bit_step_mv = $&bit_step_mv"
end
.endc
.end
