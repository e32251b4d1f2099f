* mitwell pulse response
.include spice/mitwell.spice
.include benches/leaves.inc
.include benches/fixture.inc
vsupply vsupply 0 {vdd}
xdut vdd vddd 0 in vref vret out pd rst mitwell
.param cdet=5p charge=0.1p tighten=1

* Hand the tolerance factor to the control section
.csparam tighten={tighten}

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

* Tighten reltol and the steps for the tolerance record
* tighten is 1 in every sign-off run. At 10 the figures show how far the
* tolerances move them.
let reltol_run = 1e-4 / tighten
let peak_step = 1n / tighten
let record_step = 10n / tighten
option reltol = $&reltol_run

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
tran 2n 60u 0 $&record_step
let out = v(out)
let vo = v(xdut.vo)
let input = v(in)
wrdata pulse.dat out vo input
.endc
.end
