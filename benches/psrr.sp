* mitwell supply rejection
.include spice/mitwell.spice
.include benches/leaves.inc
.include benches/fixture.inc
.include benches/shaper.inc

* Solve with KLU
* The extracted network's 1800 coupling capacitors made Sparse's
* factorization take most of each step, ten times the whole run with KLU.
* The noise testbench keeps Sparse, because KLU breaks .noise.
.options klu

* Shunt every node with 1 Tohm
* Without it KLU met a singular matrix in gmin stepping at ff with bcs
* passives below 30 C, and the transient operating point that followed gave
* a transfer with no decay (doc/notes/calibration-op.md). The shunts leak
* about 2 pA a node, which raises vo at rest by 2 to 4 mV.
.options rshunt=1e12

.param cdet=5p charge=0.1p supply_step=50m shaper_decay=5u tau_code=10 calibrate=1

* Hand the charge, the step and the calibration to the control section
* With calibrate at 0 the bench runs at tau_code as given.
.csparam charge={charge}
.csparam supply_step={supply_step}
.csparam calibrate={calibrate}
.csparam code_given={tau_code}

* Step the supply by 50 mV at 40 us
vsupply vsupply 0 dc {vdd} ac 0 pwl(0 {vdd} 40u {vdd} 40.01u {vdd + supply_step})
xdut vdd vddd 0 in vref vret out pd rst tau0 tau1 tau2 tau3 tau4 mitwell

* Detector current, 10 ns edges and 20 ns top
idet 0 in dc 0 ac 1 pwl(0 0 2u 0 2.01u {charge/30n} 2.03u {charge/30n} 2.04u 0)

* Logic held active through its drivers
vpd pd_source 0 0
rpd pd_source pd 1k
vrst rst_source 0 0
rrst rst_source rst 1k

* Shape the output
xshaper out shaped shaper decay={shaper_decay}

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

* Measure the transfer from the vdd pin to the output
alter @idet[acmag] = 0
alter @vsupply[acmag] = 1
foreach frequency 1k 100k 1meg
  ac lin 1 $frequency $frequency
  let rejection = db(v(out) / v(vdd))
  set rejection_$frequency = "$&rejection"
end
echo "psrr_1k_db = $rejection_1k"
echo "psrr_100k_db = $rejection_100k"
echo "psrr_1m_db = $rejection_1meg"

* Write every node's ripple at 1 MHz for the coupling budget
* make budget weighs each net's coupling onto in by its ripple relative
* to vdd, read from this file.
set filetype = ascii
write psrr_nodes.raw

* Write the rejection curve for the datasheet
ac dec 20 100 100meg
let rejection_db = db(v(out) / v(vdd))
wrdata psrr_curve.dat rejection_db

* Find the worst rejection from 1 kHz to 10 MHz
meas ac psrr_worst_db max rejection_db from=1k to=10meg
meas ac psrr_worst_hz max_at rejection_db from=1k to=10meg

* Run the known charge, then the supply step
save v(shaped) v(out) v(vdd)
tran 2n 70u 0 10n

* Measure the chain's response to the charge
meas tran charge_base avg v(shaped) from=1u to=2u
meas tran charge_high max v(shaped) from=2u to=12u
meas tran charge_low min v(shaped) from=2u to=12u
meas tran charge_low_at min_at v(shaped) from=2u to=12u
let charge_rise = charge_high - charge_base
let charge_fall = charge_base - charge_low
let charge_peak = charge_fall
let electrons = charge / 1.602177e-19
let peak_per_electron = charge_peak / electrons

* Measure the step from its own baseline
meas tran step_base avg v(shaped) from=35u to=40u
meas tran step_drift avg v(shaped) from=30u to=35u
meas tran step_high max v(shaped) from=40u to=70u
meas tran step_low min v(shaped) from=40u to=70u
let step_rise = abs(step_high - step_base)
let step_fall = abs(step_base - step_low)
let step_peak = (step_rise + step_fall + abs(step_rise - step_fall)) / 2
let drift = abs(step_base - step_drift)
let supply_step_e_mv = step_peak / peak_per_electron / (1e3 * supply_step)
let charge_delay_us = 1e6 * (charge_low_at - 2u)
let drift_e_mv = drift / peak_per_electron / (1e3 * supply_step)
let charge_peak_mv = 1e3 * charge_peak
echo "charge_peak_mv = $&charge_peak_mv"
echo "charge_delay_us = $&charge_delay_us"
echo "baseline_drift_e_mv = $&drift_e_mv"

* Check that each event was found
* A charge peak that is not negative, or not about one shaping time after
* the charge, means the chain or its baseline is wrong.
if charge_fall > 10 * abs(charge_rise) & charge_delay_us > 0.5 & charge_delay_us < 3
  echo "supply_step_e_mv = $&supply_step_e_mv"
else
  echo "the charge event was not found, so no step figure"
end
.endc
.end
