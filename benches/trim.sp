trim: comparator trip point against the trim code
* ============================================================================
* trim.sp    comparator trip point over the trim codes
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and plates
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}

* The plates are held through 10 Mohm, so kickback charge stays on them for
* the decision as it does on the array.
vinp inp_source 0 {vcm}
vinn inn_source 0 {vcm}
rinp inp_source inp 10meg
rinn inn_source inn 10meg
ctop inp 0 2.05p
cref inn 0 0.51p

* ----------------------------------------------------------------------------
* Comparator clock
* ----------------------------------------------------------------------------

vclk clk_source 0 pwl(0 0 1n 0 1.1n {vdd})
rclk clk_source clk_cmp 50

* ----------------------------------------------------------------------------
* Trim code
* ----------------------------------------------------------------------------

vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vts trim_search 0 0

* ----------------------------------------------------------------------------
* Comparator and its load
* ----------------------------------------------------------------------------

xcomparator inp inn clk_cmp trim4 trim3 trim2 trim1 trim0 trim_search dec dec_b vdd 0 comparator
xdec   dec   0 0 vdd vdd dec_logic  sky130_fd_sc_hd__buf_2
xdec_b dec_b 0 0 vdd vdd dec_b_load sky130_fd_sc_hd__buf_2

.csparam supply = {vdd}
.csparam common = {vcm}
* 1 in a mismatch sample, 0 at nominal (the kit's switch, set by signoff)
.csparam mismatch_run = {MC_MM_SWITCH}
.option reltol = 1e-5 abstol = 1e-15 vntol = 1e-8

.control
set num_threads = 1
save v(dec)

* ----------------------------------------------------------------------------
* Bisection
* ----------------------------------------------------------------------------
* One decision a run, dec = 1 when the input is above the trip point. Code 0
* and the raw offset search +-100 mV. Each further code starts from the trip
* point of the code below it, and the bracket moves up when it is missed.

setplot const
let trips = vector(32)
let lower = 0
let upper = 0
let middle = 0
let plus = 0
let minus = 0
let level = 0
let edge = 0
let bit = 0
let code = 0
let resolution = 0.04

* raw offset, code 16 with the search unit on
alter vts dc = $&supply
let lower = -100
let upper = 100
while upper - lower > resolution
  let middle = (lower + upper) / 2
  let plus = common + middle * 0.5e-3
  let minus = common - middle * 0.5e-3
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  tran 5p 3.9n 0 5p
  meas tran decided find v(dec) at = 3.8n
  set decided = "$&decided"
  destroy tran1
  setplot const
  if $decided > 0.9
    let upper = middle
  else
    let lower = middle
  end
end
let raw = (lower + upper) / 2
alter vts dc = 0

* codes 0 to 31. A mismatch sample is judged on its raw offset alone (the
* reach and step rows are judged at nominal), so it skips the codes.
if mismatch_run > 0.5
  let code = 32
end
while code < 32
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
  if code = 0
    let lower = -100
    let upper = 100
  else
    let lower = trips[code - 1] - 1
    let upper = trips[code - 1] + 7
  end
  let edge = upper
  let missed = 1
  while missed > 0
    while upper - lower > resolution
      let middle = (lower + upper) / 2
      let plus = common + middle * 0.5e-3
      let minus = common - middle * 0.5e-3
      alter vinp dc = $&plus
      alter vinn dc = $&minus
      tran 5p 3.9n 0 5p
      meas tran decided find v(dec) at = 3.8n
      set decided = "$&decided"
      destroy tran1
      setplot const
      if $decided > 0.9
        let upper = middle
      else
        let lower = middle
      end
    end
    let missed = 0
    if upper >= edge
      let lower = edge - 1
      let upper = edge + 15
      let edge = upper
      let missed = 1
    end
  end
  let trips[code] = (lower + upper) / 2
  let trip = trips[code]
  echo code $&code trip $&trip mV
  let code = code + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

echo raw_mv = $&raw
if mismatch_run < 0.5
  let steps = trips[1,31] - trips[0,30]
  let low_mv = trips[0]
  let high_mv = trips[31]
  let step_mv = vecmax(steps)
  let least_step_mv = vecmin(steps)
  echo low_mv = $&low_mv
  echo high_mv = $&high_mv
  echo step_mv = $&step_mv
  echo least_step_mv = $&least_step_mv
end
.endc

.end
