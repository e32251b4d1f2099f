* mitwell wake-up with the sequencer
.include spice/mitwell.spice
.include benches/leaves.inc
.include benches/fixture.inc
vsupply vsupply 0 {vdd}
.include benches/seq_cosim.inc

* Solve with KLU
* The extracted network's 1800 coupling capacitors made Sparse's
* factorization take most of each step, ten times the whole run with KLU.
* The noise testbench keeps Sparse, because KLU breaks .noise.
.options klu

* Run at the default time-constant code
.param cdet=5p asleep=0 tau_code=10

xdut vdd vddd 0 in vref vret out pd rst tau0 tau1 tau2 tau3 tau4 mitwell
xseq clk rst_n en pd rst ready vddd 0 seq_cosim asleep_until={asleep * 500n}

* Clock, reset and enable from the bench, 2 ns edges through 1 kohm
* The clock rises 50 ns into each 100 ns period, so en and rst_n change
* half a period away from a clock edge.
vclk clk_source 0 pulse(0 {vddd} 50n 2n 2n 48n 100n)
rclk clk_source clk 1k
vrst_n rst_n_source 0 pwl(0 0 1u 0 1.002u {vddd})
rrst_n rst_n_source rst_n 1k
ven en_source 0 pwl(0 0 5u 0 5.002u {vddd})
ren en_source en 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(pd) v(rst) v(ready)
tran 10n 150u 0 20n

* Report the sequence
meas tran pd_low when v(pd) = 0.6 fall=1
meas tran rst_low when v(rst) = 0.6 fall=1
meas tran ready_high when v(ready) = 0.6 rise=1
wrdata wake.dat v(out) v(ready)

* Keep the logic for the datasheet
wrdata wake_logic.dat v(pd) v(rst) v(ready)
.endc
.end
