decision: comparator decision time 1 mV beyond its trip point, both polarities
* ============================================================================
* decision.sp    comparator decision time at 1 mV overdrive
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}

vcm_source vcm_source 0 {vcm}
rcm        vcm_source vcm 1k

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
* Plates
* ----------------------------------------------------------------------------

* The plates are set by the operating point through 10 Mohm and float during
* the few nanoseconds of a run, so kickback acts as on the array.
vinp_source inp_source 0 {vcm}
vinn_source inn_source 0 {vcm}
rinp inp_source inp 10meg
rinn inn_source inn 10meg
cinn inn 0 0.51p

* Part of the top plate is driven like a DAC bit. Stepping kick by 0.6 V moves
* inp by about 57 mV for the first clock, so the SR latch holds the opposite
* decision when the measured clock comes. kick returns while the comparator is
* still latched, so the reset before the measured clock sees the measured
* input.
cinp   inp 0    1.85p
ckick  inp kick 0.2p
vkick  kick_source 0 pulse({vcm} {vcm} 0.3n 100p 100p 3.6n 100n)
rkick  kick_source kick 50

* ----------------------------------------------------------------------------
* Comparator and loads
* ----------------------------------------------------------------------------

* trim code 16
vtrim_high trim_high 0 {vdd}
xdut inp inn clk_cmp trim_high 0 0 0 0 0 dec dec_b vdd 0 comparator

xb1 dec   0 0 vdd vdd dec_logic   sky130_fd_sc_hd__buf_2
xb2 dec_b 0 0 vdd vdd dec_b_logic sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.csparam supply = {vdd}
.csparam common = {vcm}

.control
set num_threads=1
option reltol=1e-5 abstol=1e-15 vntol=1e-8
save v(clk_cmp) v(dec) v(dec_b) v(inp) v(inn)

* Trip point
* Bisection over +-80 mV on a single clock from reset, with dec read 4 ns
* after the edge.
setplot const
let low = -80m
let high = 80m
let step = 0
while step < 11
  let x = (low + high) / 2
  let positive = common + x / 2
  let negative = common - x / 2
  alter vinp_source dc = $&positive
  alter vinn_source dc = $&negative
  tran 5p 5n 0 5p
  set run = $curplot
  let dec_end = v(dec)[length(time) - 1]
  set dec_read = "$&dec_end"
  setplot const
  destroy $run
  if $dec_read > supply / 2
    let high = x
  else
    let low = x
  end
  let step = step + 1
end
let trip = (low + high) / 2
let trip_mv = 1000 * trip

* Decision time
* Two clocks for each polarity, the first with kick stepped against the
* measured input. The edge and the later of the dec and dec_b crossings are
* interpolated between points. A latch that does not hold the opposite state
* before the edge, or does not move after it, marks the run broken.
let half = supply / 2
let broken = 0
let time_rise = 0
let time_fall = 0
foreach sign 1 -1
  let x = trip + ($sign) * 1m
  let positive = common + x / 2
  let negative = common - x / 2
  let kicked = common - ($sign) * 0.6
  alter vinp_source dc = $&positive
  alter vinn_source dc = $&negative
  alter @vkick[pulse] = [ $&common $&kicked 0.3n 100p 100p 3.6n 100n ]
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
