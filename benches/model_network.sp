* mitwell model, feedback network and reset switch
* The network and the open reset gate are all that couple in to vo, so the
* feedback capacitance is taken with both, and every well at AC ground.

* Network between held nodes
xnet in vo out vret 0 trim trim trim trim trim trimb trimb trimb trimb trimb fbnet
vtrim trim 0 {trim_level}
vtrimb trimb 0 {vdd - trim_level}
.param trim_level=0
.csparam supply={vdd}
xswitch in vo vret rsth rsthb pdh pdhb vdd 0 vdd rstsw
vsupply vdd 0 {vdd}
vrsth rsth 0 0
vrsthb rsthb 0 {vdd}
vpdh pdh 0 0
vpdhb pdhb 0 {vdd}
vin in 0 1.8
vvo vo 0 1.8 ac 1
vout out 0 1.8
vreturn vret 0 1.8

.control
set num_threads=1

* Measure Rf between vo and in, every section bypassed
dc vvo 1.75 1.85 0.1
let current = i(vin)
let resistance = 0.1 / (current[1] - current[0])
echo "rf_fixed = $&resistance"

* Measure it again with every section in
alterparam trim_level = $&supply
reset
dc vvo 1.75 1.85 0.1
let current = i(vin)
let resistance = 0.1 / (current[1] - current[0])
echo "rf_full = $&resistance"

* Measure Cf far above the line's corner
ac lin 1 10meg 10meg
let capacitance = imag(i(vin)) / (2 * pi * 10e6)
echo "cf = $&capacitance"
.endc
.end
