* mitwell time constant at every trim code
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
.param cdet=5p tau_code=0

* Detector as a unit AC drive
idet 0 in dc 0 ac 1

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

* Measure the decay at every code
* This is the calibration search's own measure, from |H| at 10 Hz and
* 31.83 kHz. The code counter is made before any analysis, so every
* later plot still sees it.
let code = 0
set decays = ( )
while code < 32
  alterparam tau_code = $&code
  reset
  ac lin 3 10 63.65k
  let decay = sqrt((abs(v(out)[0]) / abs(v(out)[1]))^2 - 1) / (2 * pi * real(frequency[1]))
  echo "code $&code, decay $&decay"
  let valid = (decay gt 0.1u) and (decay lt 100u)
  if valid = 0
    echo "Error: the transfer at code $&code gives no decay between 0.1 and 100 us"
    quit 1
  end
  set decays = ( $decays $&decay )
  let code = code + 1
end

* Write the table
setplot new
compose code start=0 stop=31 step=1
compose decay values $decays
let decay_us = 1e6 * decay
setscale code
wrdata tau_codes.dat decay_us
let low_us = decay_us[0]
let high_us = decay_us[31]
echo "decay_code_0_us = $&low_us"
echo "decay_code_31_us = $&high_us"
.endc
.end
