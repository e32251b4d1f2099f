* mitwell linearity
.include spice/mitwell.spice
.include benches/leaves.inc
.include benches/fixture.inc
vsupply vsupply 0 {vdd}
xdut vdd vddd 0 in vref vret out pd rst mitwell
.param cdet=5p charge=0.02p

* Detector current, 10 ns edges and 20 ns top
idet 0 in pwl(0 0 2u 0 2.01u {charge/30n} 2.03u {charge/30n} 2.04u 0)

* Logic held active
vpd pd 0 0
vrst rst 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out)

* Run each charge
compose charges values 0.02p 0.05p 0.1p 0.2p 0.3p 0.4p 0.5p
let index = 0
while index < length(charges)
  let charge = charges[index]
  alterparam charge = $&charge
  reset
  tran 1n 3u 0 5n
  wrdata linearity_{$&index}.dat v(out)
  let index = index + 1
end
.endc
.end
