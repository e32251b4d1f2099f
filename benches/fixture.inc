* mitwell bench fixture

* Supplies
rsupply vsupply vdd_dec 1
csupply vdd_dec 0 100n
vsense vdd_dec vdd 0
vlogic vddd 0 {vddd}

* References through their own tracks
vreference reference 0 1.8
rref reference vref 10
cref vref 0 100n
rret reference vret 10
cret vret 0 100n

* Detector and next stage
cdet in 0 {cdet}
cload out 0 2p

