power_up: supplies, reference and bias ramped from 0 V, reset held 10 us (whole converter)
* ============================================================================
* power_up.sp    supply ramp and reset ahead of a calibration
* ============================================================================

.include $ROOT/cells/bidrel.spice
.include $ROOT/cells/controller.spice
.model controller_cosim_model d_cosim simulation="$ROOT/build/cosim/controller_cosim.so" delay=2n

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------

* Every source starts at 0 V and reaches its level in 20 ns, so the
* operating point is the unpowered circuit and each node takes the level
* that the ramp and the 10 us of reset leave on it.
.param ramp = 20n

vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vdd})

vref_source vref_source 0 pwl(0 0 {ramp} {vref})
rref        vref_source vref 10
cref        vref 0 100n

vcm_source vcm_source 0 pwl(0 0 {ramp} {vcm})
rcm        vcm_source vcm 1k

* ----------------------------------------------------------------------------
* Clock and reset
* ----------------------------------------------------------------------------

* rst_n stays low throughout. The clock is held high, the level at which the
* offset deck starts it. With sample high in reset it reaches only the clock
* buffers and the controller's flip-flops, which the reset holds, so its
* edges are left out of these 10 us.
vclk  clk_source 0 pwl(0 0 {ramp} {vdd})
rclk  clk_source clk 50
vrst  rst_source 0 0
rrst  rst_source rst_n 50

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------

* vin at vref / 2, as the offset deck's servo starts it
cint   int 0 1n
rint   int 0 1G
bvin   vin_source 0 v = v(vref_source) / 2 + v(int)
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
option abstol=1e-14 vntol=1e-7 klu

* Nothing switches after the ramp, so a 5 ns step cap holds the slow charging
* of vref, vcm and the floating nodes. Only the last points are kept.
tran 1n 10u 9.99u 5n

set wr_vecnames
set wr_singlescale
wrdata power_up.txt all
.endc

.end
