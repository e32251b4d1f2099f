* mitwell operating point
* Runs on the schematic only (records/mitwell-records.toml, --schematic),
* outside CI, so it may read device values and inner nodes. `make margins`
* prints its saturation margins as a table.
.include spice/mitwell.spice
.include benches/leaves.inc
.include benches/fixture.inc

* Solve with KLU
* The extracted network's 1800 coupling capacitors made Sparse's
* factorization take most of each step, ten times the whole run with KLU.
* The noise testbench keeps Sparse, because KLU breaks .noise.
.options klu

vsupply vsupply 0 {vdd}
xdut vdd vddd 0 in vref vret out pd rst tau0 tau1 tau2 tau3 tau4 mitwell
* Run at the default time-constant code
.param cdet=5p tau_code=10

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
let vbn_v = v(xdut.xsplit.vbn)
let vcn_v = v(xdut.xsplit.vcn)
let vcp_v = v(xdut.xsplit.vcp)
let vbp_v = v(xdut.xsplit.vbp)
print vbn_v vcn_v vcp_v vbp_v


* Saturation margin of each device at rest: I_D (uA), V_DS and V_dsat
* (magnitudes in V, V_dsat as PSP's vdss) and V_DS - V_dsat (mV). The fold
* clamp M12 is off at rest and left out. `make margins` prints the table.
foreach device m1 m2 m3 m8 m9 m10 m11
  let core_{$device}_id_ua = 1e6 * @n.xdut.xsplit.xcore.x{$device}.nsg13_hv_pmos[ids]
  let core_{$device}_vds = @n.xdut.xsplit.xcore.x{$device}.nsg13_hv_pmos[vds]
  let core_{$device}_vdsat = @n.xdut.xsplit.xcore.x{$device}.nsg13_hv_pmos[vdss]
  let core_{$device}_margin_mv = 1e3 * (core_{$device}_vds - core_{$device}_vdsat)
  print core_{$device}_id_ua core_{$device}_vds core_{$device}_vdsat core_{$device}_margin_mv
end
foreach device m4 m5 m6 m7
  let core_{$device}_id_ua = 1e6 * @n.xdut.xsplit.xcore.x{$device}.nsg13_hv_nmos[ids]
  let core_{$device}_vds = @n.xdut.xsplit.xcore.x{$device}.nsg13_hv_nmos[vds]
  let core_{$device}_vdsat = @n.xdut.xsplit.xcore.x{$device}.nsg13_hv_nmos[vdss]
  let core_{$device}_margin_mv = 1e3 * (core_{$device}_vds - core_{$device}_vdsat)
  print core_{$device}_id_ua core_{$device}_vds core_{$device}_vdsat core_{$device}_margin_mv
end
foreach device mp3 mp4 mp5 mp6
  let bias_{$device}_id_ua = 1e6 * @n.xdut.xsplit.xbias.x{$device}.nsg13_hv_pmos[ids]
  let bias_{$device}_vds = @n.xdut.xsplit.xbias.x{$device}.nsg13_hv_pmos[vds]
  let bias_{$device}_vdsat = @n.xdut.xsplit.xbias.x{$device}.nsg13_hv_pmos[vdss]
  let bias_{$device}_margin_mv = 1e3 * (bias_{$device}_vds - bias_{$device}_vdsat)
  print bias_{$device}_id_ua bias_{$device}_vds bias_{$device}_vdsat bias_{$device}_margin_mv
end
foreach device mn3 mn4 mn5 mn6 mn7
  let bias_{$device}_id_ua = 1e6 * @n.xdut.xsplit.xbias.x{$device}.nsg13_hv_nmos[ids]
  let bias_{$device}_vds = @n.xdut.xsplit.xbias.x{$device}.nsg13_hv_nmos[vds]
  let bias_{$device}_vdsat = @n.xdut.xsplit.xbias.x{$device}.nsg13_hv_nmos[vdss]
  let bias_{$device}_margin_mv = 1e3 * (bias_{$device}_vds - bias_{$device}_vdsat)
  print bias_{$device}_id_ua bias_{$device}_vds bias_{$device}_vdsat bias_{$device}_margin_mv
end

* The folded cascodes at the bottom of a 0.5 pC pulse
* A detector current holds vo at 0.69 V, the lowest vo of that pulse at the
* fast corner, and the cascodes' margins are read there.
* The values are read at the last point of a second sweep that ends at that
* current, so the solution stays on the sweep's branch: an op from the rest
* nodesets found vo at the rail at tt. The margin table refuses a vo that is
* not at 0.69 V.
dc idet 0 400n 2n
meas dc pull when v(xdut.vo) = 0.69
let pull_step = pull / 100
dc idet 0 $&pull $&pull_step
let last = length(v(xdut.vo)) - 1
let low_vo_v = v(xdut.vo)[last]
let low_fold_vo_v = v(xdut.xsplit.xcore.fa)[last]
print low_vo_v low_fold_vo_v
foreach device m6 m7
  let low_{$device}_id_ua = 1e6 * @n.xdut.xsplit.xcore.x{$device}.nsg13_hv_nmos[ids]
  let low_{$device}_vds = @n.xdut.xsplit.xcore.x{$device}.nsg13_hv_nmos[vds]
  let low_{$device}_vdsat = @n.xdut.xsplit.xcore.x{$device}.nsg13_hv_nmos[vdss]
  let low_{$device}_margin_mv = 1e3 * (low_{$device}_vds - low_{$device}_vdsat)
  print low_{$device}_id_ua low_{$device}_vds low_{$device}_vdsat low_{$device}_margin_mv
end
foreach device m4
  let low_{$device}_id_ua = 1e6 * @n.xdut.xsplit.xcore.x{$device}.nsg13_hv_nmos[ids]
  let low_{$device}_vds = @n.xdut.xsplit.xcore.x{$device}.nsg13_hv_nmos[vds]
  let low_{$device}_vdsat = @n.xdut.xsplit.xcore.x{$device}.nsg13_hv_nmos[vdss]
  let low_{$device}_margin_mv = 1e3 * (low_{$device}_vds - low_{$device}_vdsat)
  print low_{$device}_id_ua low_{$device}_vds low_{$device}_vdsat low_{$device}_margin_mv
end
.endc
.end
