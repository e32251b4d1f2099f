* mitwell active power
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
.param cdet=5p tau_code=10

xdut vdd vddd 0 in vref vret out pd rst tau0 tau1 tau2 tau3 tau4 mitwell

* Logic wakes the macro and releases the reset
vpd pd_source 0 pwl(0 {vddd} 1u {vddd} 1.01u 0)
rpd pd_source pd 1k
vrst rst_source 0 pwl(0 {vddd} 5u {vddd} 5.01u 0)
rrst rst_source rst 1k

.control
set num_threads=1
save i(vsense) i(vlogic) v(vdd) v(vddd)
tran 10n 30u 0 50n
meas tran analog avg i(vsense) from=25u to=30u
meas tran logic avg i(vlogic) from=25u to=30u
meas tran supply avg v(vdd) from=25u to=30u
meas tran logic_supply avg v(vddd) from=25u to=30u
let active_mw = 1e3 * (supply * analog - logic_supply * logic)
echo "active_mw = $&active_mw"
.endc
.end
