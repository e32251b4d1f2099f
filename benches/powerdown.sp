* mitwell power-down current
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

* Logic goes to power-down and reset after a short active start
vpd pd_source 0 pwl(0 0 2u 0 2.01u {vddd})
rpd pd_source pd 1k
vrst rst_source 0 pwl(0 0 2u 0 2.01u {vddd})
rrst rst_source rst 1k

.control
set num_threads=1
save i(vsense) i(vlogic) i(vsense_ref) i(vsense_ret)
tran 10n 30u 0 50n

* Sum the pin currents
* In power-down the clamps tie vo, in and out to the reference, so a leak to
* vss there is fed through vret and vref, not vdd.
meas tran analog avg i(vsense) from=25u to=30u
meas tran logic avg i(vlogic) from=25u to=30u
meas tran reference avg i(vsense_ref) from=25u to=30u
meas tran return avg i(vsense_ret) from=25u to=30u
let i_vdd_na = abs(analog) * 1e9
let i_vddd_na = abs(logic) * 1e9
let i_vref_na = abs(reference) * 1e9
let i_vret_na = abs(return) * 1e9
let ivdd_na = i_vdd_na + i_vddd_na + i_vref_na + i_vret_na
echo "i_vdd_na = $&i_vdd_na"
echo "i_vddd_na = $&i_vddd_na"
echo "i_vref_na = $&i_vref_na"
echo "i_vret_na = $&i_vret_na"
echo "ivdd_na = $&ivdd_na"
.endc
.end
