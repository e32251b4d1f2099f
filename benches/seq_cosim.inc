* mitwell sequencer co-simulation

.subckt seq_cosim clk rst_n en pd rst ready vddd vss asleep_until=0

* Offset the inputs by half the logic supply
* The bridges compare against zero, so the switching threshold follows the
* vddd pin at every corner instead of a fixed level.
bclk   clk_half   0 v = v(clk, vss)   - 0.5 * v(vddd, vss)
brst_n rst_n_half 0 v = v(rst_n, vss) - 0.5 * v(vddd, vss)
ben    en_half    0 v = v(en, vss)    - 0.5 * v(vddd, vss)

* Convert the inputs
ain [clk_half rst_n_half en_half] [clk_d rst_n_d en_d] seq_adc
.model seq_adc adc_bridge in_low=0 in_high=0 rise_delay=0.5n fall_delay=0.5n

* Run the compiled sequencer
aseq [clk_d rst_n_d en_d] [pd_d rst_d ready_d] seq_vvp
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mitwell_seq.vvp"] delay=0.5n

* Convert the outputs to a unit swing
aout [pd_d rst_d ready_d] [pd_unit rst_unit ready_unit] seq_dac
.model seq_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.5n t_fall=0.5n

* Scale the outputs to the vddd pin
* A dac_bridge level is a fixed number, so the unit swing is multiplied by
* the supply pin voltage here. An unknown output sits at half the supply.
* pd and rst are also held high from the operating point until
* asleep_until, so a run can start from the state of a long power-down
* rather than from the active state that the outputs give at time zero.
bpd    pd_drive    vss v = max(v(pd_unit),  time < asleep_until ? 1 : 0) * v(vddd, vss)
brst   rst_drive   vss v = max(v(rst_unit), time < asleep_until ? 1 : 0) * v(vddd, vss)
bready ready_drive vss v = v(ready_unit) * v(vddd, vss)

* Drive through the output impedance
rpd    pd_drive    pd    1k
rrst   rst_drive   rst   1k
rready ready_drive ready 1k

.ends seq_cosim
