* mitwell model, follower with its load
* vo is stepped over the swing of a 0.1 pC pulse, so a_buf is the chord
* that the peak sees.

* Follower with its bias, the divider and the next stage
vsupply vdd 0 {vdd}
vpdh pdh 0 0
vpdhb pdhb 0 {vdd}
xbias vdd 0 pdh pdhb vbp vbn vcn vcp bias
xbuffer vdd 0 vo out vbp buffer
xnet in vo out vret 0 trim0 trim1 trim2 trim3 trim4 trim0b trim1b trim2b trim3b trim4b fbnet
xwout out 0 cparasitic c=40f
cload out 0 2p

* Trim lines at the run's code
vtrim0 trim0 0 {vdd * (tau_code - 2 * floor(tau_code / 2))}
vtrim1 trim1 0 {vdd * (floor(tau_code / 2) - 2 * floor(tau_code / 4))}
vtrim2 trim2 0 {vdd * (floor(tau_code / 4) - 2 * floor(tau_code / 8))}
vtrim3 trim3 0 {vdd * (floor(tau_code / 8) - 2 * floor(tau_code / 16))}
vtrim4 trim4 0 {vdd * (floor(tau_code / 16) - 2 * floor(tau_code / 32))}
vtrim0b trim0b 0 {vdd * (1 - (tau_code - 2 * floor(tau_code / 2)))}
vtrim1b trim1b 0 {vdd * (1 - (floor(tau_code / 2) - 2 * floor(tau_code / 4)))}
vtrim2b trim2b 0 {vdd * (1 - (floor(tau_code / 4) - 2 * floor(tau_code / 8)))}
vtrim3b trim3b 0 {vdd * (1 - (floor(tau_code / 8) - 2 * floor(tau_code / 16)))}
vtrim4b trim4b 0 {vdd * (1 - (floor(tau_code / 16) - 2 * floor(tau_code / 32)))}

* Held nodes
vin in 0 1.8
vvo vo 0 1.8
vreturn vret 0 1.8

.control
set num_threads=1

* Step vo down by 0.2 V
dc vvo 1.6 1.8 0.2
let level = v(out)
let gain = (level[1] - level[0]) / 0.2
let offset = level[1] - 1.8
echo "a_buf = $&gain"
echo "offset = $&offset"
.endc
.end
