model tracking: delay of the sampled input behind vin, over the input range
* ============================================================================
* tracking.sp    small-signal tracking delay of the sampling network
* ============================================================================
* The network is held in tracking, with the top switch and the transmission
* gates closed, and an AC source at fin rides on each DC input. The array
* samples its bottom plates less its top plate, against the reference plate,
* so the delay of that difference behind the source is the time constant that
* the converter samples with. It holds the gates' resistance, the 50 ohm
* source, the top switch and every capacitance that moves with vin.

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0

vref_source vref_source 0 {vref}
rref        vref_source vref 10
cref        vref 0 100n

vcm_source vcm_source 0 {vcm}
rcm        vcm_source vcm 1k

* tracking with d at 1000_0000
vs_top  s_top  0 {vdd}
vs_bot  s_bot  0 {vdd}
vs_conv s_conv 0 0
vd7     d7     0 {vdd}

* ----------------------------------------------------------------------------
* Sampling network
* ----------------------------------------------------------------------------
vin_source vin_source 0 dc 0 ac 1
rin        vin_source vin 50

xbot7 vin vref b7 s_bot s_conv d7  vdd vss bottom_switch weight=128
xbot6 vin vref b6 s_bot s_conv vss vdd vss bottom_switch weight=64
xbot5 vin vref b5 s_bot s_conv vss vdd vss bottom_switch weight=32
xbot4 vin vref b4 s_bot s_conv vss vdd vss bottom_switch weight=16
xbot3 vin vref b3 s_bot s_conv vss vdd vss bottom_switch weight=8
xbot2 vin vref b2 s_bot s_conv vss vdd vss bottom_switch weight=4
xbot1 vin vref b1 s_bot s_conv vss vdd vss bottom_switch weight=2
xbot0 vin vref b0 s_bot s_conv vss vdd vss bottom_switch weight=1
xbott vin vref bt s_bot s_conv vss vdd vss bottom_switch weight=1

xarray top ref b7 b6 b5 b4 b3 b2 b1 b0 bt vss cap_array
xtop   top ref vcm s_top vdd vss top_switch
xdecap vcm vdd vss vcm_decap

* comparator input gates, estimates as in the settling bench
ctop_in top vss 15f
cref_in ref vss 15f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set num_threads=1

* fin = 4095/8192 of 10 MS/s; 25 mV steps resolve the knee where the
* PMOS gate's channel forms
let frequency = 5e6
let step = 0
while step < 49
  let level = 0.025 * step
  alter vin_source dc = $&level
  ac lin 1 5meg 5meg
  let bottom = (128 * v(b7) + 64 * v(b6) + 32 * v(b5) + 16 * v(b4) + 8 * v(b3) + 4 * v(b2) + 2 * v(b1) + v(b0) + v(bt)) / 256
  let sampled = bottom - v(top) + v(ref)
  let delay = -1e12 * ph(sampled) / (2 * pi * frequency)
  let delay_now = real(delay)
  set delay_read = "$&delay_now"
  set run = $curplot
  setplot const
  destroy $run
  echo "track $&level $delay_read"
  let step = step + 1
end
.endc
.end
