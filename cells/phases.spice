* ============================================================================
* phases.spice    clock buffers and break-before-make switch phases
* ============================================================================
* Unit inverter: NMOS 0.65/0.15, PMOS 1.0/0.15, as the kit's inv_1. Drive
* strength is set by m on the kit devices. The delay stages use l=0.35 so
* that the gaps track the gate delays of the switch drivers over corners.

.subckt phases clk sample track clk_cmp clk_logic s_top s_bot s_conv vdd vss

* ----------------------------------------------------------------------------
* Clock input and controller clock
* ----------------------------------------------------------------------------
xclk1n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xclk1p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk2n clk_logic clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xclk2p clk_logic clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Top-plate switch phase
* ----------------------------------------------------------------------------
xsam1n sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xsam1p sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* ten 3 um gates of the top switch, about 50 fF
xsam2n s_top sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=6
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xsam2p s_top sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=6
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Comparator clock: clk_cmp = not clk and not sample
* ----------------------------------------------------------------------------
* sample changes only while clk is high, so the gate cannot glitch.
xcmp1na cmp_b clk_b    cmp_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xcmp1nb cmp_mid sample_b vss   vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xcmp1pa cmp_b clk_b    vdd     vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmp1pb cmp_b sample_b vdd     vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmp2n clk_cmp cmp_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=6
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xcmp2p clk_cmp cmp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=6
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Track delay
* ----------------------------------------------------------------------------
* Holds the bottom-plate release back from the top-plate release.
xtd1n track_1 track vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xtd1p track_1 track vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtd2n track_2 track_1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.35
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xtd2p track_2 track_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtd3n track_3 track_2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.35
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xtd3p track_3 track_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtd4n track_d track_3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xtd4p track_d track_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtd5n track_db track_d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xtd5p track_db track_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Break-before-make pair
* ----------------------------------------------------------------------------
* bot_pre = not (track_db or conv_late), conv_pre = not (track_d or bot_late).
* Each side waits for the other's output to be low, taken after its final
* driver, so the gap includes the slope of the loaded lines.
xbp1na bot_pre track_db  vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xbp1nb bot_pre conv_late vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xbp1pa bot_pre track_db  bot_mid vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp1pb bot_mid conv_late vdd     vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

xcp1na conv_pre track_d  vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xcp1nb conv_pre bot_late vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xcp1pa conv_pre track_d  conv_mid vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp1pb conv_mid bot_late vdd      vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Feedback delays
* ----------------------------------------------------------------------------
xbl1n bot_fb   s_bot  vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xbl1p bot_fb   s_bot  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbl2n bot_late bot_fb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xbl2p bot_late bot_fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

xcl1n conv_fb   s_conv  vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xcl1p conv_fb   s_conv  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl2n conv_late conv_fb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xcl2p conv_late conv_fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Line drivers
* ----------------------------------------------------------------------------
* s_bot: 35 unit gates of the nine bottom switches, about 105 fF
xbd1n bot_1 bot_pre vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xbd1p bot_1 bot_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd2n s_bot bot_1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xbd2p s_bot bot_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* s_conv: 86 unit gates of the nine bottom switches, about 260 fF
xcd1n conv_1 conv_pre vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xcd1p conv_1 conv_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd2n s_conv conv_1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=16
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xcd2p s_conv conv_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Wire load estimate
* ----------------------------------------------------------------------------
cwire_clk_logic clk_logic vss 2f
cwire_clk_cmp   clk_cmp   vss 10f
cwire_s_top     s_top     vss 10f
cwire_s_bot     s_bot     vss 30f
cwire_s_conv    s_conv    vss 30f

.ends phases
