* ============================================================================
* top_switch.spice    top-plate and reference-plate sampling switches
* ============================================================================
* Low-Vt fingers of 3 um: eight on the array top plate, two on C_ref, so the
* switch widths keep the 4:1 ratio of the plates and both inputs see the same
* R C, charge injection and kT/C. No dummies are used. The residual common
* shift is released the same way during calibration, and a complementary
* dummy phase would add a skew of its own between the two plates.

.subckt top_switch top ref vcm s_top vdd vss

* ----------------------------------------------------------------------------
* Array top plate
* ----------------------------------------------------------------------------
* 24 um in all: 85 ohm at ss, 1.62 V, -40 C, and 125 ohm at 85 C with vcm
* 30 mV high. A standard-Vt switch would need about 40 um for the same
* figures. Off leakage at ff, 1.98 V, 85 C is about 6 nA.
xtop0 top s_top vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xtop1 top s_top vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xtop2 top s_top vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xtop3 top s_top vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xtop4 top s_top vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xtop5 top s_top vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xtop6 top s_top vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xtop7 top s_top vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* ----------------------------------------------------------------------------
* Reference plate
* ----------------------------------------------------------------------------
xref0 ref s_top vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xref1 ref s_top vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* ----------------------------------------------------------------------------
* Wire load estimate
* ----------------------------------------------------------------------------
cwire_gate s_top vss 8f
cwire_vcm  vcm   vss 6f

.ends top_switch
