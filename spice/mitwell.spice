* mitwell charge-sensitive preamplifier

.subckt mitwell vdd vddd vss in vref vret out pd rst tau0 tau1 tau2 tau3 tau4
xsplit vdd vddd vss in vref vret out pd rst tau0 tau1 tau2 tau3 tau4 vo vo mitwell_split
.ends mitwell

* The core output vo drives the rest of the macro through voload, so a
* testbench can open the loop there. The macro ties both to one net.
.subckt mitwell_split vdd vddd vss in vref vret out pd rst tau0 tau1 tau2 tau3 tau4 vo voload

* Level shifters
* The trim shifters run from the reset gate's quiet rail, because an off
* trim switch holds its gate at the shifter's high rail, over a well that
* the line sees.
xpdshift vdd vddd vss pd pdh pdhb lshift
xrstshift vdd_quiet vddd vss rst rsth rsthb lshift
xtau0shift vdd_quiet vddd vss tau0 trim0 trim0b lshift
xtau1shift vdd_quiet vddd vss tau1 trim1 trim1b lshift
xtau2shift vdd_quiet vddd vss tau2 trim2 trim2b lshift
xtau3shift vdd_quiet vddd vss tau3 trim3 trim3b lshift
xtau4shift vdd_quiet vddd vss tau4 trim4 trim4b lshift

* Analog blocks
xbias vdd vss pdh pdhb vbp vbn vcn vcp bias
xcore vdd vss in vref vo vbp vbn vcn vcp core
xfbnet in voload out vret vss trim0 trim1 trim2 trim3 trim4 trim0b trim1b trim2b trim3b trim4b fbnet
xbuffer vdd vss voload out vbp buffer
xrstsw in voload vret rsth rsthb pdh pdhb vdd vss vdd_quiet rstsw

* Estimated wire loads between the blocks
* The wiring inside the core, the buffer, the reset switch and the feedback
* network comes from their extraction, so these are only the tracks between
* blocks, which the macro's assembly will draw: about 50 um of shielded input
* track, 200 um of vo to the network and the buffer, and 400 um of out to
* the divider end and the port. Every other track is taken at about
* 0.1 fF/um over substrate.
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
xwtrim0 trim0 vss cparasitic c=20f
xwtrim1 trim1 vss cparasitic c=20f
xwtrim2 trim2 vss cparasitic c=20f
xwtrim3 trim3 vss cparasitic c=20f
xwtrim4 trim4 vss cparasitic c=20f
xwtrim0b trim0b vss cparasitic c=20f
xwtrim1b trim1b vss cparasitic c=20f
xwtrim2b trim2b vss cparasitic c=20f
xwtrim3b trim3b vss cparasitic c=20f
xwtrim4b trim4b vss cparasitic c=20f

.ends mitwell_split
