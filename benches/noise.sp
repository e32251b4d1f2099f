* mitwell noise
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

* Write the total densities
* The drawn blocks are extracted flat with renumbered devices, so this deck
* names no device. make noise-blocks gives the breakdown on the schematic.
wrdata noise.dat onoise_total inoise_total

* Pass the charge through the same chain
save v(shaped)
tran 2n 6u 0 5n
let shaped = v(shaped)
wrdata shaped.dat shaped
.endc
.end
