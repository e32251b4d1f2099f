Design review
=============

Before any design work the plan was checked against the specification alone,
by working concrete cases through it: headroom, range, stability and start-up
at the worst corner, the logic's sequences and the run times. Only faults
with a failing case were kept. The table gives each one, its fix, and the
testbench or run that now covers it. Every one of them is built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With vref at 1.60 V, 0.5 pC at the fast corner takes ``vo`` to 0.49 V,
       so the sinks and cascodes leave saturation and linearity breaks.
     - Serious
     - vref is 1.80 V. The input pair sits in its own n-well tied to its
       common source.
     - Row linearity at every corner. The loop testbench prints the open-loop
       gain at ``vo`` = 0.65 V (``open_loop_gain_db_at_065``).
   * - R2
     - Driving the wells corrects the impedance of Rf but not its noise, so the
       square-root-of-f rise of the whole line stays in the budget.
     - Serious
     - Noise budget rebuilt with that term. The input pair runs near weak
       inversion with 500 um² devices, the sinks have 360 um².
     - Row enc at every corner, with the breakdown by source that the noise
       testbench prints (``enc_*_e``).
   * - R3
     - A one-exponential fit that starts at the peak sees the amplifier's own
       rise and leaves 1.4 to 2.8 % of peak.
     - Serious
     - The fit window opens 0.3 us after the peak and spans five fitted time
       constants, with a baseline term.
     - Row residual. Unit tests of the fit with a known single and double
       exponential (``tests/pulse.test.tcl``).
   * - R4
     - A model gain formula without the ballistic deficit sits 6 to 10 % above
       the transistor peak.
     - Serious
     - The model integrates with the amplifier's rise and measures its own
       peak as the pulse testbench does.
     - Row model_gain, and the project's row model_gain_range, which the
       follower-well fault fails. A unit test holds the model's peak to the
       node equations' own (``tests/model.test.tcl``).
   * - R5
     - One rhigh piece drawn off its well grounds 10 fF mid-line and moves
       nothing in the fit window, so no row fails.
     - Serious
     - The layout fault ties the well straps to the vret end of the divider.
     - The layout fault's entries in both configurations: residual in
       ``signoff/fbnet.toml`` (1.9 to 3.1 %) and distributed_line in
       ``signoff/mitwell.toml`` (0.12 to 0.13 %).
   * - R6
     - A fault that doubles Cf in fbnet is never simulated once fbnet is drawn.
     - Serious
     - The model-moving circuit fault is the follower's n-well tied to vdd.
     - Fault ``follower_well_on_vdd``, which fails row gain.
   * - R7
     - In power-down nothing held ``vo`` and ``in``, and an ungated start-up
       device fights the clamps.
     - Minor
     - A power-down gate ties ``vo`` to ``vret``. The start-up device is gated
       off by pd.
     - Row powerdown, taken from a transient.
   * - R8
     - An NMOS-only reset switch has about 35 mV of overdrive at the slow
       corner.
     - Minor
     - The reset switch is a transmission gate, 250 ohm at the slow corner.
     - Row settle at the slow corner. The loop testbench prints the reset-mode
       margins (``reset_pm_5pf_deg``, ``reset_pm_20pf_deg``).
   * - R9
     - Pieces sized on the drawn width give 5.3 to 5.4 us.
     - Minor
     - The piece length is set from the kit model's resistance.
     - Row tau.
   * - R10
     - The divider current was counted apart from the buffer current.
     - Minor
     - Budget corrected, follower gain budget 0.98.
     - Row power. The pulse testbench prints ``follower_gain``.
   * - R11
     - The sinks' 1/f noise was left out.
     - Minor
     - Sinks of 360 um².
     - The ENC breakdown at the fast corner (``enc_current_sinks_e``).
   * - R12
     - The kit's Magic deck extracts no n-well junction capacitance, so no
       extracted run sees the wells' load on the divider.
     - Minor
     - The effect is shown once with an estimated well load.
     - ``make wells``, a recorded run of the pulse testbench with the kit's
       n-well junction on each well (datasheet, Feedback network).
   * - R13
     - At 3.6 V some hv gates see more than the kit's 3.3 V rating.
     - Minor
     - None needed for the rows. The datasheet lists the devices.
     - Datasheet, section on gate stress.

Review of the first cut
-----------------------

The landed first cut was then reviewed the same way, with its waveforms and
short trial runs, and the plan for the parts still to build was checked
against it. A separate reading of the plan gave three more cases (cases 1 to
3 below), which are merged into R14, R16 and R17.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R14
     - At the slow corner the reset release stepped ``out`` by about 60 mV,
       which decays with Rf Cf (7.6 us there). ``ready`` rose at 400 cycles
       while ``out`` was still 2.75 mV from its baseline (case 1).
     - Serious
     - ``ready`` rises at 500 cycles. Half-size dummies driven in antiphase
       on ``in`` cancel the gate's release charge, and the step falls to
       about 3 mV.
     - Rows ready_error and ready_error_mismatch (``wake.ready_error_mv``,
       at most 2 mV), settle and settle_mismatch.
   * - R15
     - The input-referred noise weighted by an ideal CR-RC does not converge.
       At the fast corner it read 423 e to 10 MHz and 432 e to 100 MHz.
     - Serious
     - ENC is the output noise through a pole-zero-cancelled 1 us CR-RC
       shaper circuit (``benches/shaper.inc``), over the same chain's peak
       per electron from a transient of a known charge. The old figure is
       printed as ``enc_input_referred_e``.
     - Row enc. Unit tests in ``tests/noise.test.tcl`` (closed-form white
       and series noise through the chain, the peak per electron). Recorded
       runs to 1 GHz and against the earlier computed chain
       (``doc/notes/enc-shaper-circuit.md``).
   * - R16
     - The power-down figure read vdd alone, but a leak to vss from the
       clamped nodes is fed by vret (case 3).
     - Minor
     - The figure is the sum of the magnitudes of the currents into vdd,
       vddd, vref and vret, and each part is printed.
     - Row powerdown (``i_vdd_na``, ``i_vddd_na``, ``i_vref_na``,
       ``i_vret_na``).
   * - R17
     - Large charges turn off the mirror-side cascode, the fold node ``fb``
       rises almost to the common source, and the slow recovery overshoots
       (case 2). At one crossing the 0.4 pC point sat 0.22 % above the line,
       less than 1.5 times inside the limit.
     - Minor
     - M12 clamps ``fb`` about 0.8 V above rest, with its well on the common
       source so that it is off at rest (``doc/notes/fold-clamp.md``).
     - Row linearity at every corner. The linearity testbench prints
       ``fold_vo_excursion_mv``, ``fold_mirror_excursion_mv`` and
       ``gain_spread_pct``. Crossings table in the datasheet.
   * - R18
     - Six testbenches held ``pd`` and ``rst`` with ideal sources.
     - Minor
     - Every logic input goes through 1 kohm, with real edges where it moves.
     - Every testbench.
   * - R19
     - Start-up took 9.0 us at the slow corner against 10 us. The filter
       bypass opened at the loop's overshoot, and the error drained through
       the vbp filter.
     - Minor
     - The bypass is held by its own timer until the loop has settled, then
       released slowly.
     - Rows startup and startup_mismatch.
   * - R20
     - A configuration of kind analog fails every row whose testbench holds a
       listed cell with no layout.
     - Serious
     - ``signoff/fbnet.toml`` lists fbnet alone, and every testbench includes
       ``benches/leaves.inc``, the netlists of all six leaves.
     - ``fbnet:spec:residual``.
   * - R21
     - With the well straps on ``vret`` the fit at the slow corner ends past
       the 42 us record, so the fault would give no value.
     - Serious
     - The pulse record runs to 60 us.
     - Fault ``well_straps_on_vret`` of ``signoff/fbnet.toml``.
   * - R22
     - The noise testbench named devices inside fbnet, which are renumbered
       once it is extracted, so ngspice would stop.
     - Serious
     - No testbench names a device or inner node of the drawn network. Rf's
       share is the total less the named blocks.
     - Row enc on the extracted network.
   * - R23
     - The extracted netlist holds neither R nor the stray as a value, so a
       closed form built from it is wrong.
     - Serious
     - The distributed-line testbench takes R, the stray and Cf from short DC
       and AC runs of the extracted network, and checks itself on a run with
       every well on ``vret``.
     - Row distributed_line, and row line_closed_form on the wells-on-``vret``
       run.
   * - R24
     - A reset test that counts unknowns only after the release passes a
       sequencer whose output register has no reset.
     - Serious
     - rst_n is driven from unknown to 0 after time zero, and each output is
       counted on its own from 1 ns after it falls.
     - Row logic_reset, and the planted output register without a reset
       (720 unknown samples).
   * - R25
     - The crossings of passives against transistors cannot be written as
       ``at`` conditions, and extra corners in the sign-off configuration
       would run every row there.
     - Minor
     - The crossings run once from ``records/mitwell-records.toml``
       (``make crossings``).
     - Crossings table in the datasheet.
   * - R26
     - The simplified flat-tip response of the unsegmented line keeps its
       slow pole at exactly 1/(Rf Cf) and misses its time constant by about
       10 %.
     - Serious
     - The two-pole, one-zero transfer still missed the line by about 1 % of
       peak, and the macro's amplifier added as much again. The comparison
       uses the line's exact admittance inside the loop of a reference run
       of the macro with an ideal R and Cf (``doc/notes/diffline-closed-form.md``).
     - Row line_closed_form of the distributed-line testbench.
   * - R27
     - With mismatch at the slow corner the pulse testbench's operating point
       failed, and the amplifier was still recovering when the charge
       arrived.
     - Serious
     - The pulse and linearity testbenches set nodesets at the rest levels,
       and their measurements fail unless ``vo`` and ``in`` rest within
       50 mV of vref and move by under 1 mV in the microsecond before the
       charge.
     - Unit tests in ``tests/pulse.test.tcl`` and
       ``tests/linearity.test.tcl``. A recorded pulse run at the slow corner
       over five mismatch samples (datasheet).

Review of the built specification
---------------------------------

With every row of the specification built, the netlists, the extracted
network and the waveforms were read again, the operating points were taken
at each corner, and cases that no testbench ran were simulated: supply steps
and supply rejection, 0 and 20 pF, a long power-down, detector leakage, the
tolerances of the testbenches and the extracted network's floating nodes.
The plan's next step, the trimmed time constant, was read for faults between
its parts. Every fix below is built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R28
     - The sinks sat 87 mV into triode at rest at the fast corner (V_DS
       0.558 V against V_dsat 0.645 V at 88 uA), and the vcn replica and the
       PMOS mirror had 22 and 39 mV. The open-loop gain at rest fell to
       69 dB at fast, 43 dB at ``vo`` = 0.65 V.
     - Serious
     - Sinks of 56 by 7 um (V_dsat 0.41 V at fast), folded cascodes of
       40 um, and a vcn generator whose foot node tracks the sinks' V_dsat
       (``doc/notes/core-sink-margins.md``). Every core device keeps at least
       56 mV at rest, and the folded cascode stays saturated at
       ``vo`` = 0.69 V at fast.
     - Row open_loop_gain (``loop.open_loop_gain_db``, at least 70 dB at
       every corner). ``make margins`` prints the margin of each device on
       the schematic (datasheet, section Operating point).
   * - R29
     - A 50 mV vdd step put about 2.6 fC into ``in`` (320 e per mV through
       the shaped chain), and vdd reached ``out`` at -20 dB from 100 kHz to
       1 MHz, through the reset gate's well, overlap and dummy channel.
     - Serious
     - The reset gate's PMOS wells and the rst level shifter run from a
       filtered rail (see R36). The remaining path, vdd ripple across the
       tail's gate, is closed by a larger vbp decoupling and a vdd shield
       under the vbp track (``doc/notes/supply-rejection.md``).
     - Rows psrr_1k, psrr_100k and psrr_1m (at most -40 dB) and
       supply_step (at most 50 e per mV) of ``benches/psrr.sp`` at every
       corner.
   * - R31
     - At reltol 1e-4 and a 10 ns step the 0.1 pC peak sat 0.18 % deeper
       than with a 1 ns step at any reltol, against a linearity limit of
       0.3 %.
     - Minor
     - The pulse testbench takes its peak from a run with a 1 ns step, and
       the linearity testbench steps by 0.5 ns.
     - ``make tolerance``: the pulse and linearity testbenches at tt and fast
       with reltol and the steps tightened tenfold (datasheet).
   * - R32
     - At 20 pF the residual from 0.3 us after the peak is 1.1 % at tt and
       1.9 % at fast, because the rise (about 370 ns) is still in the
       window.
     - Minor
     - The pulse measurement also fits from 1 us after the peak
       (``--late``).
     - Row residual_20pf (``pulse.residual_late_pct`` at 20 pF). The
       residual against detector capacitance in the datasheet.
   * - R33
     - ENC assumed a quiet reference (10 ohm and 100 nF on vref and vret),
       and the datasheet did not say so.
     - Minor
     - The datasheet gives ENC against the noise density on vref.
     - A recorded run of ``noise_vref`` in ``records/mitwell-records.toml``
       (``doc/notes/enc-shaper-circuit.md``).
   * - R34
     - The wake testbench powered down for about 5 us only, so settling was
       never shown after a long power-down.
     - Minor
     - The wake testbench can hold pd and rst high through its operating
       point (``asleep = 1``), which starts the run from the state of a long
       power-down.
     - Row settle_asleep at every corner.
   * - R35
     - The extracted network carries 50 floating conductors, about 10 fF
       each, which signoff ties off.
     - Minor
     - They are the rhigh and rppd bodies, which the kit's extraction deck
       makes nodes of their own. Removing them moves no figure, so they
       stay (``doc/notes/fbnet-floating-bodies.md``).
     - A recorded pulse run at each corner and a noise run at fast with the
       bodies removed.
   * - R36
     - Moving the reset gate's PMOS wells onto ``in`` adds about 90 fF from
       rstb, and onto ``vo`` forward-biases the drain at 0.5 pC.
     - Serious
     - The wells stay off the signal nodes. They and the rst level shifter
       run from a 10 Mohm and 10 pF filter from vdd, shorted by a PMOS
       bypass while rst is asserted and for about 0.5 us after the release.
     - The psrr rows, and settle, ready_error and their mismatch rows at
       every corner.
   * - R40
     - A saturation-margin row read device by device would lose its values
       once the core is drawn, and ngspice would stop.
     - Serious
     - The row that must survive drawing is the open-loop gain from the
       loop testbench's ports. The margins are a make target on the
       schematic, and the noise breakdown names schematic blocks only. The
       fold nodes that the linearity testbench saves are labelled fa and fb
       in the drawn core's top cell, and so are cs, pa, pb, db, vo and the
       bias lines. The startup testbench still reads the reference's device
       current, which holds while the bias is a schematic.
     - Row open_loop_gain at every corner; row linearity with the core
       extracted.
   * - R30
     - Over the corners tau runs from 2.9 to 7.6 us, so no user's
       pole-zero cancellation can follow it, and at fast the short line
       takes 340 of the 415 e of ENC.
     - Serious
     - A 5-bit trim of the line and the divider (R37), with level shifters
       on the quiet rail. The pulse, linearity, noise and psrr testbenches
       and the model bench calibrate themselves with one search on ``|H|`` at
       10 Hz and 31.83 kHz and run at the code nearest 5 us. Closed line
       switches are 1 um wide, because a 10 um switch's gate charge left
       2 % of residual at code 16 (``doc/notes/trim-bypass-gate.md``). A
       bypassed section still adds its own noise
       (``doc/notes/trim-bypassed-noise.md``).
     - Rows tau_calibrated and tau_calibrated_mismatch (4.75 to 5.25 us),
       residual_codes, and the locked enc row at every corner; the stretch
       row enc_goal (380 e). Unit tests of the search in
       ``tests/calibration.test.tcl``.
   * - R37
     - A 4-bit trim steps by 10.7 % at the bottom of its range, and the
       locked corners land on its end codes.
     - Serious
     - 5 bits: a fixed part of 32 pieces (6.2 Mohm at tt) and sections of
       32, 16, 8, 4 and 2 pieces, so a code step is 1/16 of the fixed
       part and the range spans 2.94 to 1. The corners calibrate to codes
       10 (tt), 1 (slow) and 28 (fast); code 0 at slow lies 5.7 % under
       5 us and code 31 at fast 7.4 % over it (``make tau-codes``). The
       calibration search ends the run with an error on a trial with no
       decay (``doc/notes/calibration-op.md``).
     - Rows tau_calibrated and tau_calibrated_mismatch. ``make tau-codes``
       and ``make tau-sweep`` (recorded in the datasheet).
   * - R38
     - A trim fault checked at codes at which the swapped bits are equal
       passes, and the slow corner's longest code outruns a 60 us record.
     - Serious
     - The fault drives the most significant section's divider switch from
       the least significant bit. The row's codes are 24, 6 and 21 (11000,
       00110, 10101), at which every pair of bits differs, and the pulse
       record grows to 2 us plus 8.5 times the code's decay (106 us for
       code 24 at slow).
     - Row residual_codes and the fault trim_divider_on_lsb on it.
   * - R39
     - A calibrated code leaves a bypassed section's body mid-line when the
       wells are tied to vret, and the line comparison would miss its 0.5 %.
     - Serious
     - Sections most significant nearest ``in``. The distributed-line
       testbench runs at code 0, every section bypassed, so the bypassed
       sections and their switches sit at ``in`` and the line in use is the
       uniform fixed part. Its unsegmented run also moves the wiring
       coupling from the rhigh terminals to the wells and divider nodes onto
       ``vret``, which at code 31 had left 0.36 to 0.51 % of peak
       (``doc/notes/diffline-tied-bodies.md``).
     - Row line_closed_form at code 0 (0.071 to 0.122 % in the sign-off
       run).

Review of the plan for the amplifier drawn
------------------------------------------

Before the core, the buffer and the reset switch were drawn, the plan for
drawing them was read against the landed design for faults between the parts,
and the weight of a coupling onto ``in`` was measured on the landed netlists at
fast.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R41
     - The trim's off switches had their gates at the level shifters' high
       rail, vdd. The largest section's bypass switch puts its gate overlap
       from vdd onto ``in``, and the divider switches' off gates move the
       divider nodes, which the wells carry into the line: with 150 fF from
       vdd onto one divider node psrr_1m at fast read -41.9 dB at w1,
       -39.9 dB at w2 and -38.1 dB at w4.
     - Serious
     - The tau level shifters run from ``vdd_quiet``, the reset gate's
       filtered rail, whose ripple at 1 MHz is 0.0012 of vdd's. The psrr
       testbench calibrates like the pulse testbench.
     - The psrr rows at the calibrated code at every corner.
   * - R42
     - A budget of 1 fF from vdd-like nets onto ``in`` was the whole margin
       of psrr_1m at fast (0.5 fF took it from -42.4 to -41.4 dB, 2 fF to
       -38.9 dB), counted ``vdd_quiet`` at full weight and left pdhb out.
     - Serious
     - The budget is the sum over nets of the capacitance to ``in`` times
       the net's ripple at 1 MHz relative to vdd, at most 0.25 fF. psrr_1m
       is also a row with vdd at 3.0 V, the worst point of the supply range
       at fast. The core's layout fault runs vbp beside ``in`` without its
       shield.
     - ``make budget`` (weights from the psrr testbench at fast on the
       extracted macro, recorded in the datasheet); rows psrr_1m and
       psrr_1m_3v0 at every corner, and the stretch rows psrr_1m_margin and
       psrr_1m_3v0_margin at fast (at most -41 dB); the fault
       vbp_beside_in in ``signoff/core.toml``.
   * - R43
     - Block configurations whose rows their drawing cannot move (the
       buffer's residual, the reset switch's supply step, the core's phase
       margin) would pass while mitwell fails psrr_1m.
     - Serious
     - core and rstsw each carry psrr_1m; the buffer carries the gain row,
       which moves one for one with the follower's loss.
     - ``signoff/core.toml``, ``signoff/rstsw.toml`` and
       ``signoff/buffer.toml``, each run by ``.ci/run``.
   * - R44
     - The noise testbench grouped the noise by device names; a drawn block
       renumbers its devices, the named vectors go missing and the enc rows
       lose their value at every corner.
     - Serious
     - The sign-off noise testbench prints the totals only. The breakdown
       by block is ``benches/noise_blocks.sp``, run on the schematic by
       ``make noise-blocks``.
     - Rows enc at every corner with core, buffer and rstsw extracted;
       ``make noise-blocks`` recorded in the datasheet; test
       noise_totals_only_name_no_rest.
   * - R45
     - The psrr rows read 1 kHz, 100 kHz and 1 MHz only, while vdd to
       ``out`` peaks between 3 and 10 MHz at fast.
     - Minor
     - The psrr testbench prints the worst vdd to ``out`` from 1 kHz to
       10 MHz (``psrr_worst_db``) and its frequency (``psrr_worst_hz``);
       the datasheet plots the curve at the three corners.
     - The psrr testbench's printed figures in the sign-off run.
   * - R46
     - At slow process and 85 C, bypassed sections at ``in`` add their
       thermal noise through their bodies: 407 e rms.
     - Serious
     - Series switches cut bypassed sections off the line; ties hold them
       at their wells.
     - Row enc_hot.
