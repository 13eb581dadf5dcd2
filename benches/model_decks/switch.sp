model switch: input network resistance against vin, DC sweep
* ============================================================================
* switch.sp    input network resistance over the input range
* ============================================================================
* The plates are held 1 mV from vin by vprobe, which is the only path from
* the plates, so its current is the current of the nine gates.

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0
vrefsrc vref_src 0 {vref}
rref    vref_src vref 10
cref    vref 0 100n
vsbot   s_bot  0 {vdd}
vsconv  s_conv 0 0
vmsb    d_msb  0 {vdd}

* ----------------------------------------------------------------------------
* Network under test
* ----------------------------------------------------------------------------
vin    vin 0 0.6
vprobe plates vin 1m

xbot7 vin vref plates s_bot s_conv d_msb vdd vss bottom_switch weight=128
xbot6 vin vref plates s_bot s_conv vss   vdd vss bottom_switch weight=64
xbot5 vin vref plates s_bot s_conv vss   vdd vss bottom_switch weight=32
xbot4 vin vref plates s_bot s_conv vss   vdd vss bottom_switch weight=16
xbot3 vin vref plates s_bot s_conv vss   vdd vss bottom_switch weight=8
xbot2 vin vref plates s_bot s_conv vss   vdd vss bottom_switch weight=4
xbot1 vin vref plates s_bot s_conv vss   vdd vss bottom_switch weight=2
xbot0 vin vref plates s_bot s_conv vss   vdd vss bottom_switch weight=1
xbott vin vref plates s_bot s_conv vss   vdd vss bottom_switch weight=1

.control
set num_threads=1
save vprobe#branch
dc vin 0 1.2 0.01
let ron = 1m / abs(vprobe#branch)
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let ron_span = ron_max - ron_min
set wr_vecnames
set wr_singlescale
wrdata switch.txt ron
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "ron_span_ohm = $&ron_span"
.endc
.end
