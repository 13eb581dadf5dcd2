* ============================================================================
* comparator.spice    StrongARM comparator with offset trim and SR latch
* ============================================================================
* The input pair is the native 3.3 V NMOS. With its gates at vcm = 0.6 V a
* low-Vt pair sits in weak inversion at ss, -40 C (IC about 0.06) and its
* Id/gm spreads by 2.1 over corners, the native pair by 1.5, and the trim
* strength follows Id/gm. Its negative threshold lets the tail node rise to
* about 1 V while the latch resets.

.subckt comparator inp inn clk_cmp trim4 trim3 trim2 trim1 trim0 trim_search
+ dec dec_b vdd vss

* ----------------------------------------------------------------------------
* Tail and input pair
* ----------------------------------------------------------------------------
xtail tail clk_cmp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* binned native size; strong inversion with the gates at 0.6 V: gm/Id 2.4 /V
* at ss, -40 C (46 /V in weak inversion), Id/gm 0.41 to 0.59 V over corners
xinp p inp tail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn q inn tail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* Neutralisation: the side that resolves pulls its drain to 0 through the
* pair's gate-drain capacitance, which is larger in triode than on the way
* back up, so each decision left charge on its plate and the trip point
* followed the previous decision by 0.7 mV. Half-width native capacitors
* from each plate to the opposite drain take the same charge when the other
* side resolves, so the charge left no longer depends on the decision.
xneu_p q inp q vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xneu_n p inn p vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
xlatn_n outn outp p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatn_p outp outn q vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatp_n outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatp_p outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
xrst_p p clk_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst_q q clk_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst_outn outn clk_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_outp outp clk_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Integration capacitance
* ----------------------------------------------------------------------------
* Sets the trim step against the bank's unit. Long channels keep it in
* inversion while P and Q fall to the latch threshold.
xcint_p vss p vss vss sky130_fd_pr__nfet_01v8 w=5.8 l=2
+ ad=1.682 as=1.682 pd=12.18 ps=12.18
xcint_q vss q vss vss sky130_fd_pr__nfet_01v8 w=5.8 l=2
+ ad=1.682 as=1.682 pd=12.18 ps=12.18

* ----------------------------------------------------------------------------
* Trim drivers
* ----------------------------------------------------------------------------
* Widths follow the bit weight. A weak driver lets the falling node drag the
* bank's channel with it, and the bit-4 step came out at a third of the others.
xtrim4_in trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim4_ip trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim4_bn trim4_buf trim4_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim4_bp trim4_buf trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim3_in trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim3_ip trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim3_bn trim3_buf trim3_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim3_bp trim3_buf trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim2_in trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim2_ip trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim2_bn trim2_buf trim2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim2_bp trim2_buf trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim1_in trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim1_ip trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim1_bn trim1_buf trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim1_bp trim1_buf trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim0_in trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim0_ip trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim0_bn trim0_buf trim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim0_bp trim0_buf trim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsearch_n search_b trim_search vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsearch_p search_b trim_search vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Trim bank on P
* ----------------------------------------------------------------------------
* Minimum varactors, gate on the node and channel on the driver. A set bit
* pulls the channel low and adds the unit's inversion capacitance to P.
xbank_p4_0 trim4_b p trim4_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_1 trim4_b p trim4_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_2 trim4_b p trim4_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_3 trim4_b p trim4_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_4 trim4_b p trim4_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_5 trim4_b p trim4_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_6 trim4_b p trim4_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_7 trim4_b p trim4_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_8 trim4_b p trim4_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_9 trim4_b p trim4_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_10 trim4_b p trim4_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_11 trim4_b p trim4_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_12 trim4_b p trim4_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_13 trim4_b p trim4_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_14 trim4_b p trim4_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_15 trim4_b p trim4_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p3_0 trim3_b p trim3_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p3_1 trim3_b p trim3_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p3_2 trim3_b p trim3_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p3_3 trim3_b p trim3_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p3_4 trim3_b p trim3_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p3_5 trim3_b p trim3_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p3_6 trim3_b p trim3_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p3_7 trim3_b p trim3_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p2_0 trim2_b p trim2_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p2_1 trim2_b p trim2_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p2_2 trim2_b p trim2_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p2_3 trim2_b p trim2_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p1_0 trim1_b p trim1_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p1_1 trim1_b p trim1_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p0_0 trim0_b p trim0_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Fixed capacitance cancels the offset of the kickback, which moves the
* 0.51 pF reference plate four times as far as the top plate. About 3.1 units,
* which centres the reach at ss, -40 C with the neutralisation in place.
xbank_fixed vss p vss vss sky130_fd_pr__nfet_01v8 w=1.29 l=0.15
+ ad=0.3741 as=0.3741 pd=3.16 ps=3.16

* ----------------------------------------------------------------------------
* Trim bank on Q
* ----------------------------------------------------------------------------
* Same units driven from the buffered bit, so Q carries 31 - c of them.
xbank_q4_0 trim4_buf q trim4_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_1 trim4_buf q trim4_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_2 trim4_buf q trim4_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_3 trim4_buf q trim4_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_4 trim4_buf q trim4_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_5 trim4_buf q trim4_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_6 trim4_buf q trim4_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_7 trim4_buf q trim4_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_8 trim4_buf q trim4_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_9 trim4_buf q trim4_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_10 trim4_buf q trim4_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_11 trim4_buf q trim4_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_12 trim4_buf q trim4_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_13 trim4_buf q trim4_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_14 trim4_buf q trim4_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_15 trim4_buf q trim4_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q3_0 trim3_buf q trim3_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q3_1 trim3_buf q trim3_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q3_2 trim3_buf q trim3_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q3_3 trim3_buf q trim3_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q3_4 trim3_buf q trim3_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q3_5 trim3_buf q trim3_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q3_6 trim3_buf q trim3_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q3_7 trim3_buf q trim3_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q2_0 trim2_buf q trim2_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q2_1 trim2_buf q trim2_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q2_2 trim2_buf q trim2_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q2_3 trim2_buf q trim2_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q1_0 trim1_buf q trim1_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q1_1 trim1_buf q trim1_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q0_0 trim0_buf q trim0_buf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* search unit, on while the calibration runs
xbank_search search_b q search_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------
* The SR latch loads the outputs only through these, because a NAND latch
* directly on outp and outn loads them by its state and gave hysteresis.
xset_n set outn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xset_p set outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xclr_n clear outp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xclr_p clear outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* dec = nor(clear, dec_b), dec_b = nor(set, dec). Both outputs hold while
* clk_cmp resets the latch.
xdec_na dec clear vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdec_nb dec dec_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdec_pa dec_mid clear vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec_pb dec dec_b dec_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdecb_na dec_b set vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdecb_nb dec_b dec vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdecb_pa decb_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdecb_pb dec_b dec decb_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Wire load estimate
* ----------------------------------------------------------------------------
cwire_tail tail vss 2f
cwire_p    p    vss 3f
cwire_q    q    vss 3f
cwire_outn outn vss 2f
cwire_outp outp vss 2f

.ends comparator
