* mitwell bench fixture

* Supplies
rsupply vsupply vdd_dec 1
csupply vdd_dec 0 100n
vsense vdd_dec vdd 0
vlogic vddd 0 {vddd}

* References through their own tracks
vreference reference 0 1.8
rref reference vref_dec 10
cref vref_dec 0 100n
vsense_ref vref_dec vref 0
rret reference vret_dec 10
cret vret_dec 0 100n
vsense_ret vret_dec vret 0

* Time-constant code, each bit through 1 kohm
* Code 10 is the default, the one nearest 5 us at tt. A bench that
* calibrates changes tau_code by alterparam.
.param tau_code=10
vtau0 tau0_source 0 {vddd * (tau_code - 2 * floor(tau_code / 2))}
vtau1 tau1_source 0 {vddd * (floor(tau_code / 2) - 2 * floor(tau_code / 4))}
vtau2 tau2_source 0 {vddd * (floor(tau_code / 4) - 2 * floor(tau_code / 8))}
vtau3 tau3_source 0 {vddd * (floor(tau_code / 8) - 2 * floor(tau_code / 16))}
vtau4 tau4_source 0 {vddd * (floor(tau_code / 16) - 2 * floor(tau_code / 32))}
rtau0 tau0_source tau0 1k
rtau1 tau1_source tau1 1k
rtau2 tau2_source tau2 1k
rtau3 tau3_source tau3 1k
rtau4 tau4_source tau4 1k

* Detector and next stage
cdet in 0 {cdet}
cload out 0 2p

