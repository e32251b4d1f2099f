* mitwell power-down current
.include spice/mitwell.spice
.include benches/leaves.inc
.include benches/fixture.inc
vsupply vsupply 0 {vdd}
.param cdet=5p

xdut vdd vddd 0 in vref vret out pd rst mitwell

* Logic goes to power-down and reset after a short active start
vpd pd_source 0 pwl(0 0 2u 0 2.01u {vddd})
rpd pd_source pd 1k
vrst rst_source 0 pwl(0 0 2u 0 2.01u {vddd})
rrst rst_source rst 1k

.control
set num_threads=1
save i(vsense) i(vlogic)
tran 10n 30u 0 50n
meas tran supply avg i(vsense) from=25u to=30u
let ivdd_na = supply * 1e9
echo "ivdd_na = $&ivdd_na"
.endc
.end
