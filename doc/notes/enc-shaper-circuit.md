# ENC through the shaper circuit

The noise testbench (`benches/noise.sp`) places the shaper of
`benches/shaper.inc` behind `out` and measures ENC on its output `shaped`.
The shaper is made of controlled sources and capacitors, so it adds no noise
and does not load the macro.

The deck first finds the macro's decay. Two one-point `.ac` runs give |H| of
`v(out)` over the detector current at 10 Hz and at 31.83 kHz, and the decay is
sqrt((|H(10 Hz)| / |H(31.83 kHz)|)^2 - 1) / (2 pi 31.83 kHz). It is printed as
`decay_us` and written into the shaper with `alterparam shaper_decay` and
`reset`. A `.noise` of `v(shaped)` over the detector current then runs from
1 Hz to `fstop` (100 MHz unless you set it) at 20 points a decade, and a
transient passes 0.1 pC (10 ns edges, 20 ns top, from 2 us) through the same
chain from the nodesets at rest.

`scripts/noise.tcl` takes the chain's peak per electron from the largest fall
of `shaped` below its mean before 2 us, integrates the shaped noise density
piece by piece as a power law and divides the two. The groups by block are
integrated the same way, and the feedback network keeps what they leave. The
weighted spectrum (`weighted.dat`, columns `frequency`, `onoise` and
`shaped_e`) is the shaped density over the peak per electron.

`enc_input_referred_e` is still the input-referred noise under an ideal
CR-RC. The shaper makes no noise and its gain is never zero, so the
input-referred noise of the shaped output is that of `out`, and the figure is
unchanged.

## Against the computed chain

The same build (fbnet extracted from `make layout`) was run with the deck and
script of commit ee3d148, which computed the shaper and the chain's peak in
Tcl from the transfer, and with the circuit:

    git checkout ee3d148 && signoff sim signoff/mitwell.toml noise --corner CORNER --samples 0
    signoff sim signoff/mitwell.toml noise --corner CORNER --samples 0

| figure | tt, computed | tt, circuit | slow, computed | slow, circuit | fast, computed | fast, circuit | unit |
|---|---|---|---|---|---|---|---|
| enc_e | 343.05 | 342.94 | 297.99 | 297.86 | 418.82 | 418.67 | e rms |
| peak_mv_fc | 0.72904 | 0.72932 | 0.66025 | 0.66056 | 0.81525 | 0.81552 | mV/fC |
| decay_us | 4.9605 | 4.9592 | 7.6030 | 7.6008 | 2.9093 | 2.9096 | us |
| enc_feedback_network_e | 259.23 | 259.15 | 209.00 | 208.92 | 340.01 | 339.88 | e rms |
| enc_input_pair_e | 184.82 | 184.75 | 177.06 | 176.97 | 194.16 | 194.09 | e rms |

The circuit reads 0.03 to 0.05% lower at every corner, which is the
difference in the peak. Every group agrees within 0.06%, and
`enc_input_referred_e` is equal to the printed digits.

At fast, ngspice's own integral of the shaped noise (`onoise_total` of the
integrated-noise plot) is 54.690 uV rms against 54.704 uV rms from the script,
0.025% apart. Rerunning that deck by hand with reltol 1e-5 and a 0.5 ns step
moves `enc_e` from 418.666 to 418.671 e rms.

## Sweep end

At fast on the extracted network:

    signoff sim signoff/mitwell.toml noise --corner fast --samples 0 --at fstop=1e9

| sweep end | enc_e | enc_input_referred_e | unit |
|---|---|---|---|
| 100 MHz | 418.666 | 434.93 | e rms |
| 1 GHz | 418.666 | 440.94 | e rms |

`enc_e` is equal to the six printed digits.

## Noise on vref

ENC assumes a quiet reference behind the fixture's 10 ohm and 100 nF. The deck
parameter `vref_noise` (V per root Hz, 0 by default) puts a white noise source
in series with the `vref` pin, after the decoupling. It is a 1 kohm resistor
held at 27 C whose noise a controlled source scales to the density, so the pin
sees no added impedance and the density does not follow the corner's
temperature. Its share is counted in `enc_reference_sources_e`. With the
default of 0 the source adds nothing, and the figures are those above. The
records configuration holds the bench:

    signoff sim records/mitwell-records.toml noise_vref --corner tt --samples 0 --at vref_noise=0,1e-9,2e-9,5e-9
    signoff sim records/mitwell-records.toml noise_vref --corner fast --samples 0 --at vref_noise=0,1e-9,2e-9,5e-9

| vref noise (nV/rtHz) | enc_e, tt | rise, tt | enc_e, fast | rise, fast |
|---|---|---|---|---|
| 0 | 342.94 | | 418.67 | |
| 1 | 344.67 | 1.73 | 420.07 | 1.40 |
| 2 | 349.82 | 6.88 | 424.26 | 5.59 |
| 5 | 383.93 | 40.99 | 452.48 | 33.81 |

Rises are in e rms, on the extracted network. The reference noise adds in
quadrature at 34.5 e rms per nV/rtHz at tt and 34.3 e rms per nV/rtHz at
fast, because it enters at the amplifier's input like the pair's own series
noise. The budget's 0.5 nV/rtHz adds 17 e rms in quadrature, under 0.5 e rms
of ENC at tt. At fast every added nanovolt widens the miss of the 400 e rms
row.
