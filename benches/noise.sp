* mitwell noise
.include spice/mitwell.spice
.include benches/leaves.inc
.include benches/fixture.inc
vsupply vsupply 0 {vdd}
xdut vdd vddd 0 in vref vret out pd rst mitwell
.param cdet=5p fstop=100meg

* Hand the sweep end to the control section
.csparam fstop={fstop}

* Detector current as the noise input
idet 0 in dc 0 ac 1

* Logic held active through its drivers
vpd pd_source 0 0
rpd pd_source pd 1k
vrst rst_source 0 0
rrst rst_source rst 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Write the transfer from the detector current to the output
ac dec 20 1 $&fstop
let transfer_re = real(v(out))
let transfer_im = imag(v(out))
wrdata transfer.dat transfer_re transfer_im

noise v(out) idet dec 20 1 $&fstop 1
setplot noise1
let onoise_total = onoise_spectrum
let inoise_total = inoise_spectrum

* Group the output noise by block
* Only blocks that stay schematics are named. The feedback network is
* extracted flat with renumbered devices, so its share is what the total
* leaves over.
let input_pair = 0 * onoise_total
foreach device xm2.nsg13_hv_pmos xm3.nsg13_hv_pmos
  let input_pair = input_pair + onoise_n.xdut.xsplit.xcore.{$device}^2
end
let current_sinks = 0 * onoise_total
foreach device xm4.nsg13_hv_nmos xm5.nsg13_hv_nmos
  let current_sinks = current_sinks + onoise_n.xdut.xsplit.xcore.{$device}^2
end
let tail_source = onoise_n.xdut.xsplit.xcore.xm1.nsg13_hv_pmos^2
let folded_cascodes = 0 * onoise_total
foreach device xm6.nsg13_hv_nmos xm7.nsg13_hv_nmos
  let folded_cascodes = folded_cascodes + onoise_n.xdut.xsplit.xcore.{$device}^2
end
let cascode_mirror = 0 * onoise_total
foreach device xm8.nsg13_hv_pmos xm9.nsg13_hv_pmos xm10.nsg13_hv_pmos xm11.nsg13_hv_pmos
  let cascode_mirror = cascode_mirror + onoise_n.xdut.xsplit.xcore.{$device}^2
end
let core_capacitors = 0 * onoise_total
foreach device xc1 xc2 xc3
  let core_capacitors = core_capacitors + onoise_r.xdut.xsplit.xcore.{$device}.r1^2
end
let follower = 0 * onoise_total
foreach device xm1.nsg13_hv_pmos xm2.nsg13_hv_pmos
  let follower = follower + onoise_n.xdut.xsplit.xbuffer.{$device}^2
end

* Bias devices by the node that they set
let bias_vbp = onoise_r.xdut.xsplit.xbias.xc1.r1^2 + onoise_r.xdut.xsplit.xbias.xc2.r1^2
foreach device xmp1.nsg13_hv_pmos xmp2.nsg13_hv_pmos xmn1.nsg13_hv_nmos xmn2.nsg13_hv_nmos xr1.nr1 xr2.nr1 xmc1.nsg13_hv_pmos xmc3.nsg13_hv_nmos
  let bias_vbp = bias_vbp + onoise_n.xdut.xsplit.xbias.{$device}^2
end
foreach device xms1.nsg13_hv_nmos xms2.nsg13_hv_pmos xms3.nsg13_hv_nmos xms4.nsg13_hv_pmos xms5.nsg13_hv_pmos xms6.nsg13_hv_nmos xms7.nsg13_hv_nmos xms8.nsg13_hv_pmos
  let bias_vbp = bias_vbp + onoise_n.xdut.xsplit.xbias.{$device}^2
end
let bias_vbn = 0 * onoise_total
foreach device xmp3.nsg13_hv_pmos xmn3.nsg13_hv_nmos xmc4.nsg13_hv_nmos
  let bias_vbn = bias_vbn + onoise_n.xdut.xsplit.xbias.{$device}^2
end
let bias_vcn = onoise_r.xdut.xsplit.xbias.xc3.r1^2
foreach device xmp4.nsg13_hv_pmos xmn4.nsg13_hv_nmos xmn5.nsg13_hv_nmos xmn6.nsg13_hv_nmos xr4.nr1 xmc5.nsg13_hv_nmos
  let bias_vcn = bias_vcn + onoise_n.xdut.xsplit.xbias.{$device}^2
end
let bias_vcp = 0 * onoise_total
foreach device xmp5.nsg13_hv_pmos xmp6.nsg13_hv_pmos xmn7.nsg13_hv_nmos xmc2.nsg13_hv_pmos
  let bias_vcp = bias_vcp + onoise_n.xdut.xsplit.xbias.{$device}^2
end

* Reset switch and level shifters
let switches = 0 * onoise_total
foreach device xm1.nsg13_hv_pmos xm2.nsg13_hv_nmos xm3.nsg13_hv_pmos xm4.nsg13_hv_nmos
  let switches = switches + onoise_n.xdut.xsplit.xrstsw.{$device}^2
end
foreach shifter xpdshift xrstshift
  foreach device xm1.nsg13_hv_pmos xm2.nsg13_hv_nmos xm3.nsg13_hv_pmos xm4.nsg13_hv_nmos xm5.nsg13_hv_pmos xm6.nsg13_hv_nmos xm7.nsg13_hv_pmos xm8.nsg13_hv_nmos
    let switches = switches + onoise_n.xdut.xsplit.{$shifter}.{$device}^2
  end
  foreach device x1.xn0.nsg13_lv_nmos x1.xp0.nsg13_lv_pmos x2.xn0.nsg13_lv_nmos x2.xp0.nsg13_lv_pmos
    let switches = switches + onoise_n.xdut.xsplit.{$shifter}.{$device}^2
  end
end

* Fixture sources
let reference_sources = onoise_rref^2 + onoise_rret^2
let supply = onoise_rsupply^2

* Write densities, the feedback network left out
let input_pair = sqrt(input_pair)
let current_sinks = sqrt(current_sinks)
let tail_source = sqrt(tail_source)
let folded_cascodes = sqrt(folded_cascodes)
let cascode_mirror = sqrt(cascode_mirror)
let core_capacitors = sqrt(core_capacitors)
let follower = sqrt(follower)
let bias_vbp = sqrt(bias_vbp)
let bias_vbn = sqrt(bias_vbn)
let bias_vcn = sqrt(bias_vcn)
let bias_vcp = sqrt(bias_vcp)
let switches = sqrt(switches)
let reference_sources = sqrt(reference_sources)
let supply = sqrt(supply)
wrdata noise.dat onoise_total inoise_total input_pair current_sinks tail_source folded_cascodes cascode_mirror core_capacitors follower bias_vbp bias_vbn bias_vcn bias_vcp switches reference_sources supply
.endc
.end
