* mitwell loop stability
.include spice/mitwell.spice
.include benches/leaves.inc
.include benches/fixture.inc

* Solve with KLU
* The extracted network's 1800 coupling capacitors made Sparse's
* factorization take most of each step, ten times the whole run with KLU.
* The noise testbench keeps Sparse, because KLU breaks .noise.
.options klu

vsupply vsupply 0 {vdd}
* Run at the default time-constant code
.param cdet=0 bias_current=0 reset_on=0 tau_code=10

* Loop opened at the core output
xdut vdd vddd 0 in vref vret out pd rst tau0 tau1 tau2 tau3 tau4 vo voload mitwell_split
vinject voload vo dc 0 ac 1
iinject 0 vo dc 0 ac 0

* Detector bias and logic
idet 0 in dc {bias_current} ac 0
vpd pd_source 0 0
rpd pd_source pd 1k
vrst rst_source 0 {reset_on * vddd}
rrst rst_source rst 1k

* Start the loop at its rest levels
.nodeset v(in)=1.8 v(vo)=1.8

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Run each detector capacitance, amplifying and in reset
* Voltage and current injection are combined (Middlebrook), so the loop
* gain holds for the finite impedances on both sides of the break.
compose capacitances values 0 20p 5p 5p 20p
compose resets values 0 0 0 1 1
compose labels values 0 20 5 5 20
let run = 0
while run < length(capacitances)
  let capacitance = capacitances[run]
  let reset_on = resets[run]
  let label = labels[run]
  alterparam cdet = $&capacitance
  alterparam reset_on = $&reset_on
  reset

  * Inject a voltage, then a current
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 40 100 1g
  set voltage_plot = $curplot
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 100 1g
  let tv = -{$voltage_plot}.v(vo) / {$voltage_plot}.v(voload)
  let through = -i(vinject)
  let ti = (1 - through) / through
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)

  * Find the crossover and its margin
  meas ac crossover when loop_db = 0 fall=1
  meas ac phase_at_crossover find loop_phase at=crossover
  let margin = 180 + phase_at_crossover
  let crossover_mhz = crossover / 1e6
  if resets[run] = 0
    wrdata loop_{$&label}pf.dat loop_db loop_phase
    echo "pm_{$&label}pf_deg = $&margin"
    echo "crossover_{$&label}pf_mhz = $&crossover_mhz"
  else
    echo "reset_pm_{$&label}pf_deg = $&margin"
    echo "reset_crossover_{$&label}pf_mhz = $&crossover_mhz"
  end
  let run = run + 1
end

* Open-loop gain at rest, the feedback network as the load
* A detector current drives the closed loop, and the gain is vo over the
* input difference, from ports and top-level nodes only.
alterparam cdet = 5p
alterparam reset_on = 0
alterparam bias_current = 0
reset
alter @vinject[acmag] = 0
alter @iinject[acmag] = 0
alter @idet[acmag] = 1
ac dec 10 10 1k
let open_gain = db(v(vo) / (v(vref) - v(in)))
meas ac open_loop_gain_db find open_gain at=10

* Open-loop gain with vo held at 0.65 V by a detector current
alterparam cdet = 5p
alterparam reset_on = 0
alter @idet[acmag] = 0
reset
dc idet 0 300n 2n
meas dc pull when v(vo) = 0.65
alterparam bias_current = $&pull
reset
alter @vinject[acmag] = 0
alter @iinject[acmag] = 0
alter @idet[acmag] = 1
ac dec 10 10 1k
let open_gain = db(v(vo) / (v(vref) - v(in)))
meas ac open_loop_gain_db_at_065 find open_gain at=10
op
print v(vo)
.endc
.end
