* mitwell wake-up from a long power-down
.include benches/wake.sp

* Shunt every node with 1 Tohm
* From the powered-down state at fast, KLU met a singular matrix on the
* extracted network's inner nodes and every operating-point method failed.
* The shunts draw about 2 pA a node. They stay out of the wake testbench,
* where they moved settling at fast from 16.1 to 15.1 us.
.options rshunt=1e12
.end
