noise: input-referred comparator noise, an estimate from .noise
* ============================================================================
* noise.sp    input-referred comparator noise, estimated with .noise
* ============================================================================
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this figure is an estimate from .noise at a DC operating point
* and is labelled as such.

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}

vcm_source vcm_source 0 {vcm}

* The transient uses the pulse, the operating point the dc value.
vclk clk_source 0 dc 0 pulse(0 {vdd} 1n 100p 100p 10n 20n)
rclk clk_source clk_cmp 50
cclk_cmp clk_cmp 0 10f

* ----------------------------------------------------------------------------
* Plates
* ----------------------------------------------------------------------------

* The plates float in the converter. Here they are driven through 50 ohm so
* that .noise has a path from the input, and the 2 x 50 ohm add about
* 1.3 nV/rtHz, small against the comparator.
vinput vcm_source inp_source dc 0 ac 1
rinp   inp_source inp 50
rinn   vcm_source inn 50
cinp   inp 0 2.05p
cinn   inn 0 0.51p

* ----------------------------------------------------------------------------
* Comparator and loads
* ----------------------------------------------------------------------------

* trim code 16
vtrim_high trim_high 0 {vdd}
xdut inp inn clk_cmp trim_high 0 0 0 0 0 dec dec_b vdd 0 comparator

xb1 dec   0 0 vdd vdd dec_logic   sky130_fd_sc_hd__buf_2
xb2 dec_b 0 0 vdd vdd dec_b_logic sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.csparam supply = {vdd}

.control
set num_threads=1
option sparse
option reltol=1e-5 abstol=1e-15 vntol=1e-8

* Integration time
* Balanced input, from the clk_cmp edge until the outp and outn common mode
* has fallen by a tenth of the supply, which is where the latch NMOS have
* taken over from the input pair. P is read halfway through, as the drain
* voltage that the pair sees in the middle of integration.
tran 5p 3n 0 5p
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
* At DC with clk_cmp at the supply the stack current collapses P to tens of
* millivolts and puts the pair in triode, which is far from integration. The
* clk_cmp level is bisected instead until the balanced P sits at the
* mid-integration voltage, so the pair is saturated as in integration. Its
* current is then limited by the latch loads and is lower than in
* integration, so the estimate errs high.
let low = 0
let high = supply
let step = 0
while step < 20
  let gate = (low + high) / 2
  alter vclk dc = $&gate
  op
  let p_now = v(xdut.p)
  set p_read = "$&p_now"
  set run = $curplot
  setplot const
  destroy $run
  if $p_read > middle
    let low = gate
  else
    let high = gate
  end
  let step = step + 1
end
let gate = (low + high) / 2
alter vclk dc = $&gate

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
let gate_v = gate

* Figures
echo "input_uv = $&input_uv"
echo "integration_ps = $&integration_ps"
echo "bandwidth_ghz = $&bandwidth_ghz"
echo "middle_v = $&middle_v"
echo "clk_cmp_v = $&gate_v"
.endc
.end
