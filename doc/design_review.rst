Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding below was worked out on a concrete failing case, and the plan was changed as its fix says. No limit of the specification was eased. The last column names the test or run that covers the finding. Where that test belongs to the corner work and does not exist yet, the row says so, and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 605 MHz tone with lo_p high in quarter p gives v_Q = -1.8 A sin, so the phasor sum V_I + jV_Q is zero and the gain reads about 40 dB low.
     - high
     - The vector is the DFT of v(t) = v_I + j v_Q, and the element bench's tone is 595 MHz, which appears at +5 MHz.
     - tests/test_measure.py (v_Q = -sin and +sin cases), element bench
   * - R2
     - With mixer R_on = R_o/10, a code of magnitude 1 leaves each LNA loaded by its switch alone, R_in rises to about 190 ohm and S11 to about -5 dB.
     - high
     - Mixer switch near 1 kohm, a 2 kohm bias resistor on the mixer node as a code-independent share of the LNA load, and S11 measured at all fourteen phase-bench segments.
     - phase bench s11_db at every segment and corner
   * - R3
     - A 40 pF series capacitor inside the element turns the LNA input by 2.2 degrees between codes, about 0.8 degree RMS on the outer ring.
     - high
     - rf_in is the joined LNA inputs. The pad's DC block is outside the element, modelled in every bench by a 60 pF cap_mim_m3_1.
     - phase bench superposition gate (0.3 degree, 0.05 dB) at every corner
   * - R4
     - A flop's clock-to-Q moves 0.45 ns from ff to ss, so four elements can leave reset half an LO period apart and one vector is inverted.
     - high
     - One lo_sync per chip retimes lo_run on the bench clock, and each clock_gen captures it one bench period later.
     - Four-instance clock_gen test at ss_cold and ff_hot (corner work, not built yet, in signoff/pending)
   * - R5
     - One crossbar subcircuit for every group gives weights w/(1 + w R_x/R_s), 2.6 degrees RMS at R_x/R_s = 0.04.
     - high
     - The crossbar instance of weight w has switches w times as wide (5, 10, 20 and 40 um), and the group lines are scaled with it.
     - phase bench phase_error at every corner; crossbar widths in circuits/crossbar.sp (weight parameter)
   * - R6
     - A 5 MHz phase tone needs 200 ns windows, 3.6 to 3.9 us a run and 500 to 750 core-minutes in all.
     - medium
     - Phase tone at 550 MHz with one 20 ns window a segment, about 1.4 us a run.
     - CPU time of each bench at tt in the datasheet; the budget closure belongs to the corner work
   * - R7
     - A least-squares fit over all 256 codes lets the inner codes move the outer-ring reference, 1.16 against 0.87 degree.
     - medium
     - Phase error uses arg a from the circular mean over the 60 outer-ring codes; the 256-code fit gives only |a| for the gain error.
     - tests/test_measure.py (grid with known scale, rotation and pattern, codes in two orders)
   * - R8
     - An ngspice port keeps its 50 ohm at DC and pulls a slice output near 0.85 V to 60 mV.
     - medium
     - Both ports through 1 uF bench DC blocks, and the bench gives no figure unless port 2 draws under 1 uA of DC current.
     - stability bench at every corner
   * - R9
     - LO edges couple 2 to 6 mV onto each baseband node, so the raw vector never stays inside the 1 dB band.
     - medium
     - The wake-up vector is the running mean over exactly four LO periods, and the tone is at -30 dBm.
     - wakeup bench at every corner; tests/test_measure.py
   * - R10
     - Switches sized for R_on below R_o/10 put 0.47 pF on each LO phase, clock generation of 8 to 9.5 mW, and the element over 20 mW.
     - medium
     - Smaller mixer switches (1 um, about 0.2 pF a phase with the line) and about 6 mA in the LNAs.
     - power bench; the power breakdown by block belongs to the corner work
   * - R11
     - The controller as kit cells adds about 1,400 transistors to about 420 and slows every time step by about 4.3.
     - medium
     - The controller runs in d_cosim (Icarus) with 100 ps bridge edges into kit inverters; its gate-level timing goes to the flow.
     - wakeup bench and its recorded CPU time
   * - R12
     - Found in design: self-biased inverters drew 1.9, 5.5 and 9.9 mA at ss_cold, tt and ff_hot, so gm and with it R_in moved by a factor of 2.5.
     - high
     - Each pfet gate is AC-coupled from the input and mirrored from a constant-gm reference (lna_bias), which adds one block and the port vbp to the LNA.
     - phase bench s11_db and startup bench at every corner; the change was reviewed as below

Review of the LNA bias change
-----------------------------

The change of R12 was reviewed by a reviewer who had only the specification, the plan and a description of the change, and who worked by hand calculation. Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Finding
     - Failing case
     - Severity
     - Disposition
   * - B1
     - The 2 kohm resistor on each mixer node loads the LNA, so at ss_cold the LNA gain falls to about 2.4 dB and the conversion gain to about 7.5 dB, and R_in reaches about 79 ohm at a code of magnitude 1.
     - medium
     - The case assumed that the quoted R_in figures left the resistor out. They include it, and the element bench gives 11.65 dB of conversion gain at ss_cold. R_in over all fourteen codes is judged by the phase bench, whose rows are pending.
   * - B2
     - vbp has no decoupling, so the reference noise reaches all fifteen pfet gates in phase through the 10 kohm gate resistors. This explains the noise estimate rising from 6.96 to 7.96 dB when those resistors went from 20 to 10 kohm.
     - medium
     - Accepted. A decoupling cap on vbp goes in with the corner work. The noise row is met, with 1 dB of margin.
   * - B3
     - The core is clamped to 0 V in power-down, so at release it climbs to its operating point without the start-up circuit. The zero-current state that the start-up circuit is for is never reached by any bench.
     - medium
     - Accepted. A start-up case of lna_bias from its zero-current state (and from a supply ramp with pd low) is not built yet and stands in signoff/pending.
   * - B4
     - The corner figures quoted for the change were taken with the earlier 3 kohm core resistor.
     - low
     - The sign-off run re-measures every row with the 3.3 kohm resistor.
   * - B5
     - The plan's block table and ports do not carry lna_bias and vbp, and rf_in now sits near 0.8 V, not vdd/2.
     - low
     - The plan is not edited here. The circuits, the README's block diagram and this table carry the change, and every bench that holds the LNAs also holds lna_bias.
