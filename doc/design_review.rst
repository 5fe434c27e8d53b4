Design review
=============

The plan was reviewed before any design work, a second time before the first transistors, once more after the first LNTA landed, and again after the first cut of every block. The table "Found in simulation" holds a case that the receiver's own simulation found. Each table keeps the failing case, its severity, the fix, and the test or run that covers it. The last column says whether that test exists now.

First review
------------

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
     - Gates AC-coupled through cap_cmim and biased from vsw, a replica of the TIA input level plus a switch threshold.
     - lo bench ron_ohm and vox_max_v at every corner; rx at slow (both exist)
   * - R2
     - The cross-connected aux path is positive feedback for each TIA pair's common mode and oscillates near 135 MHz without control.
     - blocks binding rows
     - Common-mode control inverters (two self-connected, two cross-coupled) on each TIA pair.
     - stab bench cm_loop_gain_db and aux_pm_deg, with x unloaded in common mode; startup bench settle_ns on each pair's output common mode (both exist)
   * - R3
     - With a loop gain of 1.5 the cancellation misses 6 dB even at tt once the high-pass phase, CF, finite TIA gain and the mixer admittance are counted.
     - blocks binding rows
     - L(80 MHz) of 3 to 3.5 at tt from the full expression.
     - loop bench loop_gain_80 and suppression_db; rx cancel_db (both exist)
   * - R4
     - Self-biased inverters lose most of their current at slow, so the LNTA's Rin and every gm collapse.
     - blocks binding rows
     - A constant-gm reference sets each amplifying inverter through a split gate.
     - bias bench gmr and iref_ua at every corner; rx s11 and gain at slow (both exist)
   * - R5
     - CI corners that paired the passives with temperature hid the high-pass corner's spread.
     - risks binding rows
     - Slow takes bcs passives and fast wcs, giving RC of 0.66 and 1.48 of typical.
     - every CI run of rx and loop (exists)
   * - R6
     - A static divider cannot toggle at 3.2 GHz at ss.
     - risks binding rows
     - Johnson counter of TSPC flip-flops.
     - lo bench at slow (exists); ss, 1.08 V, 85 °C in make crossings (run, 800 MHz and a 42 ps gap)
   * - R7
     - High-pass code switches at half-supply channel are off at slow.
     - risks binding rows
     - First shunt resistor to vss, so the code switches see 0 V.
     - make capcodes, the loop bench at each cap_code at slow (run: 2.9 to 8.3 dB, rising with the code)
   * - R8
     - compression_db and inband_loss_db go negative when the gain rises, and i(vdd) is negative.
     - false fail of a binding row
     - Both in as_printed; idd_ma printed positive.
     - pytest: a 0.3 dB expansion prints −0.3, a known supply current prints positive (exists)
   * - R9
     - bb_qp on y1 puts the wanted tone at −20 MHz.
     - minor
     - bb_qp is y3 and bb_qn is y1.
     - pytest with a swapped I/Q sign (exists); rx gain at tt (exists)
   * - R10
     - The startup bench, not rx, is the longest run.
     - minor
     - None needed.
     - CI wall time in the design notes

Second review
-------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R11
     - A plain self-connected common-mode control inverter splits the supply between its two Vgs. At ss, 1.08 V and −20 °C each device sits below threshold and its gm drops about tenfold, while the reference raises the aux gm, so the common-mode loop gain rises well above 1.
     - blocks binding rows
     - The four control inverters of each TIA are split-gate stages whose pMOS current is mirrored from the reference, like the amplifiers.
     - stab bench cm_loop_gain_db and aux_pm_deg at slow (exists); ff, 1.32 V, −20 °C in make crossings (run, −7.8 dB and 61°)
   * - R12
     - An AC-coupled switch gate biased near the channel level plus a threshold conducts from about a quarter of its driver's swing. A zero gap at half supply then still lets two switches conduct together.
     - false pass of a binding row
     - The lo bench also measures the gap between successive switch gates at their turn-on level, overlap negative, and prints the smaller gap as gap_ps.
     - lo bench gap_ps at every corner; the planted fault lo_decoder_swap, caught by lo_nonoverlap (both exist)
   * - R13
     - A 100 ns supply ramp injects enough current through supply capacitance to start the reference by itself, so the start-up bench can pass with a start-up circuit that does not work from a real, slow supply.
     - false pass of a binding row
     - The bias block alone is ramped over 1 ms with no clock from zero current, and its current is held to the correct operating point by a row of our own.
     - bias bench iref_ua, row bias_slow_ramp (exists)

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R14
     - The LNTA's 1.9 pF input coupling cap is 105 Ω at 800 MHz in series with the 50 Ω match, so S11 stayed near −5.6 dB.
     - blocks binding rows
     - rf_in is DC-coupled to the nMOS gate and the application places the DC block. The inverter was widened to gm/ID 10 for about 100 mS.
     - rx s11_820_db, s11_880_db and gain_db at every corner (exists)
   * - R15
     - The 20 kΩ pMOS gate feed was drawn in rsil, 1.4 mm of it.
     - minor
     - Feeds and bias resistors use rppd or rhigh; rsil stays where gm·R tracking matters.
     - a search for rsil in every file in spice/, which finds it only in the reference, rsh, RF and the high-pass
   * - R16
     - The README's figures came from a hand run that the project did not hold.
     - minor
     - Every README figure comes from a bench in the project and names it.
     - README table against the benches

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R17
     - The rx record started at 50 ns, before a ring near 9 MHz had died out at fast, so the wanted tone read about 0.3 dB off its settled level.
     - false figures of binding rows
     - Each rx transient settles for 150 ns, about five time constants of the slowest mode at fast, before a 50 ns coherent record.
     - one 450 ns rx run per corner in the design notes; rx at every corner (both exist)
   * - R18
     - The startup bench banded the mirror diodes, vsw, rf_in and the output common modes, but not the split gates that set each amplifier's current, and a node that left its band again before the end of the record still passed.
     - false pass of a binding row
     - Every split gate (LNTA, the four aux stages, every TIA amplifier and control stage) is banded on its mean over an LO period, against its mean over the last period, and a node still drifting at the end of the record never settles.
     - startup bench settle_ns at every corner (exists)
   * - R19
     - rf_in self-biases through the application's DC block, and start-up held only for the bench's 1 nF.
     - risks a binding row
     - The DC block is specified as 100 to 470 pF, and the startup bench runs 470 pF.
     - startup bench; README port table (both exist)
   * - R20
     - With the LO stopped the quad leaves x unloaded in differential mode, and the aux loop's differential margin falls below 45°.
     - risk at a mode change
     - The stab bench prints the case as aux_lo_stopped_pm_deg (33 to 44° on the extracted core). No change to the circuit was tried. The configuration register holds aux_en low after reset until eight LO cycles have passed, and the datasheet asks for aux off before the LO is stopped.
     - stab bench aux_lo_stopped_pm_deg at every corner, the Icarus reset test (aux_en after 3, 7, 8 and 16 LO cycles) and the register's Verilator bench (all exist)
   * - R21
     - The lo bench set vsw and the channel level from lines fitted on vdd, about 0.1 V off at slow.
     - false figure
     - The lo bench instantiates the bias block, the LNTA, the core and both TIAs, so vsw and the channel level are the circuit's own. Ron is read from a DC current fed into rf_mix.
     - lo bench ron_ohm, vsw_v and vch_v at every corner (exists)
   * - R22
     - The TIAs draw 6.3 mA against the plan's 5 mA.
     - minor
     - The budget follows the circuit; the datasheet will give the current by block.
     - rx idd_ma; make currents, the datasheet's current by block (both exist)
   * - R23
     - The high-pass corner was ambiguous: its −3 dB point lies near three times its natural frequency.
     - ambiguity
     - The corner is the natural frequency, where the phase of the transadmittance crosses +90°, held between 20 and 80 MHz on the extracted core.
     - aux_path bench corner_mhz in the core's sign-off, extracted, at every corner (exists)
   * - R24
     - The high-pass shunts were written with nine bends, which the kit's rsil cell cannot draw.
     - blocks the drawn core
     - Each shunt is a string of straight rsil segments in schematic and layout, within 0.1% of the old values.
     - lvs of the core; aux_path bench (both exist)
   * - R25
     - The loop and stab benches fed the bias pins from ideal 50 µA sources, so the mismatch row left out the reference and its mirrors.
     - risk to a binding row
     - Both benches instantiate the bias block, with the LNTA as the load of its LNTA output.
     - loop bench mismatch row at slow, stab bench at every corner (both exist)

Found in simulation
-------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The stab bench fed each x through 300 Ω to an AC ground in common mode too, and read the margin only at the unity crossings. It gave the common-mode aux loop 75° while the receiver oscillated at 140 MHz at tt and 70 MHz at fast, because the switch quad leaves x almost unloaded in common mode.
     - false pass of a binding row
     - Common-mode loops are probed with x unloaded, a loop with T outside −1 on the negative real axis prints a negative margin, and the TIA has common-mode control at its inputs as well as its outputs.
     - stab bench aux_pm_deg and cm_loop_gain_db at every corner (exists)

Review of the finished specification
------------------------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R26
     - The noise bench referred the frozen-phase baseband noise through the RF current into a switch frozen on, which sees the 820 MHz impedance of x0 and not the up-converted baseband impedance of the running mixer. Its implied conversion gain was 22.6 dB at tt against the rx bench's 26.28 dB, so the figure was about 4.8 dB pessimistic, and it would have passed the stretch row falsely with a stronger TIA.
     - false figure of a stretch row
     - The frozen-phase .noise gives only the noise current at the I input pair. It is referred with the baseband current per volt of source EMF, the conversion gain over the baseband transimpedance, both taken from transients with the LO running.
     - noise bench (isaro.noise), which prints gain_db from its own running transient beside gain_implied_db, the gain that the referral implies through the frozen pair's transimpedance (exists)
   * - R27
     - The register enables the aux path after eight LO cycles on lo_clk, but isaro_rx has no LO output pin, so an application built as delivered never enables the cancellation.
     - breaks the main function in the application
     - lo_gen and isaro_rx have an output lo_mon, q1 buffered through two inverters, with the same first inverter on q1b, q2 and q2b so the decoders see equal loads. Every bench that holds the LO generator loads lo_mon with the routed register's clock input (benches/reg_clk.spice).
     - lo bench (mon_duty, mon_high_ps, mon_low_ps, mon_tr_ps, mon_tf_ps, with lo_nonoverlap met), rx bench with lo_mon loaded, and the register's benches driven with the monitor's high and low times (exists)
   * - R28
     - The flow constrains lo_clk as a 50% clock of 1.25 ns, while lo0 is a 25% pulse, so the minimum-pulse-width check passes on a wrong waveform.
     - false pass of the flow rows
     - lo_clk is constrained with the monitor's shortest high time (569 ps at slow in the lo bench, extracted) and its slowest edge (0.11 ns). With a 192 ps pulse the same check gives −0.032 ns at the slow Liberty corner.
     - flow bench, which prints pulse_width_slack_ns, held by the row flow_pulse_width (exists)
   * - R29
     - The divider's TSPC flip-flops are dynamic. A stopped clock lets their nodes leak to mid-rail and the drive move to another phase, and the receiver's operating point needs a nodeset of the divider.
     - risk at a mode change
     - Each dynamic node (f1a, f1b, f1o and those of flip-flop 2) has a keeper made of a small switch in series with a long device, about 1 µA, so the nodes hold against leakage and the counter's timing is kept. The receiver's operating point converges with no nodeset.
     - lo_stop bench, eight copies stopped high and low in every counter state for 2 µs, with rows on phase changes and current (exists)
   * - R30
     - The model's gain at 20 MHz was about 1 dB below the transistors', and its in-band change with the aux on was +1.35 dB against +0.24 dB, so the datasheet's gain curve was wrong where the wanted signal lies.
     - false figure of a datasheet curve
     - The core deck drives each output pair in antiphase, as the receiver does, because single-ended drive swung the shared vb node and the fit folded that into R2. The high-pass fit carries the aux pMOS gate branch and the code switch in series with C1, and each TIA pair is fitted as a two-port with direct, capacitive and lagged parts.
     - model bench, which prints the model's 20 MHz gain and in-band change beside the transistors' (exists)
   * - R31
     - CI did not fit its time-outs on a slower machine of the same kind: each 200 ns receiver transient took 12 to 18 minutes there, and the rx bench timed out at 40 minutes.
     - blocks landing
     - The receiver transients (rx, the model bench's blocker runs and the noise bench's running deck) run at reltol 1e-3, which halves their CPU time and moves every figure by less than 0.05 dB. A larger step limit did not help, and the 150 ns of settling stay, because the aux-on run at fast still carries low-frequency components at 125 ns. Each bench's minutes are three times its run under CI's own load, and patience = 3 triples them for a slower machine of the same kind, where the benches ran two to three times longer.
     - CI wall time and each bench's run time in the design notes, from a clean clone (exists)
   * - R32
     - The documents quoted the one-phase aux_path corner as the receiver's; with a pair in antiphase, vb stays still and the corner is higher.
     - misleading datasheet text
     - Label says one phase alone; text quotes the specified band.
     - none, documents only
