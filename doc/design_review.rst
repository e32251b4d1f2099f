Design review
=============

Before any design work the plan was checked against the specification alone,
by working concrete cases through it: headroom, range, stability and start-up
at the worst corner, the logic's sequences and the run times. Only faults
with a failing case were kept. The table gives each one, its fix, and the
testbench or run that now covers it. Where that run is not built yet, the item
stands in ``signoff/pending``.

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
     - Row model_gain, pending until the model is built.
   * - R5
     - One rhigh piece drawn off its well grounds 10 fF mid-line and moves
       nothing in the fit window, so no row fails.
     - Serious
     - The layout fault ties the well straps to the vret end of the divider.
     - Layout fault on the drawn feedback network, pending until it is drawn.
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
     - A recorded run of the pulse testbench, pending until the feedback
       network is drawn.
   * - R13
     - At 3.6 V some hv gates see more than the kit's 3.3 V rating.
     - Minor
     - None needed for the rows. The datasheet lists the devices.
     - Datasheet, section on gate stress.
