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

* Detector and next stage
cdet in 0 {cdet}
cload out 0 2p

