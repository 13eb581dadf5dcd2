* ============================================================================
* vcm_decap.spice    MOS decoupling of the mid-scale bias net
* ============================================================================
* Low-Vt NMOS with the gate on vcm and channel and body on vss. At 0.6 V it
* is inverted at every corner, 6.8 to 7.0 fF/um2 from ss, -40 C to ff, 85 C.
* A standard-Vt PMOS to vdd would lose half its capacitance at ss, -40 C, and
* the plate on vss keeps supply noise off vcm.

.subckt vcm_decap vcm vdd vss

* ----------------------------------------------------------------------------
* Decoupling array
* ----------------------------------------------------------------------------
* 1400 cells of 5 x 2 um, 95 pF at ss, -40 C. The MIM array is 22% high at
* the ss corners, so a full-scale step moves 3.0 pC onto this net. Short
* channels keep the series resistance of each cell near 1 kohm.
xcell vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=1400
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Wire load estimate
* ----------------------------------------------------------------------------
cwire_vcm vcm vss 40f

.ends vcm_decap
