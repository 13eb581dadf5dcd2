dc_codes: calibration, then eight DC inputs at code centres (whole converter)
* ============================================================================
* dc_codes.sp    whole converter, eight DC conversions after calibration
* ============================================================================

.include $ROOT/cells/bidrel.spice
.include $ROOT/cells/controller.spice
* The controller's outputs move 2.0 ns after the clock edge, as the routed
* controller's do at ss_n40C_1v60 (1.85 ns), rounded up.
.model controller_cosim_model d_cosim simulation="$ROOT/build/cosim/controller_cosim.so" delay=2n

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

vref_source vref_source 0 {vref}
rref        vref_source vref 10
cref        vref 0 100n

vcm_source vcm_source 0 {vcm}
rcm        vcm_source vcm 1k

* ----------------------------------------------------------------------------
* Clock and reset
* ----------------------------------------------------------------------------

* Rising edges at 12.5 ns + k 10 ns. Reset is released at 20 ns, so the first
* edge after release is 22.5 ns and cal_done rises at the 53rd (542.5 ns).
* The clock starts high, as in the offset deck, so that the comparator is
* not fired at the operating point, where the controller's outputs sit low.
vclk  clk_source 0 pulse({vdd} 0 7.5n 100p 100p 4.9n 10n)
rclk  clk_source clk 50
vrst  rst_source 0 pwl(0 0 20n 0 20.1n {vdd})
rrst  rst_source rst_n 50

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------

* Code centres (k + 0.5) vref / 256 for k = 2, 253, 37, 182, 73, 128, 109, 127,
* each stepped in as its conversion's sampling starts (t0 + n 100 ns).
.param lsb = {vref / 256}
.param t0 = 542.5n
.param edge = 100p
vin_source vin_source 0 pwl(
+ 0                {2.5 * lsb}
+ {t0 + 100n}      {2.5 * lsb}     {t0 + 100n + edge} {253.5 * lsb}
+ {t0 + 200n}      {253.5 * lsb}   {t0 + 200n + edge} {37.5 * lsb}
+ {t0 + 300n}      {37.5 * lsb}    {t0 + 300n + edge} {182.5 * lsb}
+ {t0 + 400n}      {182.5 * lsb}   {t0 + 400n + edge} {73.5 * lsb}
+ {t0 + 500n}      {73.5 * lsb}    {t0 + 500n + edge} {128.5 * lsb}
+ {t0 + 600n}      {128.5 * lsb}   {t0 + 600n + edge} {109.5 * lsb}
+ {t0 + 700n}      {109.5 * lsb}   {t0 + 700n + edge} {127.5 * lsb} )
rin vin_source vin 50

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
save v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* The latch integrates a few fC; with a 200 ps time step its decision came
* out wrong by up to 20 mV. A 50 ps step holds it to the applied input. KLU
* in place of Sparse gave the same trim code and eight codes at all five
* corners, in about a quarter less time.
option abstol=1e-14 vntol=1e-7 klu
tran 20p 1355n 0 50p
set wr_vecnames
set wr_singlescale
wrdata codes.txt v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc

.end
