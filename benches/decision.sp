decision: comparator decision time 1 mV beyond its trip point, both polarities
* ============================================================================
* decision.sp    comparator decision time at 1 mV overdrive
* ============================================================================

* ----------------------------------------------------------------------------
* Comparator, array and top switch
* ----------------------------------------------------------------------------
* These three come first and in this order, so that a seed draws the same
* part here as in the converter. Trim code 16.
xdut inp inn clk_cmp trim_high 0 0 0 0 0 dec dec_b vdd 0 comparator
xarray inp inn b7 b6 b5 b4 b3 b2 b1 b0 bt 0 cap_array
xtop inp inn vcm_switch s_top vdd 0 top_switch

xb1 dec   0 0 vdd vdd dec_logic   sky130_fd_sc_hd__buf_2
xb2 dec_b 0 0 vdd vdd dec_b_logic sky130_fd_sc_hd__buf_2

vtrim_high trim_high 0 {vdd}

* The SR latch holds a decision between conversions; the operating point
* would leave it balanced at its metastable point, where its resolving during
* a regeneration moves the trip point (doc/failures.rst, item 41). Every run
* starts it with dec low.
.ic v(dec) = 0 v(dec_b) = {vdd}

* ----------------------------------------------------------------------------
* Supplies and plates
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}

vs_top  s_top 0 0
vcm_pin vcm_source 0 {vcm}
rcm_pin vcm_source vcm_switch 1k

* The plates are set by the operating point through 1 Mohm and float during
* the few nanoseconds of a run, so kickback acts as on the array.
vinp_source inp_source 0 {vcm}
vinn_source inn_source 0 {vcm}
rinp inp_source inp 1meg
rinn inn_source inn 1meg

* Bottom plates as in calibration through their switches' on resistance.
* Bit 4 kicks the top plate by about 75 mV against the measured input for the
* first clock, so the SR latch holds the opposite decision when the measured
* clock comes. It returns while the comparator is still latched, so the reset
* before the measured clock sees the measured input.
vref_pin vref 0 {vref}
rb7 vref b7 96
rb6 b6 0 125
rb5 b5 0 250
vkick kick 0 pulse(0 0 0.3n 100p 100p 3.6n 100n)
rb4 kick b4 500
rb3 b3 0 1k
rb2 b2 0 2k
rb1 b1 0 4k
rb0 b0 0 8k
rbt bt 0 8k

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------

* clk_cmp rises at about 1 ns and 11 ns, high for 5 ns each time, through an
* inverter pair sized as the clk_cmp driver in phases.
vclk clk_source 0 pulse(0 {vdd} 0.9n 100p 100p 4.9n 10n)
rclk clk_source clk 50

xclk1n clk_cmp_b clk 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xclk1p clk_cmp_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk2n clk_cmp clk_cmp_b 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=6
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xclk2p clk_cmp clk_cmp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=6
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
cclk_cmp clk_cmp 0 10f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.csparam supply = {vdd}
.csparam common = {vcm}
.csparam reference = {vref}

.control
set num_threads=1
option reltol=1e-5 abstol=1e-15 vntol=1e-8
save v(clk_cmp) v(dec) v(dec_b) v(inp) v(inn)

* Trip point
* Bisection over +-80 mV of source difference on a single clock from reset,
* with dec read 4 ns after the edge. The off top switch leaks against the
* 1 Mohm, so the plate difference is read back and the overdrive is set on the
* plates.
setplot const
let low = -80m
let high = 80m
let step = 0
let plate_last = 0
let middle_last = 0
while step < 11
  let x = (low + high) / 2
  let positive = common + x / 2
  let negative = common - x / 2
  alter vinp_source dc = $&positive
  alter vinn_source dc = $&negative
  tran 5p 5n 0 5p
  set run = $curplot
  let dec_end = v(dec)[length(time) - 1]
  let plate_now = v(inp)[0] - v(inn)[0]
  set dec_read = "$&dec_end"
  set plate_read = "$&plate_now"
  setplot const
  destroy $run
  let plate_last = $plate_read
  let middle_last = x
  if $dec_read > supply / 2
    let high = x
  else
    let low = x
  end
  let step = step + 1
end
let trip = (low + high) / 2
let trip_mv = 1000 * (plate_last + trip - middle_last)

* plate difference per source difference, from the last run
let gain = 1
if abs(middle_last) > 1m
  let gain = plate_last / middle_last
end

* Decision time
* Two clocks for each polarity, the first with bit 4 stepped against the
* measured input. The edge and the later of the dec and dec_b crossings are
* interpolated between points. A latch that does not hold the opposite state
* before the edge, or does not move after it, marks the run broken.
let half = supply / 2
let broken = 0
let time_rise = 0
let time_fall = 0
foreach sign 1 -1
  let x = trip + ($sign) * 1m / gain
  let positive = common + x / 2
  let negative = common - x / 2
  let rest = reference * (1 + $sign) / 2
  let kicked = reference - rest
  alter vinp_source dc = $&positive
  alter vinn_source dc = $&negative
  alter @vkick[pulse] = [ $&rest $&kicked 0.3n 100p 100p 3.6n 100n ]
  tran 5p 16n 0 5p
  set run = $curplot

  let index = vector(length(time))
  let after = time gt 10n
  let expected = (($sign) + 1) / 2
  let last = length(time) - 1
  let held = v(dec)[vecmax(index * (time lt 10.5n))] / supply
  let final = v(dec)[last] / supply
  let bad = (abs(held - expected) lt 0.5) + (abs(final - expected) gt 0.5)

  let i = vecmin(index + 1e9 * (1 - after * (v(clk_cmp) gt half)))
  let w = (half - v(clk_cmp)[i - 1]) / (v(clk_cmp)[i] - v(clk_cmp)[i - 1])
  let edge = time[i - 1] + w * (time[i] - time[i - 1])

  let moved = after * ((v(dec) - half) * (2 * expected - 1) gt 0)
  let i = vecmin(index + 1e9 * (1 - moved))
  let w = (half - v(dec)[i - 1]) / (v(dec)[i] - v(dec)[i - 1])
  let dec_cross = time[i - 1] + w * (time[i] - time[i - 1])

  let moved = after * ((v(dec_b) - half) * (1 - 2 * expected) gt 0)
  let i = vecmin(index + 1e9 * (1 - moved))
  let w = (half - v(dec_b)[i - 1]) / (v(dec_b)[i] - v(dec_b)[i - 1])
  let dec_b_cross = time[i - 1] + w * (time[i] - time[i - 1])

  let latched = dec_cross
  if dec_b_cross > latched
    let latched = dec_b_cross
  end
  let delay = 1e9 * (latched - edge)
  set delay_now = "$&delay"
  set bad_now = "$&bad"
  setplot const
  destroy $run

  let broken = broken + $bad_now
  if $sign > 0
    let time_rise = $delay_now
  else
    let time_fall = $delay_now
  end
end
let time_ns = time_rise
if time_fall > time_ns
  let time_ns = time_fall
end

* Figures
echo "trip_mv = $&trip_mv"
if broken > 0
  echo "time_ns = failed"
else
  echo "time_ns = $&time_ns"
  echo "time_rise_ns = $&time_rise"
  echo "time_fall_ns = $&time_fall"
end
.endc
.end
