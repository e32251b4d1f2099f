* mitwell pulse response
.include spice/mitwell.spice
.include benches/leaves.inc
.include benches/fixture.inc
vsupply vsupply 0 {vdd}
xdut vdd vddd 0 in vref vret out pd rst mitwell
.param cdet=5p charge=0.1p

* Detector current, 10 ns edges and 20 ns top
idet 0 in pwl(0 0 2u 0 2.01u {charge/30n} 2.03u {charge/30n} 2.04u 0)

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
tran 2n 60u 0 10n

* Measure the follower gain at the peak
meas tran vo_rest avg v(xdut.vo) from=1u to=2u
meas tran out_rest avg v(out) from=1u to=2u
meas tran vo_low min v(xdut.vo) from=2u to=4u
meas tran out_low min v(out) from=2u to=4u
let follower = (out_rest - out_low) / (vo_rest - vo_low)
echo "follower_gain = $&follower"

* Hand the waveform to the fit
let out = v(out)
let vo = v(xdut.vo)
let input = v(in)
wrdata pulse.dat out vo input
.endc
.end
