offset: residual comparator offset after calibration, at vcm and vcm +-30 mV
* ============================================================================
* offset.sp    residual offset after the start-up calibration
* ============================================================================

.include $ROOT/cells/controller.spice
.model controller_cosim_model d_cosim simulation="$ROOT/build/cosim/controller_cosim.so" delay=300p

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

vref_source vref_source 0 {vref}
rref        vref_source vref 10
cref        vref 0 100n

* vcm moves by +30 mV, then -30 mV, after the nominal measurement. The 1 kohm
* and the on-chip decoupling settle in about 80 ns, so each level is given
* three conversions before it is measured.
.param t0 = 392.5n
.param shift = 30m
vcm_source vcm_source 0 pwl(0 {vcm} {t0 + 400n} {vcm} {t0 + 401n} {vcm + shift}
+ {t0 + 1100n} {vcm + shift} {t0 + 1101n} {vcm - shift})
rcm vcm_source vcm 1k

* ----------------------------------------------------------------------------
* Clock and reset
* ----------------------------------------------------------------------------

* Rising edges at 2.5 ns + k 10 ns. Reset is released at 20 ns, so cal_done
* rises at 392.5 ns (t0) and conversion n samples from t0 + n 100 ns.
vclk  clk_source 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
rclk  clk_source clk 50
vrst  rst_source 0 pwl(0 0 20n 0 20.1n {vdd})
rrst  rst_source rst_n 50

* ----------------------------------------------------------------------------
* Bottom plates
* ----------------------------------------------------------------------------

* Held at the mid-scale code, as in calibration: b7 on vref, the rest on vss.
* After each release, b1, b0 and bt (four units) ramp so that the top plate
* crosses 2 mV in eight decisions of 0.25 mV. Conversions 0 to 3 cover -4 to
* +4 mV at vcm, 7 to 10 at vcm + 30 mV, 14 to 17 at vcm - 30 mV.
.param gain = 66
.param step = {0.25m * gain}
.param ramp_end = 95n
.param ramp_start = 25n
vramp bramp 0 pwl(0 0
+ {t0 + 0n + 22n} 0 {t0 + 0n + 23n} {-16 * step} {t0 + 0n + 95n} {-9 * step} {t0 + 0n + 99n} {-9 * step} {t0 + 0n + 100n} 0
+ {t0 + 100n + 22n} 0 {t0 + 100n + 23n} {-8 * step} {t0 + 100n + 95n} {-1 * step} {t0 + 100n + 99n} {-1 * step} {t0 + 100n + 100n} 0
+ {t0 + 200n + 22n} 0 {t0 + 200n + 23n} {0 * step} {t0 + 200n + 95n} {7 * step} {t0 + 200n + 99n} {7 * step} {t0 + 200n + 100n} 0
+ {t0 + 300n + 22n} 0 {t0 + 300n + 23n} {8 * step} {t0 + 300n + 95n} {15 * step} {t0 + 300n + 99n} {15 * step} {t0 + 300n + 100n} 0
+ {t0 + 700n + 22n} 0 {t0 + 700n + 23n} {-16 * step} {t0 + 700n + 95n} {-9 * step} {t0 + 700n + 99n} {-9 * step} {t0 + 700n + 100n} 0
+ {t0 + 800n + 22n} 0 {t0 + 800n + 23n} {-8 * step} {t0 + 800n + 95n} {-1 * step} {t0 + 800n + 99n} {-1 * step} {t0 + 800n + 100n} 0
+ {t0 + 900n + 22n} 0 {t0 + 900n + 23n} {0 * step} {t0 + 900n + 95n} {7 * step} {t0 + 900n + 99n} {7 * step} {t0 + 900n + 100n} 0
+ {t0 + 1000n + 22n} 0 {t0 + 1000n + 23n} {8 * step} {t0 + 1000n + 95n} {15 * step} {t0 + 1000n + 99n} {15 * step} {t0 + 1000n + 100n} 0
+ {t0 + 1400n + 22n} 0 {t0 + 1400n + 23n} {-16 * step} {t0 + 1400n + 95n} {-9 * step} {t0 + 1400n + 99n} {-9 * step} {t0 + 1400n + 100n} 0
+ {t0 + 1500n + 22n} 0 {t0 + 1500n + 23n} {-8 * step} {t0 + 1500n + 95n} {-1 * step} {t0 + 1500n + 99n} {-1 * step} {t0 + 1500n + 100n} 0
+ {t0 + 1600n + 22n} 0 {t0 + 1600n + 23n} {0 * step} {t0 + 1600n + 95n} {7 * step} {t0 + 1600n + 99n} {7 * step} {t0 + 1600n + 100n} 0
+ {t0 + 1700n + 22n} 0 {t0 + 1700n + 23n} {8 * step} {t0 + 1700n + 95n} {15 * step} {t0 + 1700n + 99n} {15 * step} {t0 + 1700n + 100n} 0 )
rramp bramp bfine 50

rb7 vref b7 50
rb6 b6 0 50
rb5 b5 0 50
rb4 b4 0 50
rb3 b3 0 50
rb2 b2 0 50
rb1 bfine b1 50
rb0 bfine b0 50
rbt bfine bt 50

* ----------------------------------------------------------------------------
* Converter core
* ----------------------------------------------------------------------------

xphases clk sample track clk_cmp clk_logic s_top s_bot s_conv vdda 0 phases
xarray top ref b7 b6 b5 b4 b3 b2 b1 b0 bt 0 cap_array
xtop top ref vcm s_top vdda 0 top_switch
xdecap vcm vdda 0 vcm_decap
xcomparator top ref clk_cmp trim4 trim3 trim2 trim1 trim0 trim_search dec dec_b vdda 0 comparator
xdec dec 0 0 vddd vddd dec_logic sky130_fd_sc_hd__buf_2
xdec_b dec_b 0 0 vddd vddd dec_b_load sky130_fd_sc_hd__buf_2
xcontroller clk_logic rst_n dec_logic sample track d7 d6 d5 d4 d3 d2 d1 d0
+ trim4 trim3 trim2 trim1 trim0 trim_search
+ data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done vddd 0 controller

.control
set num_threads=1
save v(top) v(ref) v(clk_cmp) v(dec) v(cal_done) v(rst_n) v(vcm) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* The latch integrates a few fC; with a 200 ps time step its decision came
* out wrong by up to 20 mV. A 50 ps step holds it to the applied input.
option abstol=1e-14 vntol=1e-7
tran 20p 2195n 0 50p
set wr_vecnames
set wr_singlescale
wrdata offset.txt v(top) v(ref) v(clk_cmp) v(dec) v(cal_done) v(rst_n) v(vcm) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc

.end
