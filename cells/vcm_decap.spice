* ============================================================================
* vcm_decap.spice    MOS and stacked MIM decoupling of the mid-scale bias net
* ============================================================================
* Low-Vt NMOS with the gate on vcm and channel and body on vss. At 0.6 V it
* is inverted at every corner, 6.8 to 7.0 fF/um2 from ss, -40 C to ff, 85 C.
* A standard-Vt PMOS to vdd would lose half its capacitance at ss, -40 C, and
* the plate on vss keeps supply noise off vcm.

.subckt vcm_decap vcm vdd vss

* ----------------------------------------------------------------------------
* Decoupling array
* ----------------------------------------------------------------------------
* 2800 cells of 5 x 2 um, 191 pF at ss, -40 C. The MIM array is 22% high at
* the ss corners, so a full-scale step moves 3.0 pC onto this net. With the
* MIM stack above, the 2800 cells hold that step to 8.2 mV at ss, -40 C and
* 6.0 mV at ff, -40 C, against 29.9 and 19.5 mV with 1400 cells alone. The
* residual bound shifts vcm by the wander row's limit, which fewer cells
* would leave too wide. Short channels keep the series resistance of each
* cell near 1 kohm.
*
* A cell is about 2.3 um along the channel (the 2 um gate and a shared
* 0.29 um source-drain strip with its contacts) by 5.8 um across it (5 um of
* diffusion, the gate contact 0.44 um beyond it, the poly end and the poly
* space), 13.3 um2, and about 14 um2 with the substrate taps and the array's
* edge. The 2800 cells take about 39,200 um2, 185 um by 212 um.
xcell vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=2800
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Stacked MIM
* ----------------------------------------------------------------------------
* Both MIM layers lie over the MOS array and cost no area. Metal4 carries
* vcm, as the contact of the lower MIM's capm plate and the bottom plate of
* the upper one, and metal3 and metal5 carry vss, so both sit between vcm and
* vss. The kit names the MIM on metal4 cap_mim_m3_2. A MIM may be drawn at
* most 30 um a side, so each layer is six by seven plates of 30 um at the
* 0.84 um capm spacing, 185 um by 216 um over the cells. At 2.0 fF/um2
* typical, 2.23 at cap high and 1.78 at cap low, the two layers give 153 pF
* typical, 171 pF at ss and 135 pF at ff.
xmim_m3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=42
xmim_m4 vss vcm sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=42

* ----------------------------------------------------------------------------
* Wire load estimate
* ----------------------------------------------------------------------------
cwire_vcm vcm vss 40f

.ends vcm_decap
