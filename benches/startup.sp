* mitwell start-up of the bias
.include spice/mitwell.spice
.include benches/leaves.inc
.include benches/fixture.inc

* Solve with KLU
* The extracted network's 1800 coupling capacitors made Sparse's
* factorization take most of each step, ten times the whole run with KLU.
* The noise testbench keeps Sparse, because KLU breaks .noise.
.options klu

* Run at the default time-constant code
.param cdet=5p supply_start=0 enable=0 tau_code=10

xdut vdd vddd 0 in vref vret out pd rst tau0 tau1 tau2 tau3 tau4 mitwell

* The supply ramps from zero in 1 us, or is up and the enable arrives
* Reset is held, as the sequencer holds it while the bias starts.
vsupply vsupply 0 pwl(0 {supply_start * vdd} 2u {supply_start * vdd} 3u {vdd})
vpd pd_source 0 pwl(0 {enable * vddd} 2u {enable * vddd} 2.01u 0)
rpd pd_source pd 1k
vrst rst_source 0 {vddd}
rrst rst_source rst 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Probe the reference branch, the diode that sets vbp
save @n.xdut.xsplit.xbias.xmp2.nsg13_hv_pmos[ids]

* Ramp the supply with the macro enabled
tran 10n 40u 0 20n
let reference = @n.xdut.xsplit.xbias.xmp2.nsg13_hv_pmos[ids]
wrdata startup_ramp.dat reference

* Enable with the supply up
* Save the probe again, or the second record holds only its last value
alterparam enable = 1
alterparam supply_start = 1
reset
save @n.xdut.xsplit.xbias.xmp2.nsg13_hv_pmos[ids]
tran 10n 40u 0 20n
let reference = @n.xdut.xsplit.xbias.xmp2.nsg13_hv_pmos[ids]
wrdata startup_enable.dat reference
.endc
.end
