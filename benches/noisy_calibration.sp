noisy_calibration: start-up calibration with seeded comparator noise, against the same part without it
* ============================================================================
* noisy_calibration.sp    calibration with seeded comparator noise
* ============================================================================
* The transient of ngspice is noiseless. Here a seeded Gaussian source in
* series with the comparator's reference-side input stands for the
* comparator's own input-referred noise. It is a test-deck model only and is
* not part of the circuit.

.include $ROOT/cells/controller.spice
* The controller's outputs move 2.0 ns after the clock edge, as the routed
* controller's do at ss_n40C_1v60 (1.85 ns), rounded up.
.model controller_cosim_model d_cosim simulation="$ROOT/build/cosim/controller_cosim.so" delay=2n

* ----------------------------------------------------------------------------
* Noise level
* ----------------------------------------------------------------------------

* Input-referred noise of the comparator, noise.input_uv of the noise bench
* for the vpp trim bank (signoff sim at tt and ss_cold, schematic): 416 uV at
* tt and 298 uV at ss_cold. The corner is told by vdd
* and temper inside a B source, because .param cannot read temper. Other
* corners have no estimate here, so sigma is -1 there and the deck stops.
.param noise_scale = 1

* ----------------------------------------------------------------------------
* Converter with the noise source
* ----------------------------------------------------------------------------

* The top level of cells/bidrel.spice, instance for instance and in the same
* order, so that a seed draws the same part as in the offset and dc_codes
* benches. Only the comparator's inn pin is moved to ref_noisy, and the noise
* sources between ref and ref_noisy are placed after every kit device. A
* change to that top level must be copied here, or the part differs.
.subckt bidrel_noisy vdda vddd vss vin vref vcm clk rst_n
+ data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done
+ trim4 trim3 trim2 trim1 trim0

xcomparator top ref_noisy clk_cmp trim4 trim3 trim2 trim1 trim0 trim_search dec dec_b vdda vss comparator
xarray top ref b7 b6 b5 b4 b3 b2 b1 b0 bt vss cap_array
xtop top ref vcm s_top vdda vss top_switch

xdec dec vss vss vddd vddd dec_logic sky130_fd_sc_hd__buf_2
xdec_b dec_b vss vss vddd vddd dec_b_load sky130_fd_sc_hd__buf_2

xphases clk sample track clk_cmp clk_logic s_top s_bot s_conv vdda vss phases

xbot7 vin vref b7 s_bot s_conv d7  vdda vss bottom_switch weight=128
xbot6 vin vref b6 s_bot s_conv d6  vdda vss bottom_switch weight=64
xbot5 vin vref b5 s_bot s_conv d5  vdda vss bottom_switch weight=32
xbot4 vin vref b4 s_bot s_conv d4  vdda vss bottom_switch weight=16
xbot3 vin vref b3 s_bot s_conv d3  vdda vss bottom_switch weight=8
xbot2 vin vref b2 s_bot s_conv d2  vdda vss bottom_switch weight=4
xbot1 vin vref b1 s_bot s_conv d1  vdda vss bottom_switch weight=2
xbot0 vin vref b0 s_bot s_conv d0  vdda vss bottom_switch weight=1
xbott vin vref bt s_bot s_conv vss vdda vss bottom_switch weight=1

xdecap vcm vdda vss vcm_decap

xcontroller clk_logic rst_n dec_logic sample track d7 d6 d5 d4 d3 d2 d1 d0
+ trim4 trim3 trim2 trim1 trim0 trim_search
+ data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done vddd vss controller

* One unit draw a clock from the run's seed, changed 5 ns after each rising
* clock edge while the comparator is held in reset, so every decision sees
* its own draw.
vunit  unit  vss dc 0 trrandom(2 10n 5n 1 0)
bsigma sigma vss v = abs(vdd - 1.80) < 1m && abs(temper - 27) < 1 ? 416u :
+                    abs(vdd - 1.62) < 1m && abs(temper + 40) < 1 ? 298u : -1
bnoise ref_noisy ref v = noise_scale * v(sigma) * v(unit)

.ends bidrel_noisy

* ----------------------------------------------------------------------------
* Supplies, reference, bias and input
* ----------------------------------------------------------------------------

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

vref_source vref_source 0 {vref}
rref        vref_source vref 10
cref        vref 0 100n

vcm_source vcm_source 0 {vcm}
rcm        vcm_source vcm 1k

vin_source vin_source 0 {vref / 2}
rin        vin_source vin 50

* ----------------------------------------------------------------------------
* Clock and reset
* ----------------------------------------------------------------------------

* Reset is released at 20 ns and cal_done rises at 542.5 ns, as in the offset
* bench. The trim code is read 5 ns later.
* The clock starts high, as in the offset deck, so that the comparator is
* not fired at the operating point, where the controller's outputs sit low.
vclk  clk_source 0 pulse({vdd} 0 7.5n 100p 100p 4.9n 10n)
rclk  clk_source clk 50
vrst  rst_source 0 pwl(0 0 20n 0 20.1n {vdd})
rrst  rst_source rst_n 50

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------

xdut vdda vddd 0 vin vref vcm clk rst_n
+ data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done
+ trim4 trim3 trim2 trim1 trim0 bidrel_noisy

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

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdda) v(xdut.ref_noisy) v(xdut.ref) v(xdut.sigma)
option abstol=1e-14 vntol=1e-7

* Noisy calibration
tran 20p 550n 0 50p
meas tran sigma find v(xdut.sigma) at=1n
if sigma < 0
  echo "noisy_trim_code = failed"
  echo "no comparator noise estimate for this corner"
  quit 1
end
meas tran supply find v(vdda) at=1n
let half = supply / 2
set threshold = "$&half"
meas tran done_at when v(cal_done)=$threshold rise=1
let noise_difference = v(xdut.ref_noisy) - v(xdut.ref)
meas tran noise_seen rms noise_difference from=20n to=540n
let read_at = done_at + 5n
meas tran bit4 find v(trim4) at=$&read_at
meas tran bit3 find v(trim3) at=$&read_at
meas tran bit2 find v(trim2) at=$&read_at
meas tran bit1 find v(trim1) at=$&read_at
meas tran bit0 find v(trim0) at=$&read_at
let code = 16 * (bit4 gt half) + 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
let noise_uv = noise_seen * 1e6
set noisy_code = "$&code"
set noise_uv = "$&noise_uv"

* Noiseless calibration of the same part
alterparam noise_scale = 0
reset
tran 20p 550n 0 50p
meas tran quiet_done_at when v(cal_done)=$threshold rise=1
let quiet_read_at = quiet_done_at + 5n
meas tran quiet4 find v(trim4) at=$&quiet_read_at
meas tran quiet3 find v(trim3) at=$&quiet_read_at
meas tran quiet2 find v(trim2) at=$&quiet_read_at
meas tran quiet1 find v(trim1) at=$&quiet_read_at
meas tran quiet0 find v(trim0) at=$&quiet_read_at
let half = $threshold
let noiseless_trim_code = 16 * (quiet4 gt half) + 8 * (quiet3 gt half) + 4 * (quiet2 gt half) + 2 * (quiet1 gt half) + (quiet0 gt half)
let noisy_trim_code = $noisy_code
let noise_input_uv = $noise_uv
let trim_shift = noisy_trim_code - noiseless_trim_code
let trim_difference = abs(trim_shift)
print noise_input_uv noisy_trim_code noiseless_trim_code trim_shift trim_difference
.endc

.end
