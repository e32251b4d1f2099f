* mitwell operating point
.include spice/mitwell.spice
.include benches/leaves.inc
.include benches/fixture.inc
vsupply vsupply 0 {vdd}
xdut vdd vddd 0 in vref vret out pd rst mitwell
.param cdet=5p

* Detector at rest
idet 0 in dc 0

* Logic held active through its drivers
vpd pd_source 0 0
rpd pd_source pd 1k
vrst rst_source 0 0
rrst rst_source rst 1k

* Start the loop at its rest levels
.nodeset v(in)=1.8 v(xdut.vo)=1.8

.control
set num_threads=1
op

* Print the nodes and branch currents
let in_v = v(in)
let vo_v = v(xdut.vo)
let out_v = v(out)
let common_source_v = v(xdut.xsplit.xcore.cs)
let fold_vo_v = v(xdut.xsplit.xcore.fa)
let fold_mirror_v = v(xdut.xsplit.xcore.fb)
let sink_ua = 1e6 * @n.xdut.xsplit.xcore.xm4.nsg13_hv_nmos[ids]
let pair_ua = 1e6 * @n.xdut.xsplit.xcore.xm2.nsg13_hv_pmos[ids]
let folded_branch_ua = 1e6 * @n.xdut.xsplit.xcore.xm7.nsg13_hv_nmos[ids]
let supply_ua = 1e6 * i(vsense)
print in_v vo_v out_v common_source_v fold_vo_v fold_mirror_v
print sink_ua pair_ua folded_branch_ua supply_ua
.endc
.end
