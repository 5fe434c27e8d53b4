Design review
=============

The plan was reviewed before any design work. The table keeps each failing case, its severity, the fix, and the test or run that covers it. None of the covering benches exists yet, so each one is marked planned.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Mixer switch gates driven only to vdd have no overdrive at slow (Vgs 0.54 V against a threshold near 0.67 V), so Ron is kilohms.
     - blocks binding rows
     - Gates AC-coupled through cap_cmim and biased at the TIA input level plus a switch threshold.
     - lo bench switch Ron at slow and at ss, 1.08 V, 85 °C; rx at slow (planned)
   * - R2
     - The cross-connected aux path is positive feedback for each TIA pair's common mode and oscillates near 135 MHz without control.
     - blocks binding rows
     - Common-mode control inverters (two self-connected, two cross-coupled) on each TIA pair, common-mode loop gain at most 0.5 where its phase crosses 0°.
     - stab bench cm_loop_gain_db and aux_pm_deg; startup bench output common mode (planned)
   * - R3
     - With a loop gain of 1.5 the cancellation misses 6 dB even at tt once the high-pass phase, CF, finite TIA gain and the mixer admittance are counted.
     - blocks binding rows
     - L(80 MHz) of 3 to 3.5 at tt from the full expression.
     - loop bench loop_gain_80 and suppression_db; rx cancel_db (planned)
   * - R4
     - Self-biased inverters lose most of their current at slow, so the LNTA's Rin and every gm collapse.
     - blocks binding rows
     - A constant-gm reference sets each amplifying inverter through a split gate.
     - operating-point print at every corner; startup (planned). The LNTA first cut already takes its pMOS gate from a mirror.
   * - R5
     - CI corners that paired the passives with temperature hid the high-pass corner's spread.
     - risks binding rows
     - Slow takes bcs passives and fast wcs, giving RC of 0.66 and 1.48 of typical.
     - every CI run of rx and loop (planned)
   * - R6
     - A static divider cannot toggle at 3.2 GHz at ss.
     - risks binding rows
     - Johnson counter of TSPC flip-flops.
     - lo bench at slow and at ss, 1.08 V, 85 °C (planned)
   * - R7
     - High-pass code switches at half-supply channel are off at slow.
     - risks binding rows
     - First shunt resistor to vss, so the code switches see 0 V.
     - loop bench at each cap_code at slow (planned)
   * - R8
     - compression_db and inband_loss_db go negative when the gain rises, and i(vdd) is negative.
     - false fail of a binding row
     - Both in as_printed; idd_ma printed positive.
     - pytest: a 0.3 dB expansion prints −0.3, a known supply current prints positive (exists)
   * - R9
     - bb_qp on y1 puts the wanted tone at −20 MHz.
     - minor
     - bb_qp is y3 and bb_qn is y1.
     - pytest with a swapped I/Q sign (exists); rx gain at tt (planned)
   * - R10
     - The startup bench, not rx, is the longest run.
     - minor
     - None needed.
     - CI wall time at each landing (not recorded yet)

A second reading of the plan found three more cases. None has been simulated yet, and each stands on the pending list.

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - rule for the part
     - state
   * - C1
     - Plain self-connected common-mode control inverters sit below threshold at slow and lose about ten times their gm, while the reference raises the aux gm.
     - Build the control inverters as split-gate stages biased from the constant-gm reference.
     - not built yet
   * - C2
     - With AC-coupled gates a switch conducts from about a quarter of the swing, so a zero gap at half supply still overlaps at the gates.
     - The lo bench also measures the gap between the switch-gate threshold crossings and prints the smaller gap as gap_ps.
     - not built yet
   * - C3
     - A fast supply ramp with the clock running can start a reference whose start-up circuit does not work from a slow ramp.
     - Add a run of the bias block alone from a slow ramp with no clock at each corner, with bands around the correct operating point.
     - not built yet
