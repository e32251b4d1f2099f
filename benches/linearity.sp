* mitwell linearity
.include spice/mitwell.spice
.include benches/leaves.inc
.include benches/fixture.inc
vsupply vsupply 0 {vdd}
xdut vdd vddd 0 in vref vret out pd rst tau0 tau1 tau2 tau3 tau4 mitwell
.param cdet=5p charge=0.02p tighten=1 leakage=0

* Hand the tolerance factor to the control section
.csparam tighten={tighten}

* Detector current, 10 ns edges and 20 ns top
idet 0 in pwl(0 0 2u 0 2.01u {charge/30n} 2.03u {charge/30n} 2.04u 0)

* Detector leakage
* It is 0 in every sign-off run. The leakage record raises it, and vo then
* rests below vref by its drop across Rf.
ileak 0 in dc {leakage}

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
save v(out) v(xdut.vo) v(in) v(xdut.xsplit.xcore.fa) v(xdut.xsplit.xcore.fb)

* Tighten reltol and the step for the tolerance record
* tighten is 1 in every sign-off run. A 5 ns step moved the peaks of single
* charges by up to 0.2% against 0.5 ns.
let reltol_run = 1e-4 / tighten
let peak_step = 0.5n / tighten
option reltol = $&reltol_run

* Run each charge
compose charges values 0.02p 0.05p 0.1p 0.2p 0.3p 0.4p 0.5p
let index = 0
while index < length(charges)
  let charge = charges[index]
  alterparam charge = $&charge
  reset
  tran 0.5n 3u 0 $&peak_step
  let out = v(out)
  let vo = v(xdut.vo)
  let input = v(in)
  let fold_vo = v(xdut.xsplit.xcore.fa)
  let fold_mirror = v(xdut.xsplit.xcore.fb)
  wrdata linearity_{$&index}.dat out vo input fold_vo fold_mirror
  let index = index + 1
end
.endc
.end
