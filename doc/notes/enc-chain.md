# ENC of the shaped chain

The chain described here was computed in Tcl from the transfer. It has since
become a circuit in the noise testbench (`doc/notes/enc-shaper-circuit.md`),
which reads within 0.05% of it at every corner. The figures below are those
of the computed chain.

The noise testbench (`benches/noise.sp`) gives ENC as the chain that you build
behind the macro sees it. The deck runs an `.ac` of `v(out)` over the detector
current and a `.noise` at `out` on the same grid, from 1 Hz to `fstop`
(100 MHz unless you set it). `scripts/noise.tcl` passes the output noise
through a 1 us CR-RC shaper whose zero cancels the macro's own decay, and
divides by the peak of the same chain for one electron.

The decay is taken from the transfer itself. A second-order polynomial is
fitted to 1/H below 8 kHz, and its root nearest the origin is the decay, so
the closed-loop rise does not shift it. The decays below match the discharge
time constants that the pulse testbench fits (4.947, 7.59 and 2.90 us in the
README).
The chain's peak comes from the complex transfer through an inverse Fourier
integral. A zero-phase shortcut would read the peak of a pole-zero-cancelled
CR-RC as 1/2 instead of 1/e, which puts ENC 26% low.

The old figure, the input-referred noise weighted by an ideal CR-RC, is still
printed as `enc_input_referred_e`. It does not converge, because above the
closed-loop bandwidth (about 2 MHz) the input-referred noise rises faster than
that weighting falls.

## Sweep end

Both runs are at the fast corner on the schematics:

    signoff sim signoff/mitwell.toml noise --corner fast --samples 0
    signoff sim signoff/mitwell.toml noise --corner fast --samples 0 --at fstop=1e9

| sweep end | enc_e | enc_input_referred_e | unit |
|---|---|---|---|
| 100 MHz | 416.664 | 432.311 | e rms |
| 1 GHz | 416.664 | 438.18 | e rms |

`enc_e` is the same to the six printed digits, so it moves by less than
0.001%. The input-referred figure grows by 1.4%. The script refuses a sweep
that ends below 16 MHz (100 times the shaper's corner).

## Breakdown

Each group is the output noise of the devices of one schematic block, or of
the bias devices that set one node, through the same chain. The feedback
network (Rf with the divider and Cf) is the total less every named group,
because its extracted netlist is flat and renumbered. On the schematic that
remainder was checked once against the sum of the network's own devices and
agreed to 1e-15 of the total power.

| figure | tt | slow | fast | unit |
|---|---|---|---|---|
| enc_e | 340.8 | 295.6 | 416.7 | e rms |
| enc_input_referred_e | 358.0 | 317.4 | 432.3 | e rms |
| decay_us | 4.952 | 7.590 | 2.904 | us |
| peak_mv_fc | 0.731 | 0.662 | 0.817 | mV/fC |
| feedback network | 258.4 | 208.0 | 339.2 | e rms |
| input pair | 182.4 | 174.8 | 191.6 | e rms |
| bias, vbp (reference core, start-up, filter) | 53.8 | 40.5 | 80.8 | e rms |
| current sinks | 75.6 | 72.6 | 78.4 | e rms |
| cascode mirror | 48.5 | 47.2 | 52.5 | e rms |
| bias, vcn | 44.4 | 40.8 | 49.0 | e rms |
| bias, vbn | 41.3 | 36.4 | 43.3 | e rms |
| follower | 29.8 | 31.5 | 30.8 | e rms |
| folded cascodes | 13.3 | 10.6 | 24.7 | e rms |
| tail source | 17.5 | 16.3 | 19.0 | e rms |
| switches (rstsw and level shifters) | 0.5 | 0.3 | 10.0 | e rms |
| reference sources | 7.1 | 6.5 | 7.7 | e rms |
| bias, vcp | 0.3 | 0.4 | 0.2 | e rms |
| core capacitors, supply resistor | under 0.1 | under 0.1 | under 0.1 | e rms |

The row enc (at most 400 e rms) is met at tt and slow and missed at the fast
corner by 17 e rms. Against the old weighting the follower falls from about
89 to 31 e rms, because its noise above the amplifier's bandwidth is now
shaped by the chain instead of counted in full.
