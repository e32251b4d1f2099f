* mitwell feedback network alone, for the distributed-line comparison

* The command puts the corner's header and the netlist ahead of this deck
xnetwork in vo out vret 0 trim trim trim trim trim trimb trimb trimb trimb trimb fbnet

* Bypass every trim section, as the discharge does
vtrim trim 0 0
vtrimb trimb 0 {vdd}

* Ports held at the reference, vo with a unit AC drive
vin in 0 1.8
vvo vo 0 dc 1.8 ac 1
vout out 0 1.8
vret vret 0 1.8

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Step vo either side of in for the line's resistance
dc vvo 1.79 1.81 0.02
let line_current = i(vin)
wrdata network_line.dat line_current

* Step out either side of vret for the divider, current into the divider
dc vout 1.79 1.81 0.02
let divider_current = -i(vout)
wrdata network_divider.dat divider_current

* Sweep the transfer admittance from vo to in
* Every well is an AC ground here, because out and vret are both held.
ac dec 10 10 1g
let admittance_re = real(i(vin))
let admittance_im = imag(i(vin))
wrdata network_admittance.dat admittance_re admittance_im
.endc
.end
