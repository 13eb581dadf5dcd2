startup: calibration from a discharged reference, rst_n released 10 us after vref is applied
* ============================================================================
* startup.sp    calibration with the reference still charging
* ============================================================================
* The reference reaches its pin through 10 ohm into 100 nF, a time constant of
* 1 us, and is applied from 0 V together with vcm. rst_n is released
* t_release after that, the least delay that the datasheet allows. Until the
* clock starts the reference only charges its capacitor, so the run begins
* 100 ns before the release with the capacitor at its charge of that instant,
* 1.2 V (1 - exp(-(t_release - 100 ns) / 1 us)), and simulates the clock, the
* release, the calibration and two conversions around mid-scale.

.include $ROOT/cells/bidrel.spice
.include $ROOT/cells/controller.spice
* The controller's outputs move 2.0 ns after the clock edge, as the routed
* controller's do at ss_n40C_1v60 (1.85 ns), rounded up.
.model controller_cosim_model d_cosim simulation="$ROOT/build/cosim/controller_cosim.so" delay=2n

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------

.param t_release = 10u
.param pre_release = 100n
.param tau_ref = {10 * 100n}

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

vref_source vref_source 0 {vref}
rref        vref_source vref 10
cref        vref 0 100n
.ic v(vref) = {vref * (1 - exp(-(t_release - pre_release) / tau_ref))}

vcm_source vcm_source 0 {vcm}
rcm        vcm_source vcm 1k

* ----------------------------------------------------------------------------
* Clock and reset
* ----------------------------------------------------------------------------

* Run time 0 is t_release - 100 ns. Rising edges at 12.5 ns + k 10 ns; reset
* is released at 100 ns, so cal_done rises at the 53rd edge after it
* (622.5 ns).
* The clock starts high, as in the offset deck, so that the comparator is
* not fired at the operating point, where the controller's outputs sit low.
vclk  clk_source 0 pulse({vdd} 0 7.5n 100p 100p 4.9n 10n)
rclk  clk_source clk 50
vrst  rst_source 0 pwl(0 0 {pre_release} 0 {pre_release + 100p} {vdd})
rrst  rst_source rst_n 50

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------

* The code centres of 127 and 128, where the trip point of the comparator sits
* closest to the input, stepped in as each conversion's sampling starts.
.param lsb = {vref / 256}
.param t0 = 622.5n
.param edge = 100p
vin_source vin_source 0 pwl(
+ 0                {127.5 * lsb}
+ {t0 + 100n}      {127.5 * lsb}   {t0 + 100n + edge} {128.5 * lsb} )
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
save v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vref) v(vref_source) v(rst_n)
* As in the dc_codes bench, a 50 ps step holds the latch's decisions to the
* applied input.
option abstol=1e-14 vntol=1e-7
tran 20p 855n 0 50p
set wr_vecnames
set wr_singlescale
wrdata codes.txt v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
wrdata reference.txt v(vref) v(vref_source) v(cal_done) v(rst_n)
.endc

.end
