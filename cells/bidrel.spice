* ============================================================================
* bidrel.spice    Bidrel converter top level
* ============================================================================
* Hand-written. Not a listed cell: benches include it, and signoff supplies the
* leaf blocks. The controller's d_cosim model card (controller_cosim_model) is
* defined by the bench, which knows the project's path.

.subckt bidrel vdda vddd vss vin vref vcm clk rst_n
+ data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done
+ trim4 trim3 trim2 trim1 trim0

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

* The comparator, the array and the top switch come first, in the order of
* the comparator benches, so that a seed draws the same mismatch for them in
* every deck.
xcomparator top ref clk_cmp trim4 trim3 trim2 trim1 trim0 trim_search dec dec_b vdda vss comparator
xarray top ref b7 b6 b5 b4 b3 b2 b1 b0 bt vss cap_array
xtop top ref vcm s_top vdda vss top_switch

xdec dec vss vss vddd vddd dec_logic sky130_fd_sc_hd__buf_2
* dummy load keeps the SR latch symmetric
xdec_b dec_b vss vss vddd vddd dec_b_load sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Clock and phases
* ----------------------------------------------------------------------------

xphases clk sample track clk_cmp clk_logic s_top s_bot s_conv vdda vss phases

* ----------------------------------------------------------------------------
* Sampling network
* ----------------------------------------------------------------------------

xbot7 vin vref b7 s_bot s_conv d7  vdda vss bottom_switch weight=128
xbot6 vin vref b6 s_bot s_conv d6  vdda vss bottom_switch weight=64
xbot5 vin vref b5 s_bot s_conv d5  vdda vss bottom_switch weight=32
xbot4 vin vref b4 s_bot s_conv d4  vdda vss bottom_switch weight=16
xbot3 vin vref b3 s_bot s_conv d3  vdda vss bottom_switch weight=8
xbot2 vin vref b2 s_bot s_conv d2  vdda vss bottom_switch weight=4
xbot1 vin vref b1 s_bot s_conv d1  vdda vss bottom_switch weight=2
xbot0 vin vref b0 s_bot s_conv d0  vdda vss bottom_switch weight=1
* terminating unit goes to vss in every conversion
xbott vin vref bt s_bot s_conv vss vdda vss bottom_switch weight=1

xdecap vcm vdda vss vcm_decap

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------

xcontroller clk_logic rst_n dec_logic sample track d7 d6 d5 d4 d3 d2 d1 d0
+ trim4 trim3 trim2 trim1 trim0 trim_search
+ data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done vddd vss controller

.ends bidrel
