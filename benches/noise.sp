* mitwell noise
.include spice/mitwell.spice
.include benches/leaves.inc
.include benches/fixture.inc
vsupply vsupply 0 {vdd}
xdut vdd vddd 0 in vref vret out pd rst mitwell
.param cdet=5p

* Detector current as the noise input
idet 0 in dc 0 ac 1

* Logic held active
vpd pd 0 0
vrst rst 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(out) idet dec 20 1 100meg 1
setplot noise1
let gain = onoise_spectrum / inoise_spectrum

* Group the output noise by source
let rf = 0 * gain
let index = 1
while index <= 32
  let rf = rf + onoise_n.xdut.xsplit.xfbnet.xr{$&index}.nr1^2
  let index = index + 1
end
let divider = 0 * gain
while index <= 48
  let divider = divider + onoise_n.xdut.xsplit.xfbnet.xr{$&index}.nr1^2
  let index = index + 1
end
let pair = onoise_n.xdut.xsplit.xcore.xm2.nsg13_hv_pmos^2 + onoise_n.xdut.xsplit.xcore.xm3.nsg13_hv_pmos^2
let sinks = onoise_n.xdut.xsplit.xcore.xm4.nsg13_hv_nmos^2 + onoise_n.xdut.xsplit.xcore.xm5.nsg13_hv_nmos^2
let tail = onoise_n.xdut.xsplit.xcore.xm1.nsg13_hv_pmos^2
let cascodes = onoise_n.xdut.xsplit.xcore.xm6.nsg13_hv_nmos^2 + onoise_n.xdut.xsplit.xcore.xm7.nsg13_hv_nmos^2
let mirror = onoise_n.xdut.xsplit.xcore.xm8.nsg13_hv_pmos^2 + onoise_n.xdut.xsplit.xcore.xm9.nsg13_hv_pmos^2 + onoise_n.xdut.xsplit.xcore.xm10.nsg13_hv_pmos^2 + onoise_n.xdut.xsplit.xcore.xm11.nsg13_hv_pmos^2
let buffer = onoise_n.xdut.xsplit.xbuffer.xm1.nsg13_hv_pmos^2 + onoise_n.xdut.xsplit.xbuffer.xm2.nsg13_hv_pmos^2
let references = onoise_rref^2 + onoise_rret^2
let rest = onoise_spectrum^2 - rf - divider - pair - sinks - tail - cascodes - mirror - buffer - references

* Refer each group to the input
let inoise_total = inoise_spectrum
let feedback_resistor = sqrt(rf) / gain
let well_divider = sqrt(divider) / gain
let input_pair = sqrt(pair) / gain
let current_sinks = sqrt(sinks) / gain
let tail_source = sqrt(tail) / gain
let folded_cascodes = sqrt(cascodes) / gain
let cascode_mirror = sqrt(mirror) / gain
let follower = sqrt(buffer) / gain
let reference_sources = sqrt(references) / gain
let bias_and_switches = sqrt(abs(rest)) / gain
wrdata noise.dat inoise_total feedback_resistor well_divider input_pair current_sinks tail_source folded_cascodes cascode_mirror follower reference_sources bias_and_switches
.endc
.end
