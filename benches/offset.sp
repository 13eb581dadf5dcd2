offset: input-referred offset at the 127/128 transition after calibration, at vcm and vcm +-30 mV (whole converter)
* ============================================================================
* offset.sp    residual offset of the calibrated converter
* ============================================================================

.include $ROOT/cells/bidrel.spice
.include $ROOT/cells/controller.spice
.model controller_cosim_model d_cosim simulation="$ROOT/build/cosim/controller_cosim.so" delay=300p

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

* Rising edges at 2.5 ns + k 10 ns. Reset is released at 20 ns, so cal_done
* rises at t0 = 392.5 ns, conversion n samples from t0 + n 100 ns and its
* valid pulse starts at t0 + (n + 1) 100 ns.
vclk  clk_source 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
rclk  clk_source clk 50
vrst  rst_source 0 pwl(0 0 20n 0 20.1n {vdd})
rrst  rst_source rst_n 50

.param t0    = 392.5n
.param shift = 30m

* ----------------------------------------------------------------------------
* Common mode
* ----------------------------------------------------------------------------

* Conversions 0 to 4 run at vcm, 5 to 8 at vcm + 30 mV, 9 to 12 at
* vcm - 30 mV. The level changes 1 ns after the valid pulse of the last
* conversion of a level, once its decisions are made.
vcm_source vcm_source 0 pwl(0 {vcm}
+ {t0 + 501n} {vcm}         {t0 + 501.1n} {vcm + shift}
+ {t0 + 901n} {vcm + shift} {t0 + 901.1n} {vcm - shift})
rcm vcm_source vcm 1k

* The 1 kohm and the 80 pF decoupling settle in about 80 ns, longer than one
* conversion. For 13 ns after each change the bench adds the current of a
* 20 ohm path from the new level, a time constant of about 2 ns at every
* decap corner. It is off 6 ns before the sampling phase ends, so each level
* is measured with the 1 kohm source alone.
vassist assist 0 pwl(0 0
+ {t0 + 501n} 0 {t0 + 501.5n} 1 {t0 + 514n} 1 {t0 + 514.5n} 0
+ {t0 + 901n} 0 {t0 + 901.5n} 1 {t0 + 914n} 1 {t0 + 914.5n} 0)
bassist 0 vcm i = v(assist) * (v(vcm_source) - v(vcm)) / 20

* ----------------------------------------------------------------------------
* Input servo
* ----------------------------------------------------------------------------

* vin is the bench integrator int above vref / 2. After each conversion a
* current window moves it by a fixed step, down when the code just converted
* is 128 or more (data7 high) and up otherwise. Steps of 2, 1, 0.5 and
* 0.25 mV bisect +-3.75 mV around 128 LSB in the five conversions at vcm,
* which holds any transition within the 2.5 mV limit. Each shifted level
* starts where the level before it left vin and bisects +-1.75 mV in four
* conversions with steps of 1, 0.5 and 0.25 mV, because the common mode
* moves the transition by well under a millivolt. The window opens 2 ns
* after valid, while data7 holds the code just converted, and closes 14 ns
* before the next sampling phase ends.
*
* The step sizes only steer the search. The transition is taken from the vin
* pin as each sampling phase ends, paired with the code of that conversion,
* so an error in a step moves the bracket but never the reading. A level is
* void unless its codes straddle 128.
.param cint = 1n
.param w1   = 2n
.param w2   = 6n
.param e    = 200p

vstep step 0 pwl(0 0
+ {t0 + 100n + w1} 0 {t0 + 100n + w1 + e} 2m {t0 + 100n + w2} 2m {t0 + 100n + w2 + e} 0
+ {t0 + 200n + w1} 0 {t0 + 200n + w1 + e} 1m {t0 + 200n + w2} 1m {t0 + 200n + w2 + e} 0
+ {t0 + 300n + w1} 0 {t0 + 300n + w1 + e} 0.5m {t0 + 300n + w2} 0.5m {t0 + 300n + w2 + e} 0
+ {t0 + 400n + w1} 0 {t0 + 400n + w1 + e} 0.25m {t0 + 400n + w2} 0.25m {t0 + 400n + w2 + e} 0
+ {t0 + 600n + w1} 0 {t0 + 600n + w1 + e} 1m {t0 + 600n + w2} 1m {t0 + 600n + w2 + e} 0
+ {t0 + 700n + w1} 0 {t0 + 700n + w1 + e} 0.5m {t0 + 700n + w2} 0.5m {t0 + 700n + w2 + e} 0
+ {t0 + 800n + w1} 0 {t0 + 800n + w1 + e} 0.25m {t0 + 800n + w2} 0.25m {t0 + 800n + w2 + e} 0
+ {t0 + 1000n + w1} 0 {t0 + 1000n + w1 + e} 1m {t0 + 1000n + w2} 1m {t0 + 1000n + w2 + e} 0
+ {t0 + 1100n + w1} 0 {t0 + 1100n + w1 + e} 0.5m {t0 + 1100n + w2} 0.5m {t0 + 1100n + w2 + e} 0
+ {t0 + 1200n + w1} 0 {t0 + 1200n + w1 + e} 0.25m {t0 + 1200n + w2} 0.25m {t0 + 1200n + w2 + e} 0)

* The trapezoid of vstep has the area step (w2 - w1). rint gives int
* a path at DC. Without it the operating point fails, ngspice silently starts
* from a transient one, and the calibration at ss_cold reached another code.
* It leaks about 20 nV in a run.
cint   int 0 {cint}
rint   int 0 1G
bservo 0 int i = {cint / (w2 - w1)} * v(step) * (v(data7) > {vdd / 2} ? -1 : 1)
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

.control
set num_threads=1
save v(vin) v(vcm) v(xdut.s_top) v(rst_n) v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* The latch integrates a few fC, so its decisions follow the time step. At
* tt, sample 1, a 10 ps step with reltol 1e-5 gave the same 13 codes as
* these settings and the same residual_mv, 0.8752 mV.
option abstol=1e-14 vntol=1e-7
tran 20p 1705n 0 50p
set wr_vecnames
set wr_singlescale
wrdata offset.txt v(vin) v(vcm) v(xdut.s_top) v(rst_n) v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc

.end
