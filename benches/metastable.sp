metastable: comparator decisions 10 uV and 1 uV beyond its trip point
* ============================================================================
* metastable.sp    SR latch inputs and dec settling near metastability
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

* ----------------------------------------------------------------------------
* Supplies and plates
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}

vs_top  s_top 0 0
vcm_pin vcm_source 0 {vcm}
rcm_pin vcm_source vcm_switch 1k

vinp_source inp_source 0 {vcm}
vinn_source inn_source 0 {vcm}
rinp inp_source inp 1meg
rinn inn_source inn 1meg

* Bit 4 kicks the top plate against the measured input for the first clock,
* so the SR latch holds the opposite decision when the measured clock comes.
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
* inverter pair sized as the clk_cmp driver in phases. The second clock is the
* measured one. A shorter reset leaves P and Q a few millivolts short of the
* supply, by an amount that follows the first decision.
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
save v(clk_cmp) v(dec) v(xdut.set) v(xdut.clear)

* Trip points
* The previous decision moves the trip point by far more than 1 uV, so each
* polarity is bisected on its own, with the same kicked first clock as the
* measurement and dec read 4 ns after the second edge. Eleven halvings of
* +-80 mV on the first clock alone come first, then thirteen of +-0.3 mV
* around that point on both clocks, which leave 0.07 uV.
let half = supply / 2
let trip_rise = 0
let trip_fall = 0
foreach sign 1 -1
  let rest = reference * (1 + $sign) / 2
  let kicked = reference - rest
  let low = -80m
  let high = 80m
  let step = 0
  let stop = 5n
  alter @vkick[pulse] = [ 0 0 0.3n 100p 100p 3.6n 100n ]
  while step < 24
    if step = 11
      let centre = (low + high) / 2
      let low = centre - 0.3m
      let high = centre + 0.3m
      let window_low = low
      let window_high = high
      let stop = 15n
      alter @vkick[pulse] = [ $&rest $&kicked 0.3n 100p 100p 3.6n 100n ]
    end
    let x = (low + high) / 2
    let positive = common + x / 2
    let negative = common - x / 2
    alter vinp_source dc = $&positive
    alter vinn_source dc = $&negative
    tran 5p $&stop 0 5p
    set run = $curplot
    let dec_end = v(dec)[length(time) - 1]
    set dec_read = "$&dec_end"
    setplot const
    destroy $run
    if $dec_read > half
      let high = x
    else
      let low = x
    end
    let step = step + 1
  end
  if low = window_low
    echo "trip point below the fine window, sign $sign"
    quit 1
  end
  if high = window_high
    echo "trip point above the fine window, sign $sign"
    quit 1
  end
  if $sign > 0
    let trip_rise = (low + high) / 2
  else
    let trip_fall = (low + high) / 2
  end
end

* Near-metastable decisions
* For each overdrive and polarity: the time that set and clear are both above
* half supply, the highest level that the lower of the two reaches, and the
* time from the clk_cmp edge until dec stays within a tenth of the supply of
* its final level. A wrong or unheld decision marks the run broken.
let broken = 0
let overlap_ps = 0
let both_v = 0
let settle_ns = 0
foreach overdrive 10u 1u
  foreach sign 1 -1
    if $sign > 0
      let x = trip_rise + $overdrive
    else
      let x = trip_fall - $overdrive
    end
    let positive = common + x / 2
    let negative = common - x / 2
    let rest = reference * (1 + $sign) / 2
    let kicked = reference - rest
    alter vinp_source dc = $&positive
    alter vinn_source dc = $&negative
    alter @vkick[pulse] = [ $&rest $&kicked 0.3n 100p 100p 3.6n 100n ]
    tran 5p 15n 0 5p
    set run = $curplot

    let index = vector(length(time))
    let last = length(time) - 1
    let after = time gt 10.5n
    let expected = (($sign) + 1) / 2
    let held = v(dec)[vecmax(index * (time lt 10.8n))] / supply
    let final = v(dec)[last] / supply
    let bad = (abs(held - expected) lt 0.5) + (abs(final - expected) gt 0.5)

    let i = vecmin(index + 1e9 * (1 - after * (v(clk_cmp) gt half)))
    let w = (half - v(clk_cmp)[i - 1]) / (v(clk_cmp)[i] - v(clk_cmp)[i - 1])
    let edge = time[i - 1] + w * (time[i] - time[i - 1])

    let both = after * (v(xdut.set) gt half) * (v(xdut.clear) gt half)
    let overlap = 1e12 * integ(both)
    let overlap_now = overlap[last]
    let lower = (v(xdut.set) + v(xdut.clear) - abs(v(xdut.set) - v(xdut.clear))) / 2
    let lower_peak = vecmax(after * lower)

    let away = after * (abs(v(dec) - expected * supply) gt 0.1 * supply)
    let j = vecmax(index * away)
    let settle = 1e9 * (time[j] - edge)

    set overlap_read = "$&overlap_now"
    set peak_read = "$&lower_peak"
    set settle_read = "$&settle"
    set bad_read = "$&bad"
    setplot const
    destroy $run

    let broken = broken + $bad_read
    echo "overdrive $overdrive sign $sign overlap $overlap_read ps, lower of set and clear $peak_read V, settled $settle_read ns"
    if $overlap_read > overlap_ps
      let overlap_ps = $overlap_read
    end
    if $peak_read > both_v
      let both_v = $peak_read
    end
    if $settle_read > settle_ns
      let settle_ns = $settle_read
    end
  end
end

* Figures
let trip_rise_mv = 1000 * trip_rise
let trip_fall_mv = 1000 * trip_fall
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
if broken > 0
  echo "overlap_ps = failed"
  echo "settle_ns = failed"
else
  echo "overlap_ps = $&overlap_ps"
  echo "both_high_v = $&both_v"
  echo "settle_ns = $&settle_ns"
end
.endc
.end
