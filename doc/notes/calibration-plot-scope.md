# Vectors lost between the calibration and the analyses

The first decks with the calibration search failed in ngspice. The pulse
testbench stopped with "TSTOP is invalid", and the linearity testbench with
"&index: no such variable".

Cause: a vector made with `let` belongs to the plot that is current, and
every analysis makes a new current plot. The record length, computed after
the search's last `.ac`, was gone when the long transient ran, and the
linearity testbench's charge list and index, once made after the search,
were gone after its first transient. Vectors made before any analysis sit
in the constant plot and stay in view.

Fix: the search keeps its state (the code, the decays on either side) in
shell variables, the pulse testbench hands its record length to the
transient as a shell variable, and the linearity testbench makes its charge
list and index before the search.

A second fault of the same search showed at slow with code 24 forced: the
record stayed at 60 us although the decay was 11.8 us, and the fit window
ran past the data. The decay, formed from the `.ac` plot's frequency
vector, was complex with a zero imaginary part, and the comparison that
lengthens the record came out false. The decay is now formed with the
frequency's real part, so it is a real number in every deck.
