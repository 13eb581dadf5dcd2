noise: input-referred comparator noise, an estimate from .noise
* ============================================================================
* noise.sp    input-referred comparator noise, estimated with .noise
* ============================================================================
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this figure is an estimate from .noise at a DC operating point
* and is labelled as such.

* ----------------------------------------------------------------------------
* Comparator, array and top switch
* ----------------------------------------------------------------------------
* These three come first and in this order, so that a seed draws the same
* part here as in the converter. Trim code 16.
xdut inp inn clk_cmp trim_high 0 0 0 0 0 dec dec_b vdd 0 comparator
xarray inp inn b7 b6 b5 b4 b3 b2 b1 b0 bt 0 cap_array
xtop inp inn vcm_switch s_top vdd 0 top_switch

xb1 dec   0 0 vdd vdd dec_logic   sky130_fd_sc_hd__buf_2
xb2 dec_b 0 0 vdd vdd dec_b_logic sky130_fd_sc_hd__buf_2

vtrim_high trim_high 0 {vdd}

* ----------------------------------------------------------------------------
* Supplies, clock and plates
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}

vs_top  s_top 0 0
vcm_pin vcm_source 0 {vcm}
rcm_pin vcm_source vcm_switch 1k

* The transient uses the pulse, the operating point the dc value.
vclk clk_source 0 dc 0 pulse(0 {vdd} 1n 100p 100p 10n 20n)
rclk clk_source clk_cmp 50
cclk_cmp clk_cmp 0 10f

* The plates float in the converter. Here they are driven through 50 ohm so
* that .noise has a path from the input, and the 2 x 50 ohm add about
* 1.3 nV/rtHz, small against the comparator.
vinput vcm_source inp_source dc 0 ac 1
rinp   inp_source inp 50
rinn   vcm_source inn 50

* bottom plates as in calibration
vref_pin vref 0 {vref}
rb7 vref b7 96
rb6 b6 0 125
rb5 b5 0 250
rb4 b4 0 500
rb3 b3 0 1k
rb2 b2 0 2k
rb1 b1 0 4k
rb0 b0 0 8k
rbt bt 0 8k

* Integration current
* In DC with clk_cmp high nothing holds P and Q up, so they collapse and the
* pair leaves saturation. These noiseless sources feed P and Q instead, and
* are set so that P sits at its mid-integration voltage. With its gates at
* vcm, its drains at that voltage and the tail fully on, the pair then carries
* the integration's current.
ihold_p vdd xdut.p dc 0
ihold_q vdd xdut.q dc 0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.csparam supply = {vdd}

.control
set num_threads=1
option reltol=1e-5 abstol=1e-15 vntol=1e-8

* Integration time
* Balanced input, from the clk_cmp edge until the outp and outn common mode
* has fallen by a tenth of the supply, which is where the latch NMOS have
* taken over from the input pair. P is read halfway through.
tran 5p 4n 0 5p
let half = supply / 2
let index = vector(length(time))
let i = vecmin(index + 1e9 * (1 - (v(clk_cmp) gt half)))
let w = (half - v(clk_cmp)[i - 1]) / (v(clk_cmp)[i] - v(clk_cmp)[i - 1])
let edge = time[i - 1] + w * (time[i] - time[i - 1])
let common = (v(xdut.outp) + v(xdut.outn)) / 2
let level = 0.9 * supply
let i = vecmin(index + 1e9 * (1 - (time gt edge) * (common lt level)))
let w = (level - common[i - 1]) / (common[i] - common[i - 1])
let finish = time[i - 1] + w * (time[i] - time[i - 1])
let integration = finish - edge
let i = vecmin(index + 1e9 * (1 - (time gt (edge + integration / 2))))
let middle = (v(xdut.p)[i] + v(xdut.q)[i]) / 2
let bandwidth = 1 / (2 * integration)
set integration_now = "$&integration"
set middle_now = "$&middle"
set bandwidth_now = "$&bandwidth"
set run = $curplot
setplot const
destroy $run
let integration = $integration_now
let middle = $middle_now
let bandwidth = $bandwidth_now

* Bias
* clk_cmp high as in integration, and the feed current bisected on a
* logarithmic scale until the balanced P sits at the mid-integration voltage.
alter vclk dc = $&supply
let low = -8
let high = -2
let step = 0
let current = 0
while step < 24
  let exponent = (low + high) / 2
  let current = 10 ^ exponent
  alter ihold_p dc = $&current
  alter ihold_q dc = $&current
  op
  let p_now = v(xdut.p)
  set p_read = "$&p_now"
  set run = $curplot
  setplot const
  destroy $run
  if $p_read > middle
    let high = exponent
  else
    let low = exponent
  end
  let step = step + 1
end
let current = 10 ^ ((low + high) / 2)
alter ihold_p dc = $&current
alter ihold_q dc = $&current
op
let p_now = v(xdut.p)
set p_read = "$&p_now"
set run = $curplot
setplot const
destroy $run
let p_bias = $p_read
if abs(p_bias - middle) > 0.01
  echo "P settled at $&p_bias V against $&middle V"
  echo "input_uv = failed"
  quit 1
end

* Input-referred noise
* Differential P - Q against the input, integrated from 1 kHz to 1/(2 t_int),
* the noise bandwidth of an integrator open for t_int.
noise v(xdut.p, xdut.q) vinput dec 20 1k $&bandwidth
setplot noise2
let total = 1e6 * inoise_total
set total_now = "$&total"
setplot const
let input_uv = $total_now
let integration_ps = 1e12 * integration
let bandwidth_ghz = 1e-9 * bandwidth
let middle_v = middle
let feed_ua = 1e6 * current

* Figures
echo "input_uv = $&input_uv"
echo "integration_ps = $&integration_ps"
echo "bandwidth_ghz = $&bandwidth_ghz"
echo "middle_v = $&middle_v"
echo "feed_ua = $&feed_ua"
.endc
.end
