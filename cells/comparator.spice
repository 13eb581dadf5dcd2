* ============================================================================
* comparator.spice    StrongARM comparator with offset trim and SR latch
* ============================================================================
* The input pair is the native 3.3 V NMOS. With its gates at vcm = 0.6 V a
* low-Vt pair sits in weak inversion at ss, -40 C (IC about 0.06) and its
* Id/gm spreads by 2.1 over corners, the native pair by 1.5, and the trim
* strength follows Id/gm. Its negative threshold lets the tail node rise to
* about 1 V while the latch resets. The trim bank and the integration
* capacitance are vpp cells of the same kind, so their ratio, which sets the
* trim step with the pair's Id/gm, follows the cap setting only through the
* MOS capacitance that P and Q also carry.

.subckt comparator inp inn clk_cmp trim4 trim3 trim2 trim1 trim0 trim_search
+ dec dec_b vdd vss

* ----------------------------------------------------------------------------
* Tail and input pair
* ----------------------------------------------------------------------------
xtail tail clk_cmp vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* Binned native size, in strong inversion with the gates at 0.6 V. At the
* integration's bias (318, 354 and 390 uA) Id/gm is 0.45 V at ss, -40 C,
* 0.57 V at tt and 0.69 V at ff, 85 C (gm/Id 2.2, 1.8 and 1.4 /V). The trim
* strength, which follows it, grows by about 3 % for vcm + 30 mV.
* Each side is drawn as two halves in an ABBA row (inp, inn, inn, inp), with
* a dummy at each end, so that a gradient across the row cancels.
xinp_a p inp tail vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp_b p inp tail vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn_a q inn tail vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn_b q inn tail vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_l vss vss vss vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_r vss vss vss vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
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
* 11 cells of 7.8 fF a node set the trim step against the bank's unit. They
* follow the cap setting as the bank's cell does (1.225 and 0.775 of typical
* at cap high and low, against 1.214 and 0.786), and being linear they keep
* the step the same over the fall of P and Q.
xcint_p0 vss p vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_p1 vss p vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_p2 vss p vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_p3 vss p vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_p4 vss p vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_p5 vss p vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_p6 vss p vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_p7 vss p vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_p8 vss p vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_p9 vss p vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_p10 vss p vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_q0 vss q vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_q1 vss q vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_q2 vss q vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_q3 vss q vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_q4 vss q vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_q5 vss q vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_q6 vss q vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_q7 vss q vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_q8 vss q vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_q9 vss q vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xcint_q10 vss q vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield

* ----------------------------------------------------------------------------
* Trim drivers
* ----------------------------------------------------------------------------
* Widths follow the bit weight, so every gate line settles alike.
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
* A unit is a vpp cell from P to its own node (unit_p4_0 and so on), a PMOS
* switch from that node to vdd and a second vpp cell from it to vss. A set bit
* turns the switch on, holds the unit node at vdd and puts the whole 0.78 fF
* on P. With the switch off the unit node floats and P sees the two cells in
* series (about 0.44 fF). The unit node sits at vdd in reset and only falls
* with P, so no junction conducts and every decision leaves the same charge.
* A switch to vss would leave a node that the falling P pulls below vss. The vpp cell of 1.8 um is used because
* the smallest MIM unit that the kit's generator draws (2 um, about 9 fF) is
* many times the 0.7 fF step. The kit ships a model but no layout for this
* cell, which is drawn in layout/trim_unit.tcl.
xbank_p4_0_c unit_p4_0 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_0_s unit_p4_0 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_0_d vss unit_p4_0 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_1_c unit_p4_1 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_1_s unit_p4_1 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_1_d vss unit_p4_1 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_2_c unit_p4_2 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_2_s unit_p4_2 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_2_d vss unit_p4_2 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_3_c unit_p4_3 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_3_s unit_p4_3 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_3_d vss unit_p4_3 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_4_c unit_p4_4 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_4_s unit_p4_4 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_4_d vss unit_p4_4 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_5_c unit_p4_5 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_5_s unit_p4_5 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_5_d vss unit_p4_5 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_6_c unit_p4_6 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_6_s unit_p4_6 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_6_d vss unit_p4_6 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_7_c unit_p4_7 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_7_s unit_p4_7 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_7_d vss unit_p4_7 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_8_c unit_p4_8 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_8_s unit_p4_8 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_8_d vss unit_p4_8 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_9_c unit_p4_9 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_9_s unit_p4_9 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_9_d vss unit_p4_9 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_10_c unit_p4_10 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_10_s unit_p4_10 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_10_d vss unit_p4_10 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_11_c unit_p4_11 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_11_s unit_p4_11 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_11_d vss unit_p4_11 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_12_c unit_p4_12 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_12_s unit_p4_12 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_12_d vss unit_p4_12 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_13_c unit_p4_13 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_13_s unit_p4_13 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_13_d vss unit_p4_13 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_14_c unit_p4_14 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_14_s unit_p4_14 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_14_d vss unit_p4_14 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_15_c unit_p4_15 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p4_15_s unit_p4_15 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p4_15_d vss unit_p4_15 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p3_0_c unit_p3_0 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p3_0_s unit_p3_0 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p3_0_d vss unit_p3_0 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p3_1_c unit_p3_1 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p3_1_s unit_p3_1 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p3_1_d vss unit_p3_1 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p3_2_c unit_p3_2 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p3_2_s unit_p3_2 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p3_2_d vss unit_p3_2 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p3_3_c unit_p3_3 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p3_3_s unit_p3_3 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p3_3_d vss unit_p3_3 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p3_4_c unit_p3_4 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p3_4_s unit_p3_4 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p3_4_d vss unit_p3_4 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p3_5_c unit_p3_5 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p3_5_s unit_p3_5 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p3_5_d vss unit_p3_5 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p3_6_c unit_p3_6 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p3_6_s unit_p3_6 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p3_6_d vss unit_p3_6 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p3_7_c unit_p3_7 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p3_7_s unit_p3_7 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p3_7_d vss unit_p3_7 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p2_0_c unit_p2_0 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p2_0_s unit_p2_0 trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p2_0_d vss unit_p2_0 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p2_1_c unit_p2_1 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p2_1_s unit_p2_1 trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p2_1_d vss unit_p2_1 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p2_2_c unit_p2_2 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p2_2_s unit_p2_2 trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p2_2_d vss unit_p2_2 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p2_3_c unit_p2_3 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p2_3_s unit_p2_3 trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p2_3_d vss unit_p2_3 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p1_0_c unit_p1_0 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p1_0_s unit_p1_0 trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p1_0_d vss unit_p1_0 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p1_1_c unit_p1_1 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p1_1_s unit_p1_1 trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p1_1_d vss unit_p1_1 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p0_0_c unit_p0_0 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_p0_0_s unit_p0_0 trim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_p0_0_d vss unit_p0_0 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
* Fixed units, always on, centre the reach against the kickback, which moves
* the 64-unit reference plate four times as far as the top plate. Each moves
* the trip point by about half a step. The drawn comparator's wiring moved the
* centre down by 3 mV at ss, 1.62 V, -40 C, so it has three.
xfixed_p0_c fixed_p0 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xfixed_p0_s fixed_p0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfixed_p0_d vss fixed_p0 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xfixed_p1_c fixed_p1 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xfixed_p1_s fixed_p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfixed_p1_d vss fixed_p1 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xfixed_p2_c fixed_p2 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xfixed_p2_s fixed_p2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfixed_p2_d vss fixed_p2 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
* A fourth unit, its switch held off, adds the two cells in series, about
* half what an always-on unit adds. It lifts the reach at ss, 1.62 V, -40 C
* with the passives low, where the extracted wiring left the high end short.
xfixed_p3_c fixed_p3 p vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xfixed_p3_s fixed_p3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfixed_p3_d vss fixed_p3 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield

* ----------------------------------------------------------------------------
* Trim bank on Q
* ----------------------------------------------------------------------------
* Same units switched by the buffered bit, so Q carries 31 - c of them.
xbank_q4_0_c unit_q4_0 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_0_s unit_q4_0 trim4_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_0_d vss unit_q4_0 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_1_c unit_q4_1 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_1_s unit_q4_1 trim4_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_1_d vss unit_q4_1 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_2_c unit_q4_2 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_2_s unit_q4_2 trim4_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_2_d vss unit_q4_2 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_3_c unit_q4_3 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_3_s unit_q4_3 trim4_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_3_d vss unit_q4_3 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_4_c unit_q4_4 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_4_s unit_q4_4 trim4_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_4_d vss unit_q4_4 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_5_c unit_q4_5 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_5_s unit_q4_5 trim4_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_5_d vss unit_q4_5 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_6_c unit_q4_6 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_6_s unit_q4_6 trim4_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_6_d vss unit_q4_6 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_7_c unit_q4_7 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_7_s unit_q4_7 trim4_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_7_d vss unit_q4_7 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_8_c unit_q4_8 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_8_s unit_q4_8 trim4_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_8_d vss unit_q4_8 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_9_c unit_q4_9 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_9_s unit_q4_9 trim4_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_9_d vss unit_q4_9 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_10_c unit_q4_10 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_10_s unit_q4_10 trim4_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_10_d vss unit_q4_10 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_11_c unit_q4_11 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_11_s unit_q4_11 trim4_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_11_d vss unit_q4_11 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_12_c unit_q4_12 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_12_s unit_q4_12 trim4_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_12_d vss unit_q4_12 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_13_c unit_q4_13 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_13_s unit_q4_13 trim4_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_13_d vss unit_q4_13 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_14_c unit_q4_14 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_14_s unit_q4_14 trim4_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_14_d vss unit_q4_14 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_15_c unit_q4_15 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q4_15_s unit_q4_15 trim4_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q4_15_d vss unit_q4_15 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q3_0_c unit_q3_0 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q3_0_s unit_q3_0 trim3_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q3_0_d vss unit_q3_0 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q3_1_c unit_q3_1 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q3_1_s unit_q3_1 trim3_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q3_1_d vss unit_q3_1 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q3_2_c unit_q3_2 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q3_2_s unit_q3_2 trim3_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q3_2_d vss unit_q3_2 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q3_3_c unit_q3_3 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q3_3_s unit_q3_3 trim3_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q3_3_d vss unit_q3_3 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q3_4_c unit_q3_4 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q3_4_s unit_q3_4 trim3_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q3_4_d vss unit_q3_4 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q3_5_c unit_q3_5 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q3_5_s unit_q3_5 trim3_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q3_5_d vss unit_q3_5 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q3_6_c unit_q3_6 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q3_6_s unit_q3_6 trim3_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q3_6_d vss unit_q3_6 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q3_7_c unit_q3_7 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q3_7_s unit_q3_7 trim3_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q3_7_d vss unit_q3_7 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q2_0_c unit_q2_0 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q2_0_s unit_q2_0 trim2_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q2_0_d vss unit_q2_0 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q2_1_c unit_q2_1 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q2_1_s unit_q2_1 trim2_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q2_1_d vss unit_q2_1 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q2_2_c unit_q2_2 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q2_2_s unit_q2_2 trim2_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q2_2_d vss unit_q2_2 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q2_3_c unit_q2_3 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q2_3_s unit_q2_3 trim2_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q2_3_d vss unit_q2_3 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q1_0_c unit_q1_0 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q1_0_s unit_q1_0 trim1_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q1_0_d vss unit_q1_0 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q1_1_c unit_q1_1 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q1_1_s unit_q1_1 trim1_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q1_1_d vss unit_q1_1 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q0_0_c unit_q0_0 q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_q0_0_s unit_q0_0 trim0_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_q0_0_d vss unit_q0_0 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
* search unit, on while the calibration runs
xbank_search_c unit_search q vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xbank_search_s unit_search search_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbank_search_d vss unit_search vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield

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

.ends comparator
