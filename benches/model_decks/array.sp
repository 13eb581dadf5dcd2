model array: capacitance of each bit, the top plate's load and C_ref
* ============================================================================
* array.sp    array capacitances at the corner and sample
* ============================================================================

* ----------------------------------------------------------------------------
* Comparator, array and top switch
* ----------------------------------------------------------------------------
* These three come first and in this order, as in the trim bench and the
* converter, so that a seed draws the same array here.
xcomparator top ref clk_cmp trim4 0 0 0 0 0 dec dec_b vdd 0 comparator
xarray top ref b7 b6 b5 b4 b3 b2 b1 b0 bt 0 cap_array
xtop top ref vcm s_top vdd 0 top_switch

xdec   dec   0 0 vdd vdd dec_logic  sky130_fd_sc_hd__buf_2
xdec_b dec_b 0 0 vdd vdd dec_b_load sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* Comparator in reset at trim code 16, top switch open. Each bottom plate
* returns to ground through its own source, whose current is that bit's
* capacitance alone.
vsupply vdd   0 {vdd}
vtrim   trim4 0 {vdd}
vclk    clk_cmp 0 0
vs_top  s_top 0 0
vcm_pin vcm   0 {vcm}

vtop_plate top 0 dc {vcm} ac 1
vref_plate ref 0 dc {vcm} ac 0

vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vbt bt 0 0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set num_threads=1
let frequency = 1e6
let scale = 1e15 / (2 * pi * frequency)

* top plate driven
ac lin 1 1meg 1meg
let c_b7 = scale * imag(i(vb7))
let c_b6 = scale * imag(i(vb6))
let c_b5 = scale * imag(i(vb5))
let c_b4 = scale * imag(i(vb4))
let c_b3 = scale * imag(i(vb3))
let c_b2 = scale * imag(i(vb2))
let c_b1 = scale * imag(i(vb1))
let c_b0 = scale * imag(i(vb0))
let c_bt = scale * imag(i(vbt))
let c_top = -scale * imag(i(vtop_plate))
echo "c_b7_ff = $&c_b7"
echo "c_b6_ff = $&c_b6"
echo "c_b5_ff = $&c_b5"
echo "c_b4_ff = $&c_b4"
echo "c_b3_ff = $&c_b3"
echo "c_b2_ff = $&c_b2"
echo "c_b1_ff = $&c_b1"
echo "c_b0_ff = $&c_b0"
echo "c_bt_ff = $&c_bt"
echo "c_top_ff = $&c_top"

* reference plate driven
alter @vtop_plate[acmag] = 0
alter @vref_plate[acmag] = 1
ac lin 1 1meg 1meg
let c_ref = -scale * imag(i(vref_plate))
echo "c_ref_ff = $&c_ref"
.endc
.end
