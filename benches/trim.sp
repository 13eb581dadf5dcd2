trim: comparator trip point against the trim code, on the array's plates
* ============================================================================
* trim.sp    comparator trip point over the trim codes
* ============================================================================

* ----------------------------------------------------------------------------
* Comparator, array and top switch
* ----------------------------------------------------------------------------
* These three come first and in this order, so that a seed draws the same
* part here as in the converter.
xcomparator inp inn clk_cmp trim4 trim3 trim2 trim1 trim0 trim_search dec dec_b vdd 0 comparator
xarray inp inn b7 b6 b5 b4 b3 b2 b1 b0 bt 0 cap_array
xtop inp inn vcm_switch s_top vdd 0 top_switch

xdec   dec   0 0 vdd vdd dec_logic  sky130_fd_sc_hd__buf_2
xdec_b dec_b 0 0 vdd vdd dec_b_load sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Supplies and plates
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}

* The top switch is held open, with its vcm side at the plates' common mode
* through the 1 kohm of the vcm pin.
vs_top    s_top 0 0
vcm_pin   vcm_source 0 {vcm}
rcm_pin   vcm_source vcm_switch 1k

* The plates are set through 1 Mohm, so kickback charge stays on them for the
* few nanoseconds of a decision as it does on the array. The off top switch
* leaks against that resistance, so every trip point is read on the plates
* themselves, not on the sources.
vinp inp_source 0 dc {vcm} ac 1
vinn inn_source 0 {vcm}
rinp inp_source inp 1meg
rinn inn_source inn 1meg

* Bottom plates as in calibration, b7 on vref and the rest on vss, each through
* the on resistance of its bottom switch at ss, -40 C (11 kohm and 8 kohm a
* unit) and 10 ohm of reference.
vref_pin vref 0 {vref}
rb7 vref b7 96
rb6 b6 0 125
rb5 b5 0 250
rb4 b4 0 500
rb3 b3 0 1k
rb2 b2 0 2k
rb1 b1 0 4k
rb0 b0 0 8k
rbt bt 0 8k

* ----------------------------------------------------------------------------
* Comparator clock and trim code
* ----------------------------------------------------------------------------

vclk clk_source 0 pwl(0 0 0.4n 0 0.5n {vdd})
rclk clk_source clk_cmp 50

* Noiseless feeds for the noise estimate's operating point, off in every
* search
ihold_p vdd xcomparator.p dc 0
ihold_q vdd xcomparator.q dc 0

vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vts trim_search 0 0

* The SR latch holds the previous decision between conversions. The operating
* point leaves it balanced at its metastable point (0.92 V at ff, -40 C), and
* its resolving in the middle of the regeneration moved code 14's trip point
* by 2.4 mV at ff_cold on the extracted comparator, so every run starts it with
* dec low. With dec high the trip points of codes 12 to 16 came out the same to
* 0.25 mV.
.ic v(dec) = 0 v(dec_b) = {vdd}

.csparam supply = {vdd}
.csparam common = {vcm}
* 1 in a mismatch sample, 0 at nominal (the kit's switch, set by signoff)
.csparam mismatch_run = {MC_MM_SWITCH}
* 1 for the table at vcm and the raw offset alone
.param table_only = 0
.csparam table_only = {table_only}
.option reltol = 1e-5 abstol = 1e-15 vntol = 1e-8

.control
set num_threads = 1
option noinit
save v(dec) v(inp) v(inn) v(clk_cmp) v(xcomparator.outp) v(xcomparator.outn) v(xcomparator.p) v(xcomparator.q)

* ----------------------------------------------------------------------------
* Searches
* ----------------------------------------------------------------------------
* One decision a run from reset, read 2.5 ns after the clock edge, dec = 1 when
* the plates are above the trip point. Jobs 0 to 31 are codes 0 to 31 at vcm,
* job 32 the raw offset (code 16 with the search unit on), jobs 33 to 64 and
* 65 to 96 the codes at vcm + 9 mV and vcm - 9 mV, the vcm_wander row's
* limit. A mismatch sample stops after job 32. Each bracket starts from a
* prediction and is moved outwards when the trip point lies beyond it.

setplot const
let trips = vector(32)
let trips_up = vector(32)
let trips_down = vector(32)
let lower = 0
let upper = 0
let middle = 0
let plus = 0
let minus = 0
let level = 0
let bit = 0
let code = 0
let search = 0
let shift = 0
let job = 0
let jobs = 97
let width = 0
let plate = 0
let plate_last = 0
let middle_last = 0
let runs = 0
let resolution = 0.025
let broken = 0
if mismatch_run + table_only > 0.5
  let jobs = 33
end

while job < jobs
  let search = 0
  let shift = 0
  if job < 32
    let code = job
  end
  if job = 32
    let code = 16
    let search = 1
  end
  if job > 32
    let code = job - 33
    let shift = 9
  end
  if job > 64
    let code = job - 65
    let shift = -9
  end

  * trim code and common mode
  let bit = code - 2 * floor(code / 2)
  let level = bit * supply
  alter vt0 dc = $&level
  let bit = floor(code / 2) - 2 * floor(code / 4)
  let level = bit * supply
  alter vt1 dc = $&level
  let bit = floor(code / 4) - 2 * floor(code / 8)
  let level = bit * supply
  alter vt2 dc = $&level
  let bit = floor(code / 8) - 2 * floor(code / 16)
  let level = bit * supply
  alter vt3 dc = $&level
  let bit = floor(code / 16)
  let level = bit * supply
  alter vt4 dc = $&level
  let level = search * supply
  alter vts dc = $&level
  let level = common + shift * 1e-3
  alter vcm_pin dc = $&level

  * bracket from the nearest known trip point
  if job = 0
    let lower = -120
    let upper = 40
  end
  if job = 1
    let lower = trips[0] + 1.5
    let upper = trips[0] + 3.5
  end
  * The banks add as capacitors do, so a code is predicted from the code
  * without its lowest set bit plus that bit's own step, taken from the
  * nearest pair of codes that differ in it alone. A mismatch sample's steps
  * alternate by 0.2 mV, which a straight line through the two codes before
  * misses. Powers of two have no such pair and get the wider bracket.
  if job > 1
    if job < 32
      let weight = 1
      while floor(code / weight) - 2 * floor(code / (2 * weight)) = 0
        let weight = 2 * weight
      end
      if code = weight
        let middle = 2 * trips[code - 1] - trips[code - 2]
        let width = 0.4
      else
        let middle = trips[code - weight] + trips[code - 2 * weight] - trips[code - 3 * weight]
        let width = 0.1
      end
      let lower = middle - width
      let upper = middle + width
    end
  end
  if job = 32
    let middle = trips[16] - (trips[16] - trips[15]) / 2
    let lower = middle - 0.2
    let upper = middle + 0.2
  end
  let resolution = 0.025
  * Once the table has fallen, the rest of it is read to 0.5 mV only.
  if job < 32
    if broken > 0.5
      let resolution = 0.5
      let lower = middle - 2
      let upper = middle + 2
    end
  end
  if job > 32
    let resolution = 0.05
    let middle = trips[code]
    let width = 0.1
    if code = 0
      let width = 1.6
    end
    if code = 1
      let width = 0.2
    end
    if shift > 0
      let moved = trips_up - trips
    else
      let moved = trips_down - trips
    end
    if code = 1
      let middle = trips[1] + moved[0]
    end
    if code > 1
      let middle = trips[code] + 2 * moved[code - 1] - moved[code - 2]
    end
    * The movement is extrapolated over three codes because each one carries
    * the rounding of both tables.
    if code > 3
      let middle = trips[code] + moved[code - 1] + (moved[code - 1] - moved[code - 4]) / 3
    end
    let lower = middle - width
    let upper = middle + width
  end

  * bisection on the source difference, in mV
  let width = upper - lower
  let missed = 1
  while missed > 0
    let edge_low = lower
    let edge_high = upper
    while upper - lower > resolution + 1e-9
      let middle = (lower + upper) / 2
      let plus = common + shift * 1e-3 + middle * 0.5e-3
      let minus = common + shift * 1e-3 - middle * 0.5e-3
      alter vinp dc = $&plus
      alter vinn dc = $&minus
      * A 20 ps cap on the step gives the trip points of a 5 ps cap within
      * 0.01 mV at tt and ss_cold (codes 0, 16 and 31 bisected to 2 uV),
      * where 50 ps moved them by up to 0.07 mV and reltol = 1e-4 by 0.14 mV.
      * The read stays at 3 ns because dec settles as late as 2.4 ns at
      * ss_cold. A stop at exactly 3 ns ended one run of the extracted
      * comparator on a last step of 2.5e-23 s (tt, sample 2); 0.5 ps more
      * gave the same figures without it.
      tran 5p 3.0005n 0 20p
      let last = length(time) - 1
      let decided_now = v(dec)[last]
      let plate_now = 1e3 * (v(inp)[0] - v(inn)[0])
      set decided = "$&decided_now"
      set plate_read = "$&plate_now"
      destroy tran1
      setplot const
      let plate_last = $plate_read
      let middle_last = middle
      let runs = runs + 1
      if $decided > supply / 2
        let upper = middle
      else
        let lower = middle
      end
    end
    let missed = 0
    * A miss reaches eight times as far, so a trip point far off its
    * prediction costs two or three widenings rather than six.
    if upper = edge_high
      let lower = edge_high - resolution
      let upper = edge_high + 8 * width
      let missed = 1
    end
    if lower = edge_low
      let upper = edge_low + resolution
      let lower = edge_low - 8 * width
      let missed = 1
    end
    * A broken bank can put every trip point a few hundred millivolts out
    * (172 mV at tt with both banks on P), so the bracket may grow far past
    * the reach of a working bank before the search gives up.
    if missed > 0
      if width > 1200
        echo "search left its range at job $&job"
        quit 1
      end
      let width = 8 * width
    end
  end

  * trip point on the plates: the last run's plate difference, moved to the
  * bracket's centre
  let plate = plate_last + (lower + upper) / 2 - middle_last
  if job < 32
    let trips[code] = plate
    echo "code $&code trip $&plate mV"
  end
  if job = 32
    let raw = plate
  end
  if job > 32
    if shift > 0
      let trips_up[code] = plate
      echo "code $&code trip_up $&plate mV"
    else
      let trips_down[code] = plate
      echo "code $&code trip_down $&plate mV"
    end
  end

  * A table that falls somewhere gives the search no single code to end on
  * and its bound no meaning, so the common-mode tables and the noise
  * estimate are skipped and the bound is left unmeasured.
  if job > 0
    if job < 32
      if broken < 0.5
        if trips[code] < trips[code - 1]
          let least = trips[code] - trips[code - 1]
          echo "trim table not monotonic: a step of $&least mV at code $&code"
          let broken = 1
        end
      end
    end
  end
  if job = 31
    if broken > 0.5
      let jobs = 33
    end
  end
  let job = job + 1
end

* ----------------------------------------------------------------------------
* Noise estimate
* ----------------------------------------------------------------------------
* The vote's noise allowance takes its sigma from .noise at code 16, as the
* noise bench does: integration time from a balanced transient, then clk_cmp
* held high and P and Q fed until P sits at its mid-integration voltage, so
* the pair carries the integration's current. The plates are driven through
* 50 ohm for it. A mismatch sample prints no bound and skips it.

if mismatch_run + broken + table_only < 0.5
  alter vt4 dc = $&supply
  alter vt3 dc = 0
  alter vt2 dc = 0
  alter vt1 dc = 0
  alter vt0 dc = 0
  alter vts dc = 0
  alter vcm_pin dc = $&common
  alter vinp dc = $&common
  alter vinn dc = $&common
  alter rinp = 50
  alter rinn = 50

  tran 5p 3.4n 0 5p
  let half = supply / 2
  let index = vector(length(time))
  let i = vecmin(index + 1e9 * (1 - (v(clk_cmp) gt half)))
  let w = (half - v(clk_cmp)[i - 1]) / (v(clk_cmp)[i] - v(clk_cmp)[i - 1])
  let edge = time[i - 1] + w * (time[i] - time[i - 1])
  let common_out = (v(xcomparator.outp) + v(xcomparator.outn)) / 2
  let level = 0.9 * supply
  let i = vecmin(index + 1e9 * (1 - (time gt edge) * (common_out lt level)))
  let w = (level - common_out[i - 1]) / (common_out[i] - common_out[i - 1])
  let finish = time[i - 1] + w * (time[i] - time[i - 1])
  let integration = finish - edge
  let i = vecmin(index + 1e9 * (1 - (time gt (edge + integration / 2))))
  let middle = (v(xcomparator.p)[i] + v(xcomparator.q)[i]) / 2
  set integration_now = "$&integration"
  set middle_now = "$&middle"
  destroy tran1
  setplot const
  let integration = $integration_now
  let middle = $middle_now
  let bandwidth = 1 / (2 * integration)

  alter @vclk[pwl] = [ 0 $&supply 1n $&supply ]
  let low = -8
  let high = -2
  let step = 0
  while step < 24
    let exponent = (low + high) / 2
    let current = 10 ^ exponent
    alter ihold_p dc = $&current
    alter ihold_q dc = $&current
    op
    let p_now = v(xcomparator.p)
    set p_read = "$&p_now"
    set run = $curplot
    setplot const
    destroy $run
    if $p_read > middle
      let high = exponent
    else
      let low = exponent
    end
    let step = step + 1
  end
  let current = 10 ^ ((low + high) / 2)
  alter ihold_p dc = $&current
  alter ihold_q dc = $&current
  op
  let p_now = v(xcomparator.p)
  set p_read = "$&p_now"
  set run = $curplot
  setplot const
  destroy $run
  let p_bias = $p_read
  if abs(p_bias - middle) > 0.01
    echo "noise bias: P settled at $&p_bias V against $&middle V"
    quit 1
  end

  save all
  noise v(xcomparator.p, xcomparator.q) vinp dec 20 1k $&bandwidth
  setplot noise2
  let total = 1e6 * inoise_total
  set total_now = "$&total"
  setplot const
  let noise_uv = $total_now
  echo "noise_uv = $&noise_uv"
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let steps = trips[1,31] - trips[0,30]
let low_mv = trips[0]
let high_mv = trips[31]
let step_mv = vecmax(steps)
let least_step_mv = vecmin(steps)
let least_step_ratio = least_step_mv / mean(steps)
echo "raw_mv = $&raw"
echo "low_mv = $&low_mv"
echo "high_mv = $&high_mv"
echo "step_mv = $&step_mv"
echo "least_step_mv = $&least_step_mv"
echo "least_step_ratio = $&least_step_ratio"
echo "runs = $&runs"
.endc

.end
