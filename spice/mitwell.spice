* mitwell charge-sensitive preamplifier

.subckt mitwell vdd vddd vss in vref vret out pd rst
xsplit vdd vddd vss in vref vret out pd rst vo vo mitwell_split
.ends mitwell

* The core output vo drives the rest of the macro through voload, so a
* testbench can open the loop there. The macro ties both to one net.
.subckt mitwell_split vdd vddd vss in vref vret out pd rst vo voload

* Level shifters
xpdshift vdd vddd vss pd pdh pdhb lshift
xrstshift vdd vddd vss rst rsth rsthb lshift

* Analog blocks
xbias vdd vss pdh pdhb vbp vbn vcn vcp bias
xcore vdd vss in vref vo vbp vbn vcn vcp core
xfbnet in voload out vret vss fbnet
xbuffer vdd vss voload out vbp buffer
xrstsw in voload vret rsth rsthb pdh pdhb vdd vss rstsw

* Estimated wire loads
* The input track is kept short and shielded. Every other track is taken
* at about 0.1 fF/um over substrate.
xwin in vss cparasitic c=15f
xwvo voload vss cparasitic c=40f
xwout out vss cparasitic c=60f
xwvbp vbp vss cparasitic c=60f
xwvbn vbn vss cparasitic c=30f
xwvcn vcn vss cparasitic c=20f
xwvcp vcp vss cparasitic c=20f
xwpdh pdh vss cparasitic c=40f
xwpdhb pdhb vss cparasitic c=40f
xwrsth rsth vss cparasitic c=30f
xwrsthb rsthb vss cparasitic c=30f

.ends mitwell_split
