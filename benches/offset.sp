offset: input-referred offset at the 127/128 transition after calibration, at vcm and vcm +-9 mV (whole converter)
* ============================================================================
* offset.sp    residual offset of the calibrated converter
* ============================================================================

.include $ROOT/cells/bidrel.spice
.include $ROOT/cells/controller.spice
* The controller's outputs move 2.0 ns after the clock edge, as the routed
* controller's do at ss_n40C_1v60 (1.85 ns), rounded up.
.model controller_cosim_model d_cosim simulation="$ROOT/build/cosim/controller_cosim.so" delay=2n

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

vref_source vref_source 0 {vref}
rref        vref_source vref 10
cref        vref 0 100n

* ----------------------------------------------------------------------------
* Clock and reset
* ----------------------------------------------------------------------------

* Rising edges at 12.5 ns + k 10 ns. Reset is released at 20 ns, so cal_done
* rises at t0 = 542.5 ns, conversion n samples from t0 + n 100 ns and its
* valid pulse starts at t0 + (n + 1) 100 ns.
*
* The clock starts high. The controller's outputs sit low at the operating
* point until its first event 2 ns in, and a low clock would fire the
* comparator on unsampled plates then.
vclk  clk_source 0 pulse({vdd} 0 7.5n 100p 100p 4.9n 10n)
rclk  clk_source clk 50
vrst  rst_source 0 pwl(0 0 20n 0 20.1n {vdd})
rrst  rst_source rst_n 50

.param t0     = 542.5n
.param shift  = 9m
.param levels = 3

* ----------------------------------------------------------------------------
* Common mode
* ----------------------------------------------------------------------------

* The shift is the vcm_wander row's limit on the step that a full-scale
* input puts on vcm. The search below moves vcm to vcm + 9 mV once the
* transition at vcm is bracketed, and to vcm - 9 mV once that level is.
* Each change starts as the level's last conversion is read, once its
* decisions are made. The search writes the waveforms of vcm_source,
* vassist and vstep with alter while the run is paused. Their second point,
* at 1 s, lies past every run, so they add no breakpoint during calibration.
vcm_source vcm_source 0 pwl(0 {vcm} 1 {vcm})
rcm        vcm_source vcm 1k

* The 1 kohm and the 330 to 360 pF decoupling settle in about 350 ns, more
* than three conversions. For 13 ns after each change the bench adds the
* current of an 8 ohm path from the new level, a time constant of 2.7 to
* 2.9 ns over the decap corners. It is off 6 ns before the sampling phase
* ends, so each level is measured with the 1 kohm source alone, and the
* analysis fails a level whose vcm lies over 0.5 mV from it while sampling.
vassist assist 0 pwl(0 0 1 0)
bassist 0 vcm i = v(assist) * (v(vcm_source) - v(vcm)) / 8

* ----------------------------------------------------------------------------
* Input servo
* ----------------------------------------------------------------------------

* vin is the bench integrator int above vref / 2. After each conversion a
* current window moves it by the step that the search sets, from about 1 ns
* after the conversion is read, while data7 holds its code, to 12 ns before
* the next sampling phase ends.
*
* The steps only steer the search. The transition is taken from the vin pin
* as each sampling phase ends, paired with the code of that conversion, so
* an error in a step moves the bracket but never the reading. A level is
* void unless its codes straddle 128.
.param cint = 1n
.param read = 2.65n
.param w1   = {read + 1.05n}
.param w2   = {w1 + 4n}
.param e    = 200p

vstep step 0 pwl(0 0 1 0)

* The trapezoid of vstep has the area step (w2 - w1). rint gives int
* a path at DC. Without it the operating point fails, ngspice silently starts
* from a transient one, and the calibration at ss_cold reached another code.
* It leaks about 20 nV in a run.
cint   int 0 {cint}
rint   int 0 1G
bservo 0 int i = {cint / (w2 - w1)} * v(step)
bvin   vin_source 0 v = {vref / 2} + v(int)
rin    vin_source vin 50

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------

xdut vdda vddd 0 vin vref vcm clk rst_n
+ data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done
+ trim4 trim3 trim2 trim1 trim0 bidrel

* pin loads of the microcontroller's input logic
cl_data7 data7 0 5f
cl_data6 data6 0 5f
cl_data5 data5 0 5f
cl_data4 data4 0 5f
cl_data3 data3 0 5f
cl_data2 data2 0 5f
cl_data1 data1 0 5f
cl_data0 data0 0 5f
cl_valid valid 0 5f
cl_done  cal_done 0 5f

.csparam supply      = {vdd}
.csparam common      = {vcm}
.csparam moved       = {shift}
.csparam levels      = {levels}
.csparam first_valid = {t0 + 100n}
.csparam read_after  = {read}
.csparam opening     = {w1}
.csparam closing     = {w2}
.csparam ramp        = {e}

.control
set num_threads=1
save v(vin) v(vcm) v(xdut.s_top) v(rst_n) v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* The latch integrates a few fC, so its decisions follow the time step. On
* the former deck of 13 fixed conversions, a 10 ps step with reltol 1e-5
* gave the same codes at tt, sample 1, as the 50 ps cap, and KLU in place of
* Sparse gave the same trim codes, codes and residuals at tt (samples 1 to
* 4), ss_cold and ff_hot, and cut its first 600 ns at tt, sample 1, from
* 135 s to 95 s.
option abstol=1e-14 vntol=1e-7 klu

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* Positions count 0.25 mV steps above vref / 2. A level keeps a bracket
* (below, above] on its transition and converts at its middle until it is
* one step wide. An end that no conversion has read is then read, and if its
* code does not straddle 128, the bracket is moved past that end and reaches
* twice as far as before (4 mV at vcm and 0.5 mV at a shifted level the
* first time). The level at vcm starts on (-2 mV, +2 mV], and each shifted
* level on +-0.25 mV around the lower end of the bracket at vcm, because the
* common mode moves the transition by a step or two at the codes that
* calibration reaches.
*
* The run stops 14.5 ns after the clock edge that raises the valid pulse
* closing the third level, once that pulse has fallen.
* Its budget of 23 conversions closes all three levels for any transition
* within 3.75 mV of vref / 2 at vcm and within 1.75 mV of that lower end at
* each shifted level. Each conversion is read 2.65 ns after the clock edge
* that raises its valid, once data7 has settled and before vcm or vin move.

let grid = 0.25e-3
let period = 100e-9
let budget = 23
let level = 0
let below = -8
let above = 8
let reach = 8
let below_read = 0
let above_read = 0
let reading = 0
let anchor = 0
let count = 0
let running = 1
let edge = first_valid
let moment = edge + read_after

stop when time = $&moment
tran 20p 2860n 0 50p

while running > 0
  let count = count + 1
  let last = length(time) - 1
  let decided = v(data7)[last]
  if decided > 0.3 * supply
    if decided < 0.7 * supply
      echo "offset: data7 at $&decided V when conversion $&count is read"
      quit 1
    end
  end

  * bracket update, code 128 or more when data7 is high
  if decided > supply / 2
    if reading > below
      let above = reading
      let above_read = 1
    else
      let reach = 2 * reach
      let above = reading
      let above_read = 1
      let below = reading - reach
      let below_read = 0
    end
  else
    if reading < above
      let below = reading
      let below_read = 1
    else
      let reach = 2 * reach
      let below = reading
      let below_read = 1
      let above = reading + reach
      let above_read = 0
    end
  end

  * next level once the bracket is read at both ends
  let closed = 0
  if above - below < 1.5
    if below_read + above_read > 1.5
      let closed = 1
    end
  end
  if closed > 0
    if level = 0
      let anchor = below
    end
    let level = level + 1
    let below = anchor - 1
    let above = anchor + 1
    let reach = 1
    let below_read = 0
    let above_read = 0
    let change = moment + 0.05e-9
    let change_end = change + 0.1e-9
    let assist_on = change + 0.5e-9
    let assist_off = change + 13e-9
    let assist_end = change + 13.5e-9
    let old_level = common
    let new_level = common + moved
    if level = 2
      let old_level = common + moved
      let new_level = common - moved
    end
    if level < levels
      alter @vcm_source[pwl] = [ 0 $&old_level $&change $&old_level $&change_end $&new_level ]
      alter @vassist[pwl] = [ 0 0 $&change 0 $&assist_on 1 $&assist_off 1 $&assist_end 0 ]
    end
  end

  * end of the run, or the next conversion's input
  if level > levels - 0.5
    let running = 0
  end
  if count > budget - 0.5
    let running = 0
  end
  if running > 0
    if above - below > 1.5
      let target = below + floor((above - below) / 2)
    else
      if below_read < 0.5
        let target = below
      else
        let target = above
      end
    end
    let move = (target - reading) * grid
    if abs(move) > 0
      let rise_start = edge + opening
      let rise_end = rise_start + ramp
      let fall_start = edge + closing
      let fall_end = fall_start + ramp
      alter @vstep[pwl] = [ 0 0 $&rise_start 0 $&rise_end $&move $&fall_start $&move $&fall_end 0 ]
    end
    let reading = target
    let edge = edge + period
    let moment = edge + read_after
  else
    let moment = edge + 14.5e-9
  end
  delete all
  stop when time = $&moment
  resume
end

set wr_vecnames
set wr_singlescale
wrdata offset.txt v(vin) v(vcm) v(xdut.s_top) v(rst_n) v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc

.end
