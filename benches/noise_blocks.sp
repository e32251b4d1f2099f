* mitwell noise by block
.include spice/mitwell.spice
.include benches/leaves.inc
.include benches/fixture.inc
.include benches/shaper.inc
vsupply vsupply 0 {vdd}
xdut vdd vddd 0 in vref_pin vret out pd rst tau0 tau1 tau2 tau3 tau4 mitwell
.param cdet=5p charge=0.1p fstop=100meg shaper_decay=5u vref_noise=0 tau_code=10 calibrate=1

* Hand the sweep end and the calibration to the control section
* With calibrate at 0 the bench runs at tau_code as given.
.csparam fstop={fstop}
.csparam calibrate={calibrate}
.csparam code_given={tau_code}

* Detector current, ac 1 for the transfer and a charge pulse for the peak
idet 0 in dc 0 ac 1 pwl(0 0 2u 0 2.01u {charge/30n} 2.03u {charge/30n} 2.04u 0)

* Shape the output
xshaper out shaped shaper decay={shaper_decay}

* Add noise of vref_noise V/rtHz in series with the vref pin
* The 1 kohm resistor is held at 27 C and scaled by the controlled source,
* so the density does not follow the corner's temperature and the pin sees
* no added impedance. The default of 0 adds nothing.
rref_noise vref_noise_source 0 1k temp=27
eref_noise vref_pin vref vref_noise_source 0 {vref_noise / sqrt(4 * 1.380649e-23 * 300.15 * 1k)}

* Logic held active through its drivers
vpd pd_source 0 0
rpd pd_source pd 1k
vrst rst_source 0 0
rrst rst_source rst 1k

* Start the loop at its rest levels
.nodeset v(in)=1.8 v(xdut.vo)=1.8

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Calibrate the time constant
* Each trial takes the decay from |H| at 10 Hz and 31.83 kHz, where a single
* pole a gives |H(10 Hz)/H(f)|^2 = 1 + (2 pi f / a)^2. The bits are tried
* from the top, each kept while the decay stays at or under 5 us, and the
* next code up replaces the result where its decay lies nearer 5 us. A
* transfer that gives no decay in 0.1 to 100 us (an operating point on the
* wrong branch, or a dead transfer) ends the run with an error.
set code = "$&code_given"
set below = 0
set above = 0
if calibrate > 0
  set code = 0
  foreach bit 16 8 4 2 1
    let trial = $code + $bit
    alterparam tau_code = $&trial
    reset
    ac lin 3 10 63.65k
    let decay = sqrt((abs(v(out)[0]) / abs(v(out)[1]))^2 - 1) / (2 * pi * real(frequency[1]))
    echo "trial code $&trial, decay $&decay"
    let valid = (decay gt 0.1u) and (decay lt 100u)
    if valid = 0
      echo "Error: the transfer at code $&trial gives no decay between 0.1 and 100 us"
      quit 1
    end
    if decay <= 5u
      set code = "$&trial"
      set below = "$&decay"
    else
      set above = "$&decay"
    end
  end
  if $below = 0
    alterparam tau_code = 0
    reset
    ac lin 3 10 63.65k
    let decay = sqrt((abs(v(out)[0]) / abs(v(out)[1]))^2 - 1) / (2 * pi * real(frequency[1]))
    let valid = (decay gt 0.1u) and (decay lt 100u)
    if valid = 0
      echo "Error: the transfer at code 0 gives no decay between 0.1 and 100 us"
      quit 1
    end
    set below = "$&decay"
  end
  if $above > 0
    if $above - 5u < 5u - $below
      let trial = $code + 1
      set code = "$&trial"
    end
  end
end

* Measure the decay at the code used
alterparam tau_code = $code
reset
ac lin 3 10 63.65k
let decay = sqrt((abs(v(out)[0]) / abs(v(out)[1]))^2 - 1) / (2 * pi * real(frequency[1]))
let valid = (decay gt 0.1u) and (decay lt 100u)
if valid = 0
  echo "Error: the transfer at code $code gives no decay between 0.1 and 100 us"
  quit 1
end
let decay_us = 1e6 * decay
echo "tau_code = $code"
echo "decay_us = $&decay_us"


* Cancel that decay in the shaper
alterparam shaper_decay = $&decay
reset

* Take the shaped output noise
noise v(shaped) idet dec 20 1 $&fstop 1
setplot previous
let onoise_total = onoise_spectrum
let inoise_total = inoise_spectrum

* Group the shaped noise by block
* The deck names the devices of the schematic, so it runs with --schematic.
* The feedback network's share is what the named groups leave over.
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
foreach device xmp3.nsg13_hv_pmos xmn3.nsg13_hv_nmos xmc4.nsg13_hv_nmos xr5.nr1 xms16.nsg13_hv_nmos
  let bias_vbn = bias_vbn + onoise_n.xdut.xsplit.xbias.{$device}^2
end
let bias_vcn = onoise_r.xdut.xsplit.xbias.xc3.r1^2
foreach device xmp4.nsg13_hv_pmos xmn4.nsg13_hv_nmos xmn5.nsg13_hv_nmos xmn6.nsg13_hv_nmos xr4.nr1 xmc5.nsg13_hv_nmos xms17.nsg13_hv_nmos
  let bias_vcn = bias_vcn + onoise_n.xdut.xsplit.xbias.{$device}^2
end
let bias_vcp = 0 * onoise_total
foreach device xmp5.nsg13_hv_pmos xmp6.nsg13_hv_pmos xmn7.nsg13_hv_nmos xmc2.nsg13_hv_pmos
  let bias_vcp = bias_vcp + onoise_n.xdut.xsplit.xbias.{$device}^2
end

* Reset switch and level shifters
let switches = 0 * onoise_total
foreach device xm1.nsg13_hv_pmos xm2.nsg13_hv_nmos xm3.nsg13_hv_pmos xm4.nsg13_hv_nmos xm5.nsg13_hv_pmos xm6.nsg13_hv_nmos xm7.nsg13_hv_pmos
  let switches = switches + onoise_n.xdut.xsplit.xrstsw.{$device}^2
end

* Quiet rail of the reset gate, its filter and bypass delay
foreach device xr1 xr2 xr3 xr4 xr5 xr6 xr7 xr8 xr9 xr10 xr11 xr12 xr13 xr14 xr15 xr16 xr17 xr18 xr19 xr20 xr21 xr22 xr23 xr24
  let switches = switches + onoise_n.xdut.xsplit.xrstsw.{$device}.nr1^2
end
foreach shifter xpdshift xrstshift
  foreach device xm1.nsg13_hv_pmos xm2.nsg13_hv_nmos xm3.nsg13_hv_pmos xm4.nsg13_hv_nmos xm5.nsg13_hv_pmos xm6.nsg13_hv_nmos xm7.nsg13_hv_pmos xm8.nsg13_hv_nmos
    let switches = switches + onoise_n.xdut.xsplit.{$shifter}.{$device}^2
  end
  foreach device x1.xn0.nsg13_lv_nmos x1.xp0.nsg13_lv_pmos x2.xn0.nsg13_lv_nmos x2.xp0.nsg13_lv_pmos
    let switches = switches + onoise_n.xdut.xsplit.{$shifter}.{$device}^2
  end
end

* Fixture sources, the added vref noise among them
let reference_sources = onoise_rref^2 + onoise_rret^2 + onoise_rref_noise^2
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

* Pass the charge through the same chain
save v(shaped)
tran 2n 6u 0 5n
let shaped = v(shaped)
wrdata shaped.dat shaped
.endc
.end
