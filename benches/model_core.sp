* mitwell model, core and its load on vo
* in and vo are held at the reference, so the loop is open and the feedback
* network, which the model carries itself, is left out.

* Core with its bias and the follower
vsupply vdd 0 {vdd}
vpdh pdh 0 0
vpdhb pdhb 0 {vdd}
xbias vdd 0 pdh pdhb vbp vbn vcn vcp bias
xcore vdd 0 in vref vo vbp vbn vcn vcp core
xbuffer vdd 0 vo out vbp buffer
cload out 0 2p

* Wire loads as in the macro
xwin in 0 cparasitic c=10f
xwvo vo 0 cparasitic c=20f
xwout out 0 cparasitic c=40f

* Held nodes
vreference vref 0 1.8
vin in 0 1.8 ac 1
vvo vo 0 1.8 ac 0

.control
set num_threads=1

* Drive in with vo held
ac dec 1 10k 1meg
let vo_current = -i(vvo)
let in_current = -i(vin)
let gm = real(vo_current[0])
let cin = imag(in_current[2]) / (2 * pi * 1e6)
echo "gm = $&gm"
echo "c_in = $&cin"

* Drive vo with in held
alter @vin[acmag] = 0
alter @vvo[acmag] = 1
ac dec 1 10k 1meg
let vo_current = -i(vvo)
let go = real(vo_current[0])
let cload = imag(vo_current[2]) / (2 * pi * 1e6)
echo "go = $&go"
echo "c_load = $&cload"
.endc
.end
