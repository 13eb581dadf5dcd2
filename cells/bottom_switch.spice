* ============================================================================
* bottom_switch.spice    bottom-plate input, reference and ground switches
* ============================================================================
* Every switch and final driver is a unit device repeated weight times (m on
* kit devices, where mismatch does not matter), so each bit sees the same R C.
* The first driver stages are tapered from weight/16 to weight/2.

.subckt bottom_switch vin vref bot s_bot s_conv d vdd vss weight=1
.param small  = {max(1, weight/16)}
.param medium = {max(1, weight/4)}
.param eighth = {max(1, weight/8)}
.param half   = {max(1, weight/2)}

* ----------------------------------------------------------------------------
* Input transmission gate
* ----------------------------------------------------------------------------
* Low-Vt devices on both sides: with standard ones, at ss, 1.62 V, -40 C neither
* conducts near vin = 0.85 V. The PMOS well sits on vref, not vdd, to cut its
* body effect in that gap. The width ratio was swept for the flattest network;
* both are 10% wider than that sweep's 0.5 / 2.2 um, which left a span of
* 51.9 ohm at ss, 1.62 V, -40 C.
xtgn vin tg_n bot vss  sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 m={weight}
+ ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xtgp vin tg_p bot vref sky130_fd_pr__pfet_01v8_lvt w=2.42 l=0.35 m={weight}
+ ad=0.7018 as=0.7018 pd=5.42 ps=5.42

* Charge dummy: a copy of xtgp with source and drain on the plate. At a high
* input the channel of xtgp leaves as tg_p rises, kicks vin up through the
* 50 ohm source, and the floating plates followed it 0.4 to 0.6 V above the
* vref wells. tg_d falls with tg_n, so the dummy takes up that charge while
* xtgp lets it go. It rises only after tg_p has fallen, so the dummy's own
* charge goes back to vin and not onto a floating plate.
xtgd bot tg_d bot vref sky130_fd_pr__pfet_01v8_lvt w=2.42 l=0.35 m={weight}
+ ad=0.7018 as=0.7018 pd=5.42 ps=5.42

* ----------------------------------------------------------------------------
* Reference and ground switches
* ----------------------------------------------------------------------------
* about 11 kohm and 8 kohm a unit at ss, 1.62 V, -40 C, 0.13 ns on 12 fF
xdown bot gate_n vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={weight}
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xup   bot gate_p vref vref sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m={weight}
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* ----------------------------------------------------------------------------
* Input gate drivers
* ----------------------------------------------------------------------------
* s_bot_b also drives the dummy gate driver, so this stage is weight/8
xsb1n s_bot_b s_bot vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={eighth}
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xsb1p s_bot_b s_bot vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m={eighth}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2n tg_n s_bot_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={medium}
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xsb2p tg_n s_bot_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m={medium}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb3n tg_p tg_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={weight}
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xsb3p tg_p tg_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m={weight}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Dummy gate driver: tg_d = not (s_bot_b or tg_p)
* ----------------------------------------------------------------------------
* The fall on s_bot_b is the timed edge. The rise through the stack is slow,
* which is harmless at the start of the 20 ns window.
xdg1n tg_d   s_bot_b vss    vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={half}
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xdg2n tg_d   tg_p    vss    vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={small}
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xdg1p tg_d   tg_p    dg_mid vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m={medium}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xdg2p dg_mid s_bot_b vdd    vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m={medium}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Reference switch drivers: gate_p = not (s_conv and d)
* ----------------------------------------------------------------------------
xpu1n up_b  s_conv up_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={small}
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xpu2n up_mid d      vss    vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={small}
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xpu1p up_b  s_conv vdd    vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m={small}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu2p up_b  d      vdd    vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m={small}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu3n up    up_b   vss    vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={medium}
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xpu3p up    up_b   vdd    vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m={medium}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4n gate_p up    vss    vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={weight}
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xpu4p gate_p up    vdd    vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m={weight}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Ground switch drivers: gate_n = s_conv and not d
* ----------------------------------------------------------------------------
xd1n  d_b    d      vss     vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={small}
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xd1p  d_b    d      vdd     vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m={small}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1n down_b s_conv down_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={medium}
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xpd2n down_mid d_b  vss     vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={medium}
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xpd1p down_b s_conv vdd     vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m={medium}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2p down_b d_b    vdd     vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m={medium}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd3n gate_n down_b vss     vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={weight}
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
xpd3p gate_n down_b vdd     vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m={weight}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Wire load estimate
* ----------------------------------------------------------------------------
cwire_tg_n   tg_n   vss {(0.5 + 0.2*weight)*1e-15}
cwire_tg_p   tg_p   vss {(0.5 + 0.4*weight)*1e-15}
cwire_tg_d   tg_d   vss {(0.5 + 0.4*weight)*1e-15}
cwire_gate_n gate_n vss {(0.5 + 0.2*weight)*1e-15}
cwire_gate_p gate_p vss {(0.5 + 0.2*weight)*1e-15}
cwire_bot    bot    vss {(1.0 + 0.3*weight)*1e-15}

.ends bottom_switch
