* mitwell pulse response
.include spice/mitwell.spice
.include benches/leaves.inc
.include benches/fixture.inc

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

vsupply vsupply 0 {vdd}
xdut vdd vddd 0 in vref vret out pd rst tau0 tau1 tau2 tau3 tau4 mitwell
.param cdet=5p charge=0.1p tighten=1 tau_code=10 calibrate=1

* Hand the tolerance factor and the calibration to the control section
* With calibrate at 0 the bench runs at tau_code as given.
.csparam tighten={tighten}
.csparam calibrate={calibrate}
.csparam code_given={tau_code}

* Detector current, 10 ns edges and 20 ns top, and a unit AC drive
idet 0 in dc 0 ac 1 pwl(0 0 2u 0 2.01u {charge/30n} 2.03u {charge/30n} 2.04u 0)

* Logic held active through its drivers
vpd pd_source 0 0
rpd pd_source pd 1k
vrst rst_source 0 0
rrst rst_source rst 1k

* Start the loop at its rest levels
* The operating point can fail its gmin and source stepping with mismatch,
* and the transient fallback then leaves the amplifier recovering for tens
* of microseconds.
.nodeset v(in)=1.8 v(xdut.vo)=1.8

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(xdut.vo) v(in)

* Tighten reltol and the steps for the tolerance record
* tighten is 1 in every sign-off run. At 10 the figures show how far the
* tolerances move them.
let reltol_run = 1e-4 / tighten
let peak_step = 1n / tighten
let record_step = 10n / tighten
option reltol = $&reltol_run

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

* Size the record for five fitted time constants with room
let record_end = 60u
if 2u + 8.5 * decay > record_end
  let record_end = 2u + 8.5 * decay
end
set record_end = "$&record_end"

* Take the peak with a 1 ns step
* With the 10 ns step of the long record the peak sat 0.18% deeper than
* with 1 ns at any tolerance, so the peak comes from its own short run.
tran 0.5n 6u 0 $&peak_step
meas tran vo_rest avg v(xdut.vo) from=1u to=2u
meas tran out_rest avg v(out) from=1u to=2u
meas tran vo_low min v(xdut.vo) from=2u to=6u
meas tran out_low min v(out) from=2u to=6u
let follower = (out_rest - out_low) / (vo_rest - vo_low)
echo "follower_gain = $&follower"
let out = v(out)
let vo = v(xdut.vo)
let input = v(in)
wrdata pulse_peak.dat out vo input

* Record the decay for the fit
tran 2n $record_end 0 $&record_step
let out = v(out)
let vo = v(xdut.vo)
let input = v(in)
wrdata pulse.dat out vo input
.endc
.end
