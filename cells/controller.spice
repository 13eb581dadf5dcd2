* ============================================================================
* controller.spice    SAR controller through d_cosim, with kit buffers
* ============================================================================

* The instance refers to the model card controller_cosim_model, which the
* deck must give at top level with the absolute path of the built library
* (build/cosim/controller_cosim.so).

.subckt controller clk rst_n dec sample track d7 d6 d5 d4 d3 d2 d1 d0
+ trim4 trim3 trim2 trim1 trim0 trim_search
+ data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done vdd vss

* ----------------------------------------------------------------------------
* Input receivers
* ----------------------------------------------------------------------------

* Each input is taken through a kit buffer, so the pin sees a gate load and
* the bridge sees a restored edge.
xrx_clk   clk   vss vss vdd vdd clk_rx   sky130_fd_sc_hd__buf_2
xrx_rst_n rst_n vss vss vdd vdd rst_n_rx sky130_fd_sc_hd__buf_2
xrx_dec   dec   vss vss vdd vdd dec_rx   sky130_fd_sc_hd__buf_2

c_clk   clk   vss 5f    $ wire load estimate
c_rst_n rst_n vss 5f    $ wire load estimate
c_dec   dec   vss 5f    $ wire load estimate

* Threshold at half the corner's supply, where the restored edges are
* steepest.
a_in [%vd(clk_rx vss) %vd(rst_n_rx vss) %vd(dec_rx vss)]
+    [clk_l rst_n_l dec_l] controller_in
.model controller_in adc_bridge
+ in_low     = {vdd / 2}
+ in_high    = {vdd / 2}
+ rise_delay = 1e-12
+ fall_delay = 1e-12

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

* Pin lists follow controller_cosim: in = {dec, rst_n, clk} and
* out = {cal_done, valid, data, trim_search, trim, d, track, sample}, MSB first.
a_logic [dec_l rst_n_l clk_l]
+ [cal_done_l valid_l
+  data7_l data6_l data5_l data4_l data3_l data2_l data1_l data0_l
+  trim_search_l trim4_l trim3_l trim2_l trim1_l trim0_l
+  d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l
+  track_l sample_l] controller_cosim_model

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------

* The bridge swings to the corner's supply, the same rail as the kit buffers
* that take its outputs.
a_out [sample_l track_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l
+      trim4_l trim3_l trim2_l trim1_l trim0_l trim_search_l
+      data7_l data6_l data5_l data4_l data3_l data2_l data1_l data0_l
+      valid_l cal_done_l]
+     [%vd(sample_a vss) %vd(track_a vss)
+      %vd(d7_a vss) %vd(d6_a vss) %vd(d5_a vss) %vd(d4_a vss)
+      %vd(d3_a vss) %vd(d2_a vss) %vd(d1_a vss) %vd(d0_a vss)
+      %vd(trim4_a vss) %vd(trim3_a vss) %vd(trim2_a vss) %vd(trim1_a vss)
+      %vd(trim0_a vss) %vd(trim_search_a vss)
+      %vd(data7_a vss) %vd(data6_a vss) %vd(data5_a vss) %vd(data4_a vss)
+      %vd(data3_a vss) %vd(data2_a vss) %vd(data1_a vss) %vd(data0_a vss)
+      %vd(valid_a vss) %vd(cal_done_a vss)] controller_out
.model controller_out dac_bridge
+ out_low   = 0
+ out_high  = {vdd}
+ out_undef = {vdd / 2}
+ t_rise    = 50e-12
+ t_fall    = 50e-12

xbuf_sample      sample_a      vss vss vdd vdd sample      sky130_fd_sc_hd__buf_2
xbuf_track       track_a       vss vss vdd vdd track       sky130_fd_sc_hd__buf_2
xbuf_d7          d7_a          vss vss vdd vdd d7          sky130_fd_sc_hd__buf_2
xbuf_d6          d6_a          vss vss vdd vdd d6          sky130_fd_sc_hd__buf_2
xbuf_d5          d5_a          vss vss vdd vdd d5          sky130_fd_sc_hd__buf_2
xbuf_d4          d4_a          vss vss vdd vdd d4          sky130_fd_sc_hd__buf_2
xbuf_d3          d3_a          vss vss vdd vdd d3          sky130_fd_sc_hd__buf_2
xbuf_d2          d2_a          vss vss vdd vdd d2          sky130_fd_sc_hd__buf_2
xbuf_d1          d1_a          vss vss vdd vdd d1          sky130_fd_sc_hd__buf_2
xbuf_d0          d0_a          vss vss vdd vdd d0          sky130_fd_sc_hd__buf_2
xbuf_trim4       trim4_a       vss vss vdd vdd trim4       sky130_fd_sc_hd__buf_2
xbuf_trim3       trim3_a       vss vss vdd vdd trim3       sky130_fd_sc_hd__buf_2
xbuf_trim2       trim2_a       vss vss vdd vdd trim2       sky130_fd_sc_hd__buf_2
xbuf_trim1       trim1_a       vss vss vdd vdd trim1       sky130_fd_sc_hd__buf_2
xbuf_trim0       trim0_a       vss vss vdd vdd trim0       sky130_fd_sc_hd__buf_2
xbuf_trim_search trim_search_a vss vss vdd vdd trim_search sky130_fd_sc_hd__buf_2
xbuf_data7       data7_a       vss vss vdd vdd data7       sky130_fd_sc_hd__buf_2
xbuf_data6       data6_a       vss vss vdd vdd data6       sky130_fd_sc_hd__buf_2
xbuf_data5       data5_a       vss vss vdd vdd data5       sky130_fd_sc_hd__buf_2
xbuf_data4       data4_a       vss vss vdd vdd data4       sky130_fd_sc_hd__buf_2
xbuf_data3       data3_a       vss vss vdd vdd data3       sky130_fd_sc_hd__buf_2
xbuf_data2       data2_a       vss vss vdd vdd data2       sky130_fd_sc_hd__buf_2
xbuf_data1       data1_a       vss vss vdd vdd data1       sky130_fd_sc_hd__buf_2
xbuf_data0       data0_a       vss vss vdd vdd data0       sky130_fd_sc_hd__buf_2
xbuf_valid       valid_a       vss vss vdd vdd valid       sky130_fd_sc_hd__buf_2
xbuf_cal_done    cal_done_a    vss vss vdd vdd cal_done    sky130_fd_sc_hd__buf_2

.ends controller
