* mitwell charge-sensitive preamplifier

.subckt mitwell vdd vddd vss in vref vret out pd rst
xsplit vdd vddd vss in vref vret out pd rst vo vo mitwell_split
.ends mitwell

* The core output vo drives the rest of the macro through voload, so a
* testbench can open the loop there. The macro ties both to one net.
.subckt mitwell_split vdd vddd vss in vref vret out pd rst vo voload

* Level shifters
xpdshift vdd vddd vss pd pdh pdhb lshift
xrstshift vdd_quiet vddd vss rst rsth rsthb lshift

* Analog blocks
xbias vdd vss pdh pdhb vbp vbn vcn vcp bias
xcore vdd vss in vref vo vbp vbn vcn vcp core
xfbnet in voload out vret vss fbnet
xbuffer vdd vss voload out vbp buffer
xrstsw in voload vret rsth rsthb pdh pdhb vdd vss vdd_quiet rstsw

* Estimated wire loads between the blocks
* The feedback network's own wiring comes from its extraction, so these are
* only the tracks that reach it: about 50 um of shielded input track, 200 um
* of vo to the network and the buffer, and 400 um of out to the divider end
* and the port. Every other track is taken at about 0.1 fF/um over substrate.
xwin in vss cparasitic c=10f
xwvo voload vss cparasitic c=20f
xwout out vss cparasitic c=40f

* Route vbp over a vdd shield
* The tail and the follower source hold their gate to vdd through vbp's
* decoupling. Track capacitance to vss would let vdd ripple across their
* gates (4 dB of the supply rejection at 1 MHz), so the track's capacitance
* goes to vdd.
xwvbp vbp vdd cparasitic c=60f
xwvbn vbn vss cparasitic c=30f
xwvcn vcn vss cparasitic c=20f
xwvcp vcp vss cparasitic c=20f
xwpdh pdh vss cparasitic c=40f
xwpdhb pdhb vss cparasitic c=40f
xwrsth rsth vss cparasitic c=30f
xwrsthb rsthb vss cparasitic c=30f

.ends mitwell_split
