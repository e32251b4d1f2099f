* Pole-zero-cancelled CR-RC shaper

* Controlled sources and capacitors make no noise in .noise and draw no
* current from the macro's output, so the shaper adds nothing to the chain's
* noise. An exponential of amplitude A with the given decay leaves the
* shaper as A/e at its peak, one shaping time after its start.
.subckt shaper input output decay=5u shaping=1u
.param unit_c=1p

* Buffer the input
ebuffer buffered 0 input 0 1

* Differentiate, zero on the decay
czero buffered cancelled {unit_c}
gzero 0 cancelled buffered 0 {unit_c / decay}
gpole cancelled 0 cancelled 0 {unit_c / shaping}

* Integrate once
gintegrate 0 integrated cancelled 0 {unit_c / shaping}
gleak integrated 0 integrated 0 {unit_c / shaping}
cintegrate integrated 0 {unit_c}

* Buffer the output
eoutput output 0 integrated 0 1
.ends shaper
