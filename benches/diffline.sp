* mitwell discharge for the distributed-line comparison

* The command puts the corner's header and a netlist of the leaves ahead of
* this deck
.include spice/mitwell.spice
.include benches/fixture.inc

* Solve with KLU
* The extracted network's 1800 coupling capacitors made Sparse's
* factorization take most of each step, ten times the whole run with KLU.
* The noise testbench keeps Sparse, because KLU breaks .noise.
.options klu

vsupply vsupply 0 {vdd}
xdut vdd vddd 0 in vref vret out pd rst tau0 tau1 tau2 tau3 tau4 mitwell
* Run with every trim section bypassed
* At code 0 every section floats and the five switch nodes sit at in, so the
* line is the fixed part alone. At code 31 the wiring of those nodes and
* their closed series switches lump tens of fF along the line.
.param cdet=5p charge=0.1p tau_code=0

* Detector current, 10 ns edges and 20 ns top, and a unit AC drive
idet 0 in dc 0 ac 1 pwl(0 0 2u 0 2.01u {charge/30n} 2.03u {charge/30n} 2.04u 0)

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
save v(out) v(xdut.vo) v(in) @idet[current]

* Record the discharge and the detector current
tran 2n 60u 0 10n
let out = v(out)
let vo = v(xdut.vo)
let input = v(in)
let detector = @idet[current]
wrdata pulse.dat out vo input detector

* Write the transfer from the detector current to vo and out
ac dec 40 10 1g
let out_re = real(v(out))
let out_im = imag(v(out))
let vo_re = real(v(xdut.vo))
let vo_im = imag(v(xdut.vo))
wrdata transfer.dat out_re out_im vo_re vo_im
.endc
.end
