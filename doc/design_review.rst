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
     - lo_align bench and the project's row lo_alignment (at most 10 ps at ss_cold and ff_hot): four clock_gen on one lo_sync, taps 20 ps apart, lo_run stepped over a bench period in 25 ps steps
   * - R5
     - One crossbar subcircuit for every group gives weights w/(1 + w R_x/R_s), 2.6 degrees RMS at R_x/R_s = 0.04.
     - high
     - The crossbar instance of weight w has switches w times as wide (5, 10, 20 and 40 um), and the group lines are scaled with it.
     - phase bench phase_error at every corner; crossbar widths in circuits/crossbar.sp (weight parameter)
   * - R6
     - A 5 MHz phase tone needs 200 ns windows, 3.6 to 3.9 us a run and 500 to 750 core-minutes in all.
     - medium
     - Phase tone at 550 MHz with one 20 ns window a segment, about 1.4 us a run.
     - each bench's time at tt and the CI wall time in the README; the phase tone has since moved into the passband (R15), 12.5 MHz below the LO, with 20 ns windows fitted over whole LO periods in 80 ns segments, 1.15 us a run
   * - R7
     - A least-squares fit over all 256 codes lets the inner codes move the outer-ring reference, 1.16 against 0.87 degree.
     - medium
     - Phase error uses arg a from the circular mean over the 60 outer-ring codes; the 256-code fit gives only the magnitude of a for the gain error.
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
     - Accepted. A 3 pF bypass from vbp to vdd went in with R23 below.
   * - B3
     - The core is clamped to 0 V in power-down, so at release it climbs to its operating point without the start-up circuit. The zero-current state that the start-up circuit is for is never reached by any bench.
     - medium
     - Accepted. The bias_startup bench starts lna_bias with the slice array from the zero-current state of the core (vbn at 0 V, vbc and vbp at vdd) and from a 1 us supply ramp with every node at 0 V and pd low, and its figure is the time until rf_in, one LNA output, vbp and vbn stay within 10 mV of the operating point. The project's row bias_startup holds it to 1 us, since power-up is not on the wake path. Single runs with signoff sim read 135, 212 and 87 ns at tt, ss_cold and ff_hot, the zero-current case being the slower, because vbp starts at vdd and comes down through the output diode.
   * - B4
     - The corner figures quoted for the change were taken with the earlier 3 kohm core resistor.
     - low
     - The sign-off run re-measures every row with the 3.3 kohm resistor.
   * - B5
     - The plan's block table and ports do not carry lna_bias and vbp, and rf_in now sits near 0.8 V, not vdd/2.
     - low
     - The plan is not edited here. The circuits, the README's block diagram and this table carry the change, and every bench that holds the LNAs also holds lna_bias.

Review of the first cut
-----------------------

The first cut of the whole element was read and run at tt in short diagnostic transients. Each finding below has a failing case from those runs and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - Gain and phase were divided by the rf_in phasor, so with R_in of 35 ohm the port-referred gain was 1.7 dB lower than printed, and R_in moving with code left the constellation.
     - high
     - Every gain and phase figure is the baseband phasor over half the source EMF, which the decks record as the node emf behind the 50 ohm.
     - tests/test_measure.py (rf_in at 35/85 of the EMF reads 0 dB, where the rf_in reference would read 1.69 dB); element and phase benches
   * - R14
     - At tt, in band, on the port reference, code 0x80 (abs C = 1) and code 0x00 (abs C = 15) differ by 1.06 dB and -3.4 degrees in V/C. The response goes as C (1 + beta abs(C)^2), which the thirteen-segment superposition turns into 5.66 degrees RMS and a 1.77 degree gate miss in the in-band phase bench at tt.
     - high
     - Not fixed yet. An isolation buffer in each slice takes the step to 0.067 dB and 0.13 degree or less at every corner, but its review below found that it makes third-order products that spoil the gate and that its output starts up too slowly, so it is not built. A later attempt with less LNA gain and a degenerated, self-biased buffer answers both on the schematic (0.115% of product and 93 ns of start-up at ss_cold, steps of 0.033 dB and 0.23 degree or less) but has not been reviewed or run on the phase bench. The phase rows and the project's agreement rows stand in signoff/pending. Attempt 14v, a flipped voltage follower, takes the phase bench without the gate to 0.84 to 1.72 degrees RMS on the schematic, and its review (F1 to F6 below) found its follower out of headroom at ff_hot. Attempt 15d biases the follower from a replica and reads 0.366, 0.196 and 0.060 degree and 0.045, 0.076 and 0.064 dB on the gate at tt, ss_cold and ff_hot, 0.80 to 0.83 degrees RMS without it, which misses by less than the bench's own window-position spread (E3). On the extracted array of the built slice the gate reads 1.33, 1.13 and 1.30 degrees. The follower is now built (review of the buffered slice, G1 to G6): on its extracted array the gate reads 0.465, 0.188 and 0.435 degree and 0.054, 0.033 and 0.064 dB at tt, ss_cold and ff_hot (CI run of 474f42d), met at ss_cold only.
     - phase bench (superposition_phase and superposition_gain at every corner); the attempts are in the design notes on the phase superposition gate and on the slice isolation buffer
   * - R15
     - The phase tone 50 MHz from the LO sat at 2.4 times the 21 MHz pole, where the curvature of R14 reads 0.13 dB against 1.06 dB at 10 MHz.
     - medium
     - The phase tone is 10 MHz below the LO, inside the passband, and each 20 ns window of whole LO periods is fitted with the tone, its image and DC after a mean over one LO period. The first cut then reads a 1.77 degree gate miss and 5.66 degrees RMS by superposition at tt, as predicted.
     - tests/test_measure.py (tone fits with LO ripple, image, absolute time and refusals); phase bench
   * - R16
     - piquad_ctrl held one element's code, so a chip had four controllers and four lo_run outputs for one lo_sync. ORed, an element that wakes later starts its divider on an arbitrary edge, 180 degrees from the others; ANDed, one sleeping element stops the LO of the listening ones.
     - high
     - piquad_ctrl is one block a chip. One wake-up sequence drives pd and lo_run of all four elements, so they wake and sleep together, and each element keeps its own code register, decoder and break-before-make update. ready is high while all four crossbars are closed on their codes.
     - tests/rtl/piquad_ctrl_tb.sv (wake, sleep, hold count, code changes on one element and on several, reset and wake glitches in a sequence), tests/rtl/piquad_ctrl_reset_tb.sv; wakeup bench; lo_align bench (R4)
   * - R17
     - The first landing's clean-clone CI took 169 minutes and the second 117 minutes, against the 120-minute landing limit, before the drawn array, the model and the flow.
     - high
     - The element bench holds 40 ns windows of whole LO periods fitted for the 5 MHz tone (0.47 us in place of 1.18 us), the phase bench 2 ns of open crossbar in place of 10 (1.25 us in place of 1.36 us), and the wake-up record ends at 440 ns in place of 560 ns. The wake-up bench keeps the truncation tolerance of the other benches (set xtrtol=7), which ngspice otherwise lowers from 7 to 1 for XSPICE devices, and so runs at half its former cost. The planted fault reruns the shorter element bench. The clean-clone CI then took 45 minutes on 8 cores. With the drawn array, the model and the flow added, the clean-clone CI took 146 minutes with design runs alongside; the element decks then moved to KLU, about 1.6 times faster on the same time steps, and the configurations run side by side, and the landing CI took 85 minutes. The bench clock then became a smooth source, which spares the time step the breakpoints of a PULSE source at every clock edge (about 15% less a simulated nanosecond), the element and phase benches start biased from the operating point (70 ns shorter each), and lo_align moved to KLU. The clean-clone CI then took 77 minutes on an otherwise idle machine (4608 s, 507 core-minutes of ngspice analysis), under the 80 minutes asked for and over the 60 aimed at.
     - CI wall time and each bench's CPU time in the README, printed by .ci/run for every run (tools/bench_times.py, tests/test_bench_times.py)
   * - R18
     - post_wakeup.py took the last sample as final, so a drift with the 0.3 us DC time constant of the bank moved the 1 dB band unseen.
     - medium
     - The post script fails unless the four-period mean moves less than 0.1 dB and 0.5 degree over the last 100 ns of the record.
     - tests/test_measure.py (a 20% part with a 0.3 us time constant, and a 0.6 degree turn a 100 ns, both fail; a 2% part passes); wakeup bench at every corner
   * - R19
     - With the +90 and -90 selects of the 2-slice group swapped, the quadrant codes 0x55 and 0xff become 11j and -11j, so the rotation error reads 0 and the gain only drops to about 8.7 dB.
     - medium
     - The phase rows catch it. A scratch run of the phase bench at tt with those two select lines swapped reads 11.95 degrees RMS by superposition against 5.70 degrees for the same circuit unswapped, and the superposition gate is untouched (1.78 against 1.80 degrees), so phase_error and phase_error_samples fail on it once the gate holds.
     - phase bench (phase_error, phase_error_samples); the scratch run above
   * - R20
     - Ten samples averaging 4.0 degrees RMS have a median sigma of 1.1 degrees, so every sample can exceed 2.5 degrees while the sigma row passes.
     - medium
     - The project's row phase_error_samples holds phase.rms_error_deg of every one of the ten samples to 2.5 degrees.
     - signoff/piquad.toml, phase_error_samples
   * - R21
     - lo_sync had no pd, its self-biased receivers sat at their trip points when the bench clock stopped, and it ran on the unmetered control supply, so neither the power nor the power-down figure held it.
     - medium
     - lo_sync has clock_gen's supply cut and rest levels, its flops reset in power-down and every pfet is at L of 0.18 um or more. It runs from its own supply in every element bench, and the power and power-down benches add a quarter of that current to the element's. The supply cut made it 0.2 ns slower at ss_cold, so it was resized (design note on lo_sync timing).
     - power and powerdown benches; lo_align bench
   * - R22
     - post_phase.py printed s11_db only after the superposition gate, so while the gate missed, the binding S11 row was never judged.
     - medium
     - S11 of every segment and both agreement figures are printed in any case, and the project's rows superposition_phase and superposition_gain hold them to 0.3 degree and 0.05 dB at every corner. Only rms_error_deg and rms_gain_error_db wait for the gate, and the script says so when it holds them back.
     - tests/test_measure.py (gate miss prints the agreement and S11 figures alone); phase bench at every corner
   * - R23
     - The noise bench's .noise at 600 MHz gave 18.0% of the output noise from lna_bias's diode nfet xn1 and 24.7% from lna_bias in all, because vbp had no RF bypass.
     - medium
     - A 3 pF cap_mim_m3_1 from vbp to vdd takes lna_bias to 1.0%, the spot noise figure from 7.70 to 6.70 dB and the DSB estimate from 8.00 to 7.07 dB, with start-up at most 116 ns. The contributions before and after are in the design note on the bias noise bypass.
     - noise and start-up benches at every corner of their rows

Review of the slice isolation buffer
------------------------------------

The buffer of R14 was reviewed before it was built, by a reviewer who had the specification, the plan, the proposed netlists and the figures of the design note on the slice isolation buffer, and who worked by hand calculation and short runs of its own. Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Finding
     - Failing case
     - Severity
     - Disposition
   * - C1
     - With the phase bench's two -30 dBm tones and a static LO, the 580 MHz product at the mixer node is 1.50% of the tone at tt and 2.43% at ss_cold, against 0.02% in the first cut and 0.07% at the LNA output, so the buffer makes it. It lands at +20 MHz, where the 20 ns fit takes it in with a gain of 2.76, which accounts for the +0.59 dB gate reading at tt.
     - high
     - Accepted. The buffer is not built until its input swing against its overdrive comes down, aiming at 0.15% or less at ss_cold. Attempt 12 of the design note reads 0.115% at ss_cold with about 9 dB less LNA gain and a degenerated buffer.
   * - C2
     - The buffer output's DC is set only by the balance of its two devices with 2 pF on it, and at ss_cold it comes within 10 mV of final 258 to 272 ns after release. The start-up bench stores rf_in and the LNA output only, so it would not see this.
     - low
     - Accepted. The buffer output must get a defined DC level, and the start-up bench must store it and vbp, before the buffer is built. Attempt 12 biases the buffer gate from its own output and settles in 72 and 93 ns at ss_cold.
   * - C3
     - The proposed tree carries the first cut's lo_sync, without power-down, and the old bench include, so copying it over the circuits would undo R21, and its power figure was not from the project's power bench.
     - low
     - Accepted. Only lna, lna_buffer, slice and bb_bank will be taken over, and the power figure in the design note is from the project's power bench (16.4 mW at tt).
   * - C4
     - A model that takes its cubic coefficient at the LNA output, as the plan has it, would read 0.07% of third-order product where the mixer node has 1.50%, so it would overstate the IIP3 by about 13 dB.
     - medium
     - Accepted for the model. Its gain, source resistance and cubic coefficient will be taken at the mixer node of the slice.

Attempt 12 of the same design note, which answers C1 and C2 with about 9 dB less LNA gain and a degenerated, self-biased buffer, was reviewed in turn by another reviewer with the same documents, before it was built:

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Finding
     - Failing case
     - Severity
     - Disposition
   * - D1
     - The noise bench on attempt 12 reads 9.92 dB at tt against the 9 dB row (first cut 7.07 dB, attempt 3 5.79 dB). The buffer and the 3 kohm mixer-node resistor make 34.8% of the output noise at f_LO, and the LNA, with less gain and smaller devices, counts for more.
     - high
     - Accepted. Attempt 12 is not built. The next attempt must hold the noise bench beside the two-tone product, for example by giving back part of the LNA gain and linearizing the buffer another way, or by a larger mixer-node resistor.
   * - D2
     - A step bench gives a baseband pole of 17.5 MHz at tt and 13.6 MHz at ss_cold (first cut 24.3 and 18.6 MHz), below the 15 to 45 MHz budget, because the mixer-node source impedance rose to about 1.9 kohm at ss_cold with the bank left at 12.8 pF. After the phase bench's 60 ns of settling a full step leaves 0.56% at ss_cold against 0.10%, worth up to 0.05 dB or 0.3 degree at the gate.
     - medium
     - Accepted. The bank must be retuned with the slice (about 9.2 pF a node for the first cut's pole), then ff_hot checked against 45 MHz.
   * - D3
     - Scaled from C1, the 0.115% product at ss_cold alone is worth about 0.047 dB or 0.31 degree at the gate, so the 0.15% target is not enough together with D2.
     - medium
     - Accepted. The target becomes 0.05% or less at ss_cold, and the phase bench at ss_cold must run before the slice is built.
   * - D4
     - The buffer's DC loop is a feedback amplifier that the stability bench does not see, and the stability and start-up benches hold the first cut's slice and nodes.
     - low
     - Accepted. With the buffer, the stability bench takes the slice as built, the start-up bench stores the buffer output and vbp, and the buffer loop gets its own check at ss_cold and ff_hot.

Review of the flipped voltage follower
--------------------------------------

Attempt 14v of the design note, a flipped voltage follower between each LNA and its coupling cap, was reviewed before it was built by a reviewer who had the specification, the plan, the note, the scratch netlists of 14v and the rows above, and who worked with scratch runs of its own on the schematic (a loop-gain run by injection at the sink gate, two-tone, start-up and spread runs over six seeded mismatch samples, a reverse-transfer run and the power-down bench). No drawn 14v slice exists, so every drawn load in these rows is an estimate taken from the extraction of the built slice.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Finding
     - Failing case
     - Severity
     - Disposition
   * - F1
     - The follower gate sits at a fixed 0.66 to 0.68 of the supply while its drain is held near 0.82 V by the sink's gate-source voltage, so its drain-source voltage falls from 0.496 V at ss_cold to 0.336 V at tt and 0.227 V at ff_hot (saturation limit 0.179 V). At ff_hot the product at the mixer node is 0.270% (0.189 to 0.313% over six samples) against 0.015% at the LNA output, the buffer's gain falls to -4.05 dB with 2.95% sigma between slices, and the 1-slice group weight is off by 4.33% against the 2% budget. A longer divider resistor gives 0.077% at ff_hot and 0.054% at ss_cold. The phase bench on 14v misses the gain half of the gate at ff_hot by about four times (0.194 dB).
     - high
     - Accepted. 14v is not built. The follower gates must be biased from a level that tracks the sink's gate-source voltage (a shared, bypassed replica from lna_bias), and the two-tone run must hold 0.05% at all three corners and over mismatch at tt and ff_hot before the phase bench. Attempt 15d biases each follower gate from a quarter-size replica on a divider to vss and reads 0.029, 0.042 and 0.030% at tt, ss_cold and ff_hot (0.027 to 0.030% over four samples at ff_hot on its first variant), with 0.064 dB of gain miss at ff_hot on the phase bench.
   * - F2
     - At pd release the LNA output falls about 1 V and kicks the buffer gate through its 0.5 pF coupling cap, and the gate recovers through its divider of about 28 kohm. Start-up at ss_cold is 148.7 ns, 150.7 ns with 35 fF on the gate as the drawn slice would give it, and 120 to 165 ns over six samples, three of them over 150 ns. A start-up bench that also judges vbp reads 165.0 ns, lna_bias's own tail, with or without the buffer.
     - medium
     - Accepted. The gates need a much lower-resistance bias path or a precharge at release, the start-up bench keeps the buffer gate among its nodes, and the nodes that the row judges are settled before the slice is built. In attempt 15d the gate is fed through 5 kohm and settles by 133 ns at ss_cold in each of four samples, and the slowest node is rf_in (106.6 to 139.5 ns).
   * - F3
     - The follower loop, broken at the sink gate inside the array, has 61 to 87 degrees of phase margin with the mixer on, but with the mixer open and 35 fF on gate and output it has 43.4, 46.6 and 61.3 degrees at ss_cold, tt and ff_hot (36.5 degrees at ss_cold with 100 fF on the output). The stability bench, which sees the LNA port, cannot see this loop.
     - low
     - Accepted. A small compensation cap on the follower's drain node or a short output net, and the margin shown on the extracted slice.
   * - F4
     - The buffer cuts the reverse transfer from the mixer node to rf_in to 1.24 to 1.59 ohm against 112 to 133 ohm for the first cut, but the built slice's drawn couplings (4.5 fF from the mixer node and 4.1 fF from the coupling-cap node to rf_in) take it to 1.94 to 2.92 ohm and 18.3 ohm at 3.2 GHz.
     - low
     - Accepted. The mixer node and the buffer output are routed away from rf_in in the drawn slice, and the reverse transfer is checked on its extraction.
   * - F5
     - In power-down the five buffer nodes float together at 1.02 V at ff_hot and 0.81 V at ss_cold, set only by leakage. The current is fine (0.142 uA for the element at ff_hot).
     - low
     - Accepted. A pd nfet clamps the buffer gate to vss. Attempt 15d holds it at 0 V, with 0.151 uA for the element at ff_hot.
   * - F6
     - 14v's smaller LNA devices widen the LNA gain spread between slices at ss_cold to 1.25 to 2.06% sigma (first cut 0.91 to 1.35%) over six samples, and the worst group weight to 2.46% against the 2% budget. The buffer adds only 0.11 to 0.18%, and at tt 14v and the first cut are alike.
     - low
     - Accepted. The LNA keeps its gate area in the next attempt, or the spread is carried through the phase rows over the ten samples.

Findings of the drawn array and the model
-----------------------------------------

These came up while the slice array was drawn and the model bench built, each with its failing case.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Finding
     - Failing case
     - Severity
     - Disposition
   * - E1
     - S11 is read at exactly the LO frequency, where the mixers' LO feedthrough reaches rf_in in step with the match tone and cannot be told from it by frequency. On the array bench one fit read -33.6 dB where the true figure was -24.6 dB. On the phase bench at tt, with the extracted array, a second run without the match tone gives the feedthrough in each segment (0.1 to 3% of the tone at rf_in); taking it out moves single codes by up to 4.7 dB and the worst of the fourteen from -17.62 to -17.21 dB.
     - low
     - The array bench starts its tone late and takes out the fit of a tone-free window. The phase bench keeps the single run, since a second reading of each code would double its cost. With the coherent segments of R25 at tt (signoff sim, scratch runs), a run with the match tone inverted takes the feedthrough out: the worst code (0x80) reads -16.83 dB plain and -17.20 dB corrected, so the plain figure is now 0.37 dB worse, and the sign follows the feedthrough's phase against the match tone. The error is a fraction of a dB against more than 6 dB of margin to the -10 dB row.
   * - E2
     - A planted fault in the mixer's schematic never reaches the element once the array is drawn, because the element then takes the array from its extraction. The first model fault, a mixer switch on the wrong output, read a 6 dB model error on the schematic array and would have gone uncaught on the drawn one.
     - medium
     - The model fault is in the crossbar, which stays schematic: its rotation-0 switch of phase 2 drains into bb0, which the model's block runs do not see (5.97 dB of model error at tt). The fault of the swapped 8-slice selects is also caught by model_gain (2.30 dB at tt), a bench of about 5 minutes in place of the element bench.
   * - E3
     - The phase bench released pd at 5 ns and read segment 0, the baseline of every superposed code, from 162 to 182 ns, while vbp comes within 10 mV of its final value only at 165 ns at ss_cold. With pd held low from the operating point on, the same bench (signoff sim at ss_cold, extracted array) reads the agreement at ss_cold as 1.13 degree and -0.043 dB in place of the 0.62 degree and 0.027 dB of the CI run of 2026-12-19 (0.63 degree and 0.025 dB with only the bench clock changed, design note on the bench clock). A scratch reference deck of the four codes that the agreement takes (0x00, 0x01, 0x40, 0x41), each after 80 to 200 ns of settling, reads 0.79 to 1.15 degree and -0.066 to -0.009 dB at ss_cold and 1.07 to 1.38 degree and -0.081 to -0.035 dB at tt, moving with where its 20 ns window falls on the 100 ns period of the baseband tone. Fitting a ramp or a 20 MHz term as well does not take that out.
     - medium
     - The phase and element benches hold pd low from the operating point on and start their first segment at 30 ns, 70 ns earlier than before. The window-position spread is then taken out by coherent segments (R25): with 80 ns segments the phase bench on the first drawing of the extracted array at tt (signoff sim, scratch runs) reads the agreement as 1.2038 degree and -0.0408 dB with its first window at 90 ns, and 1.2035 degree and -0.0402 dB with every window moved 40 ns later, half a baseband period, so the spread is below 0.001 degree and 0.001 dB. The gate still misses at 1.20 degree there, and at 0.996 degree on the redrawn array in the CI run of 06503f9, which is the curvature of the shared input (R14) and not the windows.
   * - E4
     - The element bench fits its tone over 40 ns, a fifth of the 5 MHz baseband period, so its figure at one code leaks the products near the tone as the phase bench's did (E3). In the ladder run of the design note on the slice array layout, a ladder with every resistor at 1 uohm moved the four schematic gains by up to 0.079 dB at tt and 0.122 dB at ff_hot, and the rotation error from 0.61 to 0.29 degree at tt, while a 200 ns window (one baseband period) reads 0.040 degree and agrees within 0.012 dB over the four codes.
     - low
     - Not fixed. The gain row keeps more than 2.5 dB of margin and the function rows more than 4 degrees, so the bench's spread does not decide them; a whole baseband period a code would take the element bench from 0.40 to about 1 us. Differences of a tenth of a dB between two element runs are read with a 200 ns window in a scratch copy, as the ladder run does.

Review of the built element
---------------------------

The landed element (every block built, the slice array drawn, the model, the sequencer flow and the datasheet) was reviewed by one fresh reviewer by reading, against the specification and the plan, and its findings were checked by scratch runs at tt where a run was cheap. The rows below keep the reviewer's numbering. R26 and R28 concern the buffered slice and were closed when it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - Extraction is capacitance only, and the first drawing fed rf_in (2 um metal2, 51 ohm end to end), vdd (1.5 um metal2, 67 ohm) and vss from the left end of the 809 um array. The schematic array with those resistances as a ladder (2.98, 3.97 and 1.6 ohm a slice pitch) read 8.42 dB of gain against 11.13 dB, S11 -15.0 dB against -25.6 dB and 9.74 dB of noise figure against 7.16 dB at tt, which fails the 9 dB row.
     - high
     - The array is redrawn: rf_in on a 12 um metal5 band fed from the middle, vss on a metal3 plane and vdd on metal4 and metal5 over the device row, fed at both ends and the middle, the LO lines doubled on metal3 or metal4 and fed from the middle, and the group outputs fed from the middle slice. layout/slice_array.py solves each long line as a ladder from its drawn widths and fails when a budget of the plan's table is missed: rf_in 0.273 ohm and 0.41% slice to slice, 0.76 mV of supply drop, 0.173 ohm of largest transfer resistance, 0.705 ps of LO delay spread and 11.9 ohm of group resistance spread against 16.3 ohm.
     - make layout (its printed budget table, tests/test_line_budget.py), signoff/slice_array.toml, and a recorded ladder run at tt and ff_hot in the design note on the slice array layout: gain -0.040 dB at most, S11 0.34 dB, noise +0.028 dB and group weights 0.34% at most, against 0.1 dB, 1 dB, 0.1 dB and 0.5%
   * - R25
     - The phase bench's 82 ns segments put the windows that the agreement uses at different phases of the 100 ns beat between the phase and match tones. With code 0x00 held on the extracted first cut at tt, the project's own fit slid in 2 ns steps moves 0.145 degree and 0.015 dB peak to peak, and the best attempt on the curvature misses the 0.3 degree gate by less than that.
     - medium
     - Segments of 80 ns (2 ns open, 58 ns settling, a 20 ns window) hold 48 LO periods, 47 periods of a 587.5 MHz phase tone and 48 of the 600 MHz match tone, so every window sees every tone and every product at the same phase. post_phase.py refuses a record whose segment period is not whole periods of each tone it fits or whose windows are not spaced by it.
     - tests/test_phase.py (a synthetic record with the beat's products and a settling tail at the bank pole reads within 0.003 degree and 0.001 dB at eight window positions, where the 82 ns timing reads up to 0.128 degree and 0.040 dB; the 82 ns timing is refused), and the half-period run of E3
   * - R26
     - Extraction added 1.06 mW to the first cut (mostly the LO lines), attempt 15d of the design note on the slice isolation buffer reads 18.16 mW on the schematic, and its nine more devices a slice in one device row would take the pitch from 47.6 um to about 80 um and the LO lines with it, about 20.6 mW by hand against the 20 mW row.
     - high (estimate)
     - The built slice has one shared replica for its fifteen follower gates (in lna_bias, unbypassed, see G4), its follower in a second device row, so the pitch holds at 47.60 um, and 0.8 of the first cut's LNA devices. The clock drivers were not resized. The extracted array reads 19.56 mW at tt, LO 800 MHz: slice_array 12.61, clock_gen 5.78, lna_bias 0.87 and a quarter of lo_sync 0.31 mW (power_breakdown, scratch run), so 0.44 mW of margin.
     - the power row on the extracted buffered array; the breakdown in the datasheet
   * - R27
     - lna_bias clamped vbp to vss in power-down, so at release every pfet on vbp started at V_SG = vdd, by hand 1.5 to 2 mA a slice for 10 to 20 ns in the four elements at once, and vbp came within 10 mV of its final value only 165 ns after release at ss_cold.
     - medium
     - In power-down a weak lvt diode fed by two long pfets holds vbp at 0.32 to 0.41 V, just below its lowest operating level (0.42 V at ss_cold), and all four devices are off while the element runs. The peak supply current of lna_bias and the array at release falls from 16.6 to 14.2 mA at tt (21.5 to 19.3 mA at ff_hot), LNA start-up reads 94.1, 129.0 and 72.6 ns at tt, ss_cold and ff_hot, and power-down 0.52 uA at ff_hot (design note on the gate line rest level, signoff sim, scratch runs). A clamp to vdd removes the inrush but reads 204.8 ns at ss, 1.62 V, 85 C against the 150 ns row. vbp itself still settles 45 to 50 ns after the LNA bias at the slow corners (174.2 ns at ss_cold), which no row judges, since the LNA's own bias is what the startup row holds.
     - the startup bench, which prints peak_supply_ma and vbp_settle_ns beside settle_ns at every corner; tests/test_startup.py
   * - R28
     - The follower loop of attempt 14v, broken at the sink gate, has 61 to 87 degrees of phase margin with the mixer on, but 43.4 degrees at ss_cold with the mixer open and 35 fF on gate and output (36.5 degrees with 100 fF), and the mixer is open on every wake until lo_run. The drawn slice puts the 2 pF coupling cap's bottom plate on the node that would become the follower output.
     - medium
     - No compensation cap (G3). mix and buf are drawn with 2 to 3 um straps, away from the LO lines; the coupling cap's bottom plate is on buf, since with the mixer open the capacitances of mix and buf add in the loop either way. The extracted array reads 52.9, 51.0 and 56.1 degrees at tt, ss_cold and ff_hot with the mixer open, and 83.0, 81.6 and 86.0 degrees with one phase on.
     - the follower_loop row (at least 45 degrees, every corner, extracted)
   * - R29
     - The corners are tt, ss_cold and ff_hot. The start-up bench at ss, 1.62 V and 85 C (a scratch corner) read 137.5 ns against 124 ns at ss_cold and the 150 ns row, and the stability bench 1.060 against 1.062.
     - low
     - The start-up and stability benches are run at ss, 1.62 V, 85 C with a scratch corner whenever the bias or the slice changes, and their figures are recorded beside the sign-off corners'. With the held gate line they read 130.6 ns and 1.060, and bias_startup 233.1 ns (signoff sim, scratch runs).
     - the design note on the gate line rest level; the sign-off corners stay three

Review of the buffered slice
----------------------------

The buffered slice (a flipped voltage follower between each LNA and its coupling cap, with its current line vbq and its shared replica line vbf in lna_bias) was reviewed as built on the schematic, before it was drawn, by one fresh reviewer who had the specification, the plan, the circuit files, the design note on the slice isolation buffer and the rows above, and who worked with scratch runs of its own at tt, ss_cold, ff_hot and two scratch corners (ss, 1.62 V, 85 C and ff, 1.98 V, -20 C), with drawn capacitance estimated as added capacitors. The rows keep the reviewer's numbering. E5 was found while the slice was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The two-tone product at the mixer node misses the 0.05% aim at every corner: 0.055, 0.090 and 0.072% at tt, ss_cold and ff_hot, 0.100% at ss, 1.62 V, 85 C. At ss the follower makes it, its sink current swinging from 17.6 to 96.6 uA around 51.6 uA. Doubling the follower and replica current brings ss_cold to 0.060%, at about 2.4 mW more power.
     - high
     - Not fixed. The power row leaves about 0.4 mW, and the LNA alone reads 0.040% at ss_cold. The miss and the attempts are recorded in the design note on the slice isolation buffer; the phase rows, which the product was to protect, are judged directly.
     - make product (doc/data/mixer_product.csv): every corner and the ten mismatch samples at tt
   * - G2
     - xcs (4.2/1) leaves saturation at ss, 1.62 V, 85 C: 10 mV short of its saturation voltage at nominal devices and 102 mV over mismatch, and the loop gain at 600 MHz falls from 10.4 to 8.0.
     - medium
     - xcs, xp4 and xrp widened at the same length (6.7/1, 11.1/1 and 13.4/1), which lowers their overdrive: xcs keeps 129 mV above its saturation voltage at ss, 1.62 V, 85 C at nominal devices (signoff sim, scratch run).
     - operating point at the scratch corner, recorded in the design note
   * - G3
     - The follower loop margin on the schematic falls from 60.3 to 42.9 degrees at ss_cold with 35 fF more on buf and the mixer open, and a compensating cap on fold raises the product.
     - medium
     - No compensation cap. The drawn slice keeps mix and buf straps 2 to 3 um long, away from the LO lines, and the margin is read on the extracted array: 52.8, 54.8 and 58.3 degrees at ss_cold, tt and ff_hot with the mixer open (signoff sim, scratch runs).
     - the follower_loop row (at least 45 degrees, every corner, extracted)
   * - G4
     - The follower gates are kicked to -1.11 V at release and pull the shared vbf line below 0 V, which the replica recovers at about 12 mV/ns. With 35 fF more on gate and buf, start-up at ss_cold reads 114 to 159.7 ns over ten mismatch samples against the 150 ns row.
     - medium
     - The gate coupling cap is 0.25 pF and vbf has no bypass cap, so the line carries 3.75 pF in all; a gate clamp to the LNA output in place of vss (attempt B4) did not lift the kick. The extracted array reads 139.6 ns at ss_cold at nominal devices.
     - the startup row at every corner; the ten mismatch samples at ss_cold on the extracted array are a scratch run in the design note
   * - G5
     - vbf and vbq carry the mixers' kick-back from slice to slice: 1 A at 610 MHz into one mixer node reads 0.403 ohm at another, and 0.360 or 0.332 ohm with vbf or vbq held at AC ground, against 0.150 ohm at rf_in.
     - low
     - Not changed. Bypass caps on both lines (attempt B2) held the gates' start-up to 152 to 178 ns at ss_cold, and the phase bench at the default reltol could not tell the variants apart (E5).
     - the phase bench's agreement rows at every corner, extracted
   * - G6
     - The stability bench's probed slice kept the first cut's 2 kohm xrbias.
     - low
     - The probed slice takes the follower and the 20 kohm xrbias, as built. mu read 1.065, 1.054 and 1.083 either way.
     - stability row
   * - E5
     - With the followers, the phase bench read the agreement at tt anywhere from -0.98 to +1.63 degrees as xrbias, xrg or the bypass caps changed, and one record read 0.11, 1.36, 0.69 and 0.91 degree with every window moved by -30, -20, -10 and 0 ns. A 0.48 us run at code 0x00 keeps 0.05 to 0.12 mV of residue on a 43 mV tone in a 60 ns window after the tone, image, DC and a ramp are fitted, against 0.016 mV in the first cut's records. It is the time step's truncation error at the default reltol of 1e-3: at 3e-4 it is 0.016 to 0.019 mV, at 1e-4 0.015 mV, while a tighter Newton tolerance alone changes nothing.
     - high
     - The phase bench runs at reltol 3e-4, for about 1.6 times its run time. The other benches keep the default, since their rows hold margins far above 0.2% of the tone.
     - benches/phase.sp; the window-position spread of the CI records, recorded in the design note

Review of the phase bench and its gate
--------------------------------------

A fresh review of the landed element found that CI sat at the landing limit and that the superposition miss grew with input level. The rows keep the reviewer's numbering. Both are covered by the design notes on the phase bench cost and on the phase superposition gate.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30
     - The clean-clone .ci/run of ddac73f on an idle 8-core machine took 6896 s of the 7200 s allowed and 800 core-minutes, 636 of them the phase bench's thirteen runs (45 to 57 minutes each, 1150 ns at reltol 3e-4).
     - high
     - The phase bench simulates 851 ns: 60 ns segments (2 ns open, 44.7 ns settling, a 13.3 ns window), a 583.33 MHz phase tone, codes in an order where each code moves the baseband vector by at most 8/15 of full scale, reltol 5e-4, and the element's lo_sync pin driven by the bench's lo_run inverter. At tt it takes 46,552 time points and 1299 s against 78,931 and 2545 s in the same batch (0.51). Every window moved 10 ns into the settling moves the agreement by 0.019 degree and the outer ring by 0.01 degree, and the landed and the new bench read the agreement 0.286 and 0.295 degree at -40 dBm but the outer ring 0.77 and 1.01 degree RMS (scratch runs). That difference follows the order of the codes (0.72 degree RMS with the new timing in the plan's order) and is not yet placed, so the old and new benches do not agree within 0.05 degree on the outer ring. The element bench drives lo_sync the same way and starts 20 ns earlier.
     - the CI wall time and the CPU time of every run, printed by .ci/run and given in the README; tools/phase_readings.py on recorded runs (design note on the phase bench cost). Closed by that bench and by the clean-clone CI of 93529b2 on an idle 8-core machine (2269 s); the order-dependent part of the readings was the bank interaction of R38, which the group-line filters took out with it
   * - R31
     - The phase bench at tt on the schematic read the agreement 0.404 degree with both tones at -30 dBm and 0.187 degree at -40 dBm, and cutting vbf, vbq, vbp and rf_in between the slices left 0.496 degree, so the pending reasons that blamed the bias lines (G5) were wrong.
     - high
     - The phase rows are read at -40 dBm, where make level-sweep shows the agreement and the outer ring moving by less than 0.05 degree down to -46 dBm, with a fit residue of 0.025 degree. What is left at small signal, 0.295 to 0.31 degree and 0.040 to 0.055 dB at tt, is not carried by the couplings of the group lines, the LO lines or rf_in (netlist runs with each grounded), and it acts on the shared bank. About 0.1 degree of it moves with the order of the codes, which a 400 ns lead does not change. A grounded shield between the group lines was drawn and not kept. A change of the summing node is the fix that remains, an architecture change that is not built, so the phase rows stay pending.
     - make level-sweep and its record and plot in the datasheet; the phase bench at every corner and sample; the placement runs in the design note on the phase superposition gate. Closed by the group-line filters of R38, a change at the summing node; the drawn part needed no change of the layout

The same review found three faults at release and in the records. They are fixed, with the review of the three-flop lo_sync below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - A copy of the lo_align bench at ss_cold, LO 800 MHz, with lo_run stepped in 0.2 ps steps near 591 ps after a bench-clock edge: lo_sync comes about 100 ps late, and the elements on the 40 and 60 ps taps leave reset one bench period after the others, so their vectors are inverted (4 of 25 steps). The lo_alignment row steps lo_run in 25 ps and loads each LO output with 120 fF against the 240 fF that the drawn array extracts.
     - high
     - lo_sync has three flops. The first is built from sampling latches whose cross-coupled pairs sit on a shared clocked foot and head, the second retimes it, and the launching flop and driver are those of the two-flop design. At the worst phase that the search finds (0.049 ps interval), lo_sync leaves its own clock edge 305.48 ps after it at ss_cold against a normal 305.16 ps (210.50 and 167.14 ps at tt and ff_hot), and the four first lo0 edges lie within 0.012 ps. The farthest element may receive lo_sync 67.5 ps later at ss_cold before its capture slips (261.9 and 335.0 ps at tt and ff_hot). The same bench on the two-flop lo_sync finds lo_sync 804.98 ps late and a split of 625.2 ps at ss_cold (design note on lo_sync timing, signoff sim runs).
     - the lo_alignment row at tt, ss_cold and ff_hot: 25 steps and a bisection on lo_run's phase to 0.05 ps or finer, then a bisection for a split phase, with 244.4 fF of extracted lo2 wire and fifteen switch gates on every LO output; the wakeup row at every corner
   * - R33
     - The start-up bench at ss_cold over ten fixed-seed mismatch samples reads 119.8 to 171.9 ns, and three samples miss the 150 ns row. The follower gate is kicked to -1.10 V at release in the case with rf_in resting high, which starts rf_in at 1.8 V above a 1.62 V supply.
     - medium
     - In power-down a transmission gate in each lna_buffer ties the follower gate to the LNA output, so the 0.25 pF coupling cap rests uncharged and the gate moves with the output at release. The high case starts at vdd. Start-up reads 96.4, 132.5 and 76.7 ns at tt, ss_cold and ff_hot, and 120.9 to 139.1 ns over the ten samples at ss_cold, and no stored node goes more than 0.132 V beyond a supply (design note on the follower gate kick, signoff sim runs). The drawn switches reach the gate through a strap under the rf_in band, which costs the extracted array about 0.12 dB of noise figure. Its gain falls by about 0.33 dB at every corner, which no run has split between that strap and the trim below. The LNA gate-line diode xp3 at 6.25 um trims the LNA current for 0.59 mW of power margin (design note on the power margin).
     - the startup, startup_margin (135 ns, every corner), startup_samples (ten samples at ss_cold) and startup_excursion (0.3 V, every corner) rows; the power_margin row (19.5 mW at tt)
   * - R34
     - Start-up and stability at ss, 1.62 V, 85 C (R29) and the ten-sample start-up run of G4 are not recorded for the buffered slice, and the datasheet's power over corners and LO, linearity, and LO sweep at ss_cold and ff_hot are still the first cut's.
     - low
     - At ss, 1.62 V, 85 C (a scratch corner) start-up reads 129.3 ns and the least mu 1.0505 on the built slice. make power-sweep, make linearity and make lo-sweep at every corner were run again on the built slice, and the datasheet gives their records with the commit that made them.
     - doc/data/power.csv, linearity_tt.csv and lo_sweep_CORNER.csv with the datasheet tables and plots that cite them; the startup_samples row in CI

Review of the landed phase bench
--------------------------------

Main at 93529b2 was read and run after its landing: a clean-clone CI, runs of the CI's own tt phase folder with one edit each, clock_gen alone on both of the kit's model sets, and a fresh review with runs of its own. R38 is fixed by the group-line filters. R35 to R37 are not fixed yet and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R35
     - clock_gen alone with 240 fF a phase at ss, 1.62 V, -20 C divides up to LO 900 MHz on the continuous models, with LO pulses of 1.50 V of 1.62 V at 800 MHz, and stops dividing above about 550 MHz on the kit's discrete ngspice models.
     - high
     - Built. clock_gen has low-threshold receivers behind split headers, low-threshold NOR pull-ups, a 31.5/0.19 um driver pfet with a low-threshold nfet, and flop clocks that stop while the divider runs, gated on copies of the receiver's second stage so that the divider clocks stay balanced (design note on LO generator speed at ss_cold). On its own bench (schematic) it reads 1.582 V of 1.62 V at ss_cold and 800 MHz, a non-overlap of 32.5 to 42.0 ps and a quadrature error of 0.04 to 0.07 degree, and it divides at 960 MHz at ss_cold. make clock-sweep records the highest dividing LO on both model sets. It divides to 1200, 960 and 1200 MHz at tt, ss_cold and ff_hot on the continuous models, and to 1200, 750 and 1200 MHz on the discrete ones, where at ss_cold and 800 MHz it starts about 5 ns after lo_sync rises and then divides (make clock-sweep on the schematic of 5e4d740). The first LO generator divided to 850 MHz at ss_cold and to 550 MHz on the discrete models. The drawn block, extracted, divides at ss_cold only to 550 MHz on the continuous models and not at 400 MHz on the discrete ones (make clock-sweep on f0e28ec, design note on the drawn clock generator at ss_cold).
     - doc/data/clock_sweep.csv (the drawn block, extracted), benches/clock.sp (schematic figures); signoff/pending (design_review_R35, clock_gen)
   * - R36
     - piquad_ctrl opens all sixteen selects for a whole control cycle at every code change, so the vector leaves the 1 dB band for 17 to 24 ns, and ready is high for the last 7 to 14 ns of it.
     - medium
     - Not built. Only the groups whose rotation changes are to break, and ready is to rise only once the vector is within 1 dB.
     - none yet; signoff/pending (design_review_R36)
   * - R37
     - The model bench reads iip3_improvement_db = 12.47789 at every corner, because four identical model elements reduce the ratio to the array factor.
     - low
     - Not built. Four elements with the errors of four mismatch seeds and a cubic coefficient from the element with the LO running are to be run by a make target.
     - none yet; signoff/pending (design_review_R37)
   * - R38
     - With 120 ns segments the agreement at tt reads 0.599, 0.334, 0.190 and 0.131 degree with the bank at half, one, 1.4 and two times its area, and wider mixer switches raise it: each group meets the other groups' LO-rate ripple on the shared bank, which depends on their rotations.
     - high
     - Half of the baseband capacitance moved onto the group lines with a resistor towards each crossbar (circuits/group_filter.sp: 0.51 pF and 1.94 kohm a slice, bank 7.4 pF a node), so each group's ripple stays on its own capacitors and the pole stays at 29.6 to 41.7 MHz. The phase bench runs 80 ns segments with the tone 25 MHz below the LO, and its readings move 0.03 degree or less at tt with every window 10 or 30 ns earlier.
     - the phase bench at every corner and in the ten samples; the window shifts and the filter sweep in the design note on the phase superposition gate; the cost in the design note on the phase bench cost

Review of the group-line filters
--------------------------------

A fresh reviewer had the specification, the plan's budgets, R38 and the change (the filters and the halved bank on the 90 ns phase bench of an earlier version), and runs of its own on at most two cores. It confirmed the agreement at tt, at ss_cold and in samples 3 and 6 (0.013 and 0.002 degree), S11 at every corner, the filter parts at every corner, the resistor mismatch (0.3% of the 1-slice group's weight), the follower loop with the filter as its load, and that the start-up and stability benches hold the LO low and never see the filter. It did not run the element, wake-up, power or array benches, the other eight samples, an LO other than 600 MHz, or a code change on transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The 90 ns phase bench with the tone 11.1 MHz below the LO reads the ff_hot agreement 0.843 degree and 0.064 dB, and 0.009 and 0.273 degree with every window 10 and 30 ns earlier; at reltol 3e-4 it reads 0.825 degree. The ff_hot record holds a small part that the segments do not repeat (fit residue 0.037 degree against 0.003 at tt), already there before the change (0.201 and 0.295 degree at shifts of 0 and 10 ns on the bench of 93529b2).
     - high
     - The tone moved two segment rates below the LO (25 MHz with 80 ns segments), so the 13.3 ns window holds a third of a baseband period and the fit of the tone against its image amplifies that part about five times less: the ff_hot agreement reads -0.079 degree and moves within -0.104 to 0.153 degree over shifts of 0 to 30 ns. Its source is not placed; the match tone taken out is recorded in the design note on the phase bench cost.
     - the phase bench at ff_hot in CI; the window shifts at ff_hot in the design note on the phase bench cost
   * - H2
     - The 90 ns segments cost 1.49 times the time points of the bench of 93529b2 (69,555 against 46,612 at tt) and 1.35 times its CPU time side by side.
     - medium
     - 80 ns segments with the tone 25 MHz off, which at tt still hold the readings within 0.03 degree over window shifts of 10 and 30 ns.
     - the side-by-side CPU times in the README and the design note on the phase bench cost
   * - H3
     - benches/noise.sp had no filter resistor, so it still read 7.84 dB at tt; with 0.2 of the 1.94 kohm in series with each group line, the bench's own factor for a baseband impedance behind the 25% mixer, it reads 8.14 dB, and 9.26 dB with the full value.
     - medium
     - The filter is in the noise bench as the 0.2-scaled series resistance, and the deck says how it maps. The crossbar stays at its full value, which errs high. The estimate reads 8.13 dB at tt, 0.87 dB inside the row, against 1.16 dB before the change.
     - the noise bench in CI
   * - H4
     - The model bench's single baseband node ignored the filter: at ss_cold gain_error_db read 0.399 dB and pole_mhz 56.7 MHz, outside the plan's 10 to 45 MHz.
     - low
     - The element model has a node for each group's lines, joined to the bank through the filter and the crossbar, and the bench takes the share's resistance and capacitance from a run of group_filter and prints the two-node pole.
     - the model bench at every corner in CI; tests/test_model_bench.py

Review of the three-flop lo_sync
--------------------------------

Before lo_sync was changed, a fresh reviewer had the plan, R32 and the planned change (a third flop of the two-flop design's kind, with the capture in clock_gen left as it was) and ran scratch copies of the lo_align bench and of lo_sync alone at ss_cold only, on one core. It did not run tt, ff_hot, mismatch samples, the falling lo_run window, lo_run near pd release, the wake-up bench or a direct measure of clock_gen's setup. The built design took up F1 to F3 and F5. F4's claim that the lo_alignment row is locked is not so, since the row is the project's own in signoff/piquad.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With a third flop of the same kind, a lo_align copy at ss_cold with 240 fF and fifteen gates a phase and lo_run stepped by 0.1 ps still splits the four elements: at a phase of 432.9 ps the third flop is 99 ps late and elements 1 to 3 start a bench period after element 0 (622 ps). The latches regenerate only through their 0.42/0.3 um keepers, with a time constant of about 300 to 460 ps at ss_cold, so one more bench period buys about e^1.5.
     - high
     - The first flop is built from sampling latches whose cross-coupled pairs share a clocked foot and head, and the second from latches with clocked hold inverters. At ff_hot the sampling latch regenerates with about 20 ps; at ss_cold it still resolves only as the next clock edge opens its slave when lo_run comes within 0.3 to 1 ps of its boundary, against 3 to 10 ps before, and the second flop then takes up the rest. More regeneration in the sampling latch is not built.
     - the lo_alignment_search row's bisection at every corner (lo_align_search, since the search became a bench of its own); the resolution table in the design note on lo_sync timing
   * - F2
     - lo_sync alone at ss_cold: over 24 ps of lo_run phase the first flop's output moves by 8 to 12 ps a ps, and single runs find lo_sync delays anywhere from 1358 to 1906 ps, because m rises through the pfet stack from a 0.84/0.42 um inverter and the keeper completes it after the master has closed.
     - high
     - The search bisects on which clock edge lo_sync comes from, runs every probe on to the first LO edges, and bisects again for a phase that splits the four elements once a probe has moved the farthest element's capture, so a soft capture is judged where it matters. The launching flop is fed by two 2/1 um inverters. The first flop's lo_run inverter was not resized.
     - the lo_alignment row (every step judged) and the lo_alignment_search row (every probe judged)
   * - F3
     - The third flop delays the normal edge by 22 ps at ss_cold, and the farthest tap leads its capture boundary by 64 to 149 ps.
     - medium
     - The launching flop and driver stay those of the two-flop design, so lo_sync leaves its own clock edge as before. The farthest element's margin reads 67.5, 261.9 and 335.0 ps at ss_cold, tt and ff_hot. More setup in clock_gen's capture is left to the LO generator's redesign (R35).
     - the margin table in the design note on lo_sync timing
   * - F4
     - lo_align stepped 25 ps with 120 fF a phase, and both scratch sweeps of lo_sync alone stopped with a time step too small in the soft region.
     - medium
     - lo_align searches and loads every LO output with 244.4 fF and fifteen gates. Its probes hold pd high to 1 ns and converged at every corner, and the post-processing fails on a short or missing record and has tests with a split step. The search is now the bench lo_align_search, whose probes restart from one run's state at 14 ns, 13 ns after pd release.
     - the lo_alignment and lo_alignment_search rows; tests/test_lo_align.py and tests/test_lo_align_search.py
   * - F5
     - One more flop raises lo_sync's clock power at ss_cold from 1.18 to 1.36 mW, 0.044 mW of the element's quarter share, and adds a bench period to the wake-up.
     - low
     - The built lo_sync reads 19.558 mW with the element at tt against 19.563 mW before, and the wake-up 173.5, 179.0 and 171.5 ns at tt, ss_cold and ff_hot (signoff sim runs). The plan's block table still says two flip-flops.
     - the power and power_margin rows at tt; the wakeup row at every corner


Review of the group-line filters and the three-flop lo_sync
-----------------------------------------------------------

Main at 5ff8098 was read and run after its landing: a clean-clone CI, an independent reading of its thirteen phase records, the phase bench at LO 400 and 800 MHz, lo_sync alone bisected far below the lo_align search, and a fresh review. R43 belongs with the LO generator, is not answered here and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R39
     - lo_sync alone at ss_cold, lo_run's phase bisected to 1.9e-7 ps on which bench-clock edge lo_sync comes from: over about 0.22 ps of phase lo_sync leaves at every time between its two normal edges, and within about 0.012 ps it lands 67.5 to 127.5 ps late, where the four elements split (about 2e-5 of wakes). The first flop resolves, and the second flop's stacked hold inverters and the launching flop's keepers pass the delay on.
     - high
     - Every synchroniser flop is built from sampling latches whose writes and pairs are low-threshold, and the three of them run on a half-rate clock, so each has an LO period to resolve. The launching master opens only in alternate ck-low phases. lo_align steps lo_run over the sampling period and lo_align_search bisects its phase to 1e-6 ps, and each prints lo_sync's largest distance from the nearer of its normal edges.
     - the project's rows lo_sync_distance and lo_sync_distance_search (at most 10 ps at tt, ss_cold and ff_hot) and the lo_alignment and lo_alignment_search rows; the stages' time constants and the rate of split wakes in the design note on lo_sync timing; tests/test_lo_align.py and tests/test_lo_align_search.py
   * - R40
     - The clean-clone CI of acea63c took 3498 s and 377 core-minutes on one 8-core host and that of 5ff8098 1644 s and 170 core-minutes on another, so a time from one host says little about another, and benches still to come add to it.
     - medium
     - Every change that adds to a bench gives the clean-clone wall time on its own host beside the same host's time of the commit before it, and planted faults stay on short benches.
     - the CI time paragraph of the README
   * - R41
     - Read, not a fault: the stability bench's schematic slices lack the 2.4 fF from lna_out to rf_in and the 1.5 fF of the follower gate strap. With 3.9 fF from each slice's LNA output to its input the least mu reads 1.0626, 1.0517 and 1.0804 at tt, ss_cold and ff_hot, the same to four digits as without it.
     - none
     - No change.
     - the run above
   * - R42
     - doc/data/mixer_product.csv was written on 8c34090, before the group-line filters and the 2.82 kohm feedback resistor.
     - low
     - make product was run again on the built element and the record replaced, with its misses. The target passes --schematic, since the bench reads the mixer nodes, which the extraction does not keep.
     - doc/data/mixer_product.csv and the datasheet's mixer-node product
   * - R43
     - The phase bench with the LO and the match tone at 800 MHz reads the agreement 0.320 degree at ss_cold, with a fit residue of 0.057 to 0.095 degree, and the LO pulses in the element peak at 1.34 to 1.48 V of 1.62 V; with clock_gen alone on 1.8 V the same bench reads -0.119 degree.
     - high
     - The LO generator of R35 is built. make phase-band runs the phase bench at LO 400 and 800 MHz at every corner with the windows 0, 10 and 30 ns earlier and records each run, failures too. With it the record misses in two places of eighteen: at ss_cold and 800 MHz 30 ns earlier (0.211 degree, against 0.773 degree with the first LO generator), where the fit residue at the bench's own windows fell from 0.088 to 0.004 degree, and at ff_hot and 400 MHz 30 ns earlier (0.037 dB, from the group-line filters' LO-rate ripple, design note on the phase bench at the ends of the band). The ripple fix, a doubled share resistor, costs 0.34 to 0.41 dB of gain and is not built.
     - doc/data/phase_band.csv; signoff/pending (design_review_R43)

Review of the half-rate lo_sync
-------------------------------

Before it landed, a fresh reviewer had the requirement of R39, the old and the new lo_sync and the scratch decks of lo_sync alone, and ran bisections of its own to 1e-6 ps at ss_cold (lo_run rising and falling) and ff_hot, a fine scan for a race at the falling ckh edge, the launching master's write and enable window, the delay from a source clock edge against the old design, and power at tt and in power-down at ff_hot. Every bisection put lo_sync within 0.47 ps of a normal edge. It did not run tt, ss at 85 C, LO 400 MHz, mismatch samples, pd released at other clock phases, a reduced or distorted bench clock, the kit's discrete models or lo_align with four clock_gen.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At ss_cold, with lo_run 1e-3 to 1e-10 ps before its boundary, the first flop settles at 1086 to 1290 ps, about 425 ps after its slave closes, and the second flop crosses at 1795 to 2115 ps, 3.4 ps before its own slave closes at 1e-8 ps: the first flop's nodes first recover their common mode after a write near mid-supply and hand the second flop a partly written input. Only the third flop keeps the launching flop's input clean.
     - medium
     - Not changed. A pfet write at 2 um, standard nfet data devices, or both, left the first flop's delay pinned as before (266 to 335 ps late). The stages' own time constants (no tail for the first, 23.2 and 23.3 ps behind a sampling flop) and the third flop's 1.8 ps at 1e-11 ps are recorded, and the count of three stands on them.
     - the table of time constants in the design note on lo_sync timing; the lo_sync_distance row
   * - G2
     - lo_sync in power-down at ff_hot draws 3.43 uA against 28 nA for the three-flop design, nearly all in the sampling flops, so the element's power-down current would rise to about 1.43 uA of the 2 uA row.
     - medium
     - Measured on the element: 1.43 uA at ff_hot. Cutting the latches' heads in power-down with qb held high gave 1.42 uA, so it was not kept; the leakage is in the low-threshold write stacks of the transparent masters.
     - the powerdown_current row at ff_hot
   * - G3
     - The subcircuit's comments said tq rises within 120 ps of ck, ckh up to 270 ps after it and the synchroniser's output 0.3 to 0.5 ns after a ck edge; the run read 134 ps, 285 ps and 542 to 617 ps.
     - low
     - The comments give 140 ps, 290 ps and up to 0.62 ns.
     - circuits/lo_sync.sp
   * - G4
     - The design note on lo_sync timing still described the three-flop design.
     - low
     - The note describes the half-rate design, its time constants, the split rate, the lo_align search and its failures.
     - the design note on lo_sync timing

Found while drawing clock_gen and lna_bias
------------------------------------------

Both blocks were drawn by the row scheme of layout/rows.py, matched by LVS and extracted. Their own benches (benches/clock.sp and benches/bias.sp) were run on the extracted netlists at tt, ss_cold and ff_hot. Neither drawing is a leaf of signoff/piquad.toml yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The drawn lna_bias splits the nfet mirrors into 2 um units in common centroid. The DC operating point of the extracted block at tt (scratch deck of lna_bias alone with pd low, continuous models) puts vbp at 0.736 V against 0.588 V for the schematic, and the schematic with xn2, xn3 and xn4 written as 2 um units reads the same, so the schematic's single 8 and 16 um devices carried a width-dependent threshold shift that the design relied on. With the units, vbp reads 0.654 V against 0.424 V at ss_cold, and 0.732 V against 0.670 V at ff_hot.
     - high
     - Not built. A resizing on 2/0.5 um nfet units (core 1 to 24, thirteen units for the vbp branch) and single copies of the array's pfets gives the schematic's levels within 5.6 mV at every corner, and with it lna_bias ends in SIGNOFF PASS and the element passes bias_startup, startup and wakeup with lna_bias as a leaf (scratch copy of the project). The vbp branch then needs 0.11 mA more at tt for the output conductance that the 16/0.15 um device had, and the element reads 19.656 mW against the power_margin row's 19.5 mW, so the resizing waits for power found elsewhere (design note on the bias reference on unit devices).
     - signoff/pending (lna_bias)
   * - L2
     - The extracted first drawing of clock_gen carries 40 to 60 fF of wiring on the divider rails, the flop clocks and the release nets (89.5 fF on run). It does not divide at LO 800 MHz at tt and ss_cold, and at ff_hot its phases read 17 to 26% duty and 5.3 degrees of quadrature error (signoff sim of the clock bench on that drawing).
     - high
     - Not built. Track sharing, multi-finger wide devices and straps over the guard rings took the block from 193 x 228 um to 122.8 x 167.0 um and the fast nets to 23 to 51 fF (run 66 fF), but the extracted block still does not divide at tt (800 MHz) and ss_cold (400 MHz) and reads 2.50 degrees at ff_hot (CI run of 760c2f4). Each terminal costs 4.5 to 6 fF of strip and strap, so the devices of each group must share diffusion inside one ring to reach about 10 fF a net (design note on the clock generator layout). The drawing of the rebuilt LO generator (144.1 x 177.6 um) does not divide either, and M5 gives the wiring it would take.
     - signoff/pending (clock_gen, clock_gen:spec:lo_nonoverlap, lo_iq_error and rail_gap_mv)

Found while rebuilding the LO generator
---------------------------------------

The LO generator was rebuilt for R35 and R43 in scratch copies of clock_gen.sp, simulated alone on the lo_line load and in scratch copies of the project with the element benches (design note on LO generator speed at ss_cold). These are the faults that the rebuild met beyond its own speed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With flop clocks that stop while the divider runs, the NOR that makes ck and the NAND that makes ckb loaded bn and bp unequally, which put bn 16 ps early against bp at tt and gave 1.8 to 2.1 degrees of quadrature error (clock bench, schematic). Gates of equal input sizes on bn and bp, or on ap and an, gave 30 to 50 ps and 10 ps.
     - high
     - The flop-clock gates hang on copies of the receiver's second stage (bpf, bnf), which load ap and an alike, and a dummy gate on bnf matches its load to bpf's. The clock bench reads 0.067, 0.068 and 0.043 degree at tt, ss_cold and ff_hot.
     - row lo_iq_error of signoff/clock_gen.toml (schematic figures; the drawn block is pending)
   * - M2
     - The power-down current read 1.595 uA at ff_hot against 1.432 uA for the first cut. ap is held high in power-down, and its lvt pfet fed the header node it shared with the second stage, whose lvt pfets then conducted into bp. After the split, bn and bnf floated at 1.75 V and the divider clock gates on them drew 40 nA.
     - medium
     - Separate headers for the two receiver stages, 0.42 um pfets that hold bn and bnf at vdd in power-down with matching dummies on bp and bpf, and driver pfets at 0.19 um, which cut the four phases' leakage from 17 to 3.3 nA. powerdown reads 1.426 uA at ff_hot (scratch copy of the project, signoff sim).
     - row powerdown_current
   * - M3
     - With the faster receivers every clock edge of the block came earlier against the bench clock, while lo_sync arrives as before. On a scratch bench that moves lo_sync's rise against the clock at ss_cold, the first LO edge moved by 3 ps within 40 ps and jumped a bench period 60 ps earlier than the first cut's, and in lo_align the elements on the longer lo_sync branches started 1 ps after the others. ck also rose slowly through its two-pfet stack and stayed high only 156 ps at ss_cold, so captured reached the release latch after it had opened, and lo_sync on ck's own stack kicked its edge as it rose.
     - high
     - The capture flop is clocked through two inverters from ck and ckb, a weak ck pull-down keeps ck high longer, and ck and ckb take the hold through holdb and hold alone. On the same bench the first LO edge now stays within 0.001 ps for 240 ps of lo_sync's arrival, against 0.016 ps over 200 ps for the first cut. lo_align reads lo_alignment 0.0027, 0.0022 and 0.00012 ps at tt, ss_cold and ff_hot (scratch copy of the project, signoff sim), against 0.000057, 0.0116 and 0.000042 ps for the first cut (CI run of 760c2f4).
     - rows lo_alignment and lo_sync_distance
   * - M4
     - Once the flop clocks stop while the divider runs, the flops see lo_sync fall only after the hold releases, and the LO stops up to an LO period later than the first cut's. In lo_align at ss_cold the LO of one element was still running when the next step began, so the bench gave no value. The first cut had left 0.3 to 0.6 ns of that step free.
     - medium
     - Each lo_align step lasts 18 bench periods instead of 16, still a whole number of sampling periods, and the bench's comment says why. The LO stop has no row. With the steps lengthened, lo_align gives its figures at every corner.
     - benches/lo_align.sp, whose post fails a step that starts with an LO still running
   * - M5
     - The drawn clock_gen does not divide on its extracted netlist. Scaling every wiring capacitor of the extracted netlist, the block passes its rows at a tenth of the wiring and does not divide at ss_cold at a fifth. A divider clock would have to carry 2.4 to 2.9 fF, where a net with two terminals already carries 3.8 fF in this drawing. A resizing of the fast path that takes the wiring figures of layout/clock_gen.py passes the three corners only between 0.75 and 1.0 of them, and that wiring alone costs 0.78 mW at tt, more than the element has free.
     - high
     - Not built. The block needs a drawing that shares diffusion inside each group, then a resizing on its extracted netlist, and the element needs power freed elsewhere to pay for it (design note on the clock generator layout).
     - signoff/pending (clock_gen, clock_gen:spec:lo_nonoverlap, lo_iq_error and rail_gap_mv)
   * - M6
     - With the rebuilt LO generator, lo_align reads lo_sync_distance 0.444, 1.797 and 0.974 ps at tt, ss_cold and ff_hot (clean-clone CI run of 7bab156) against 0.379, 0.837 and 0.164 ps for the first cut (CI run of 760c2f4), although lo_sync itself is unchanged. The row's 10 ps still holds.
     - low
     - Not fixed and not run down. The four clock_gens load lo_sync's line and the shared bench clock, and the receivers' load on the clock line may differ between running and held flop clocks.
     - rows lo_sync_distance; signoff/pending (design_review_M6)
   * - M7
     - With the rebuilt LO generator the clean-clone CI run of 7bab156 reads the outer-ring RMS phase error 0.183, 0.217 and 0.198 degree at tt, ss_cold and ff_hot against 0.160, 0.143 and 0.177 degree in the run of 760c2f4, the ten tt samples 0.116 to 0.374 degree (sigma 0.073 degree) against 0.151 to 0.258 degree (0.032), and superposition gain 0.025 dB at ff_hot against 0.006 dB. Sample 8 reads a superposition phase of -0.267 degree, inside the bench's 0.3 degree gate. Every row still holds.
     - medium
     - Not run down. The LO pulses are about 7 ps wider at tt than with the first LO generator, and the flop-clock gates and the copies of the second stage may add mismatch to the receivers. Neither was tested.
     - rows phase_error, phase_error_sigma, phase_error_samples and superposition_gain; signoff/pending (design_review_M7)

Review of main at e628590
-------------------------

Main at e628590 was read and run after its landing: a clean-clone CI, a fresh review of the plan, the LO generator, the two drawings and the power budget, and the extraction of that run. R44 to R49 keep the review's numbering. The LO lines are redrawn for R46, R48 and R49, and clock_gen's LO drivers resized for them (design notes on the slice array layout and on LO generator speed at ss_cold). R45 and R47 belong with the drawn clock_gen and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R44
     - The element read 19.41 mW at tt and LO 800 MHz with clock_gen's schematic, which carries no wiring, and no wire between clock_gen and the array. The clock bench draws 3.11 mA for the bare schematic, 3.54 mA with the wiring figures of layout/clock_gen.py lumped on it and 4.45 mA for the only resizing that divides with them, so a working drawn clock_gen would put the element near 21.8 mW.
     - high
     - The LO lines at about half their capacitance and the drivers resized for them take the element to 17.79 mW at tt (power bench, make power-sweep on 42bc609), which leaves the drawn clock_gen and lna_bias's units 1.71 mW inside the power_margin row. The element holds 2 fF a phase for the metal5 between clock_gen's outputs and the array's LO pins. clock_gen and lna_bias are still simulated as schematics without wiring, which the README and the datasheet say.
     - rows power and power_margin; signoff/pending (clock_gen, lna_bias, design_review_R44)
   * - R45
     - layout/rows.py flattens any netlist, places its devices by name pattern, packs channel tracks and drops metal3 columns, with a guard ring round every device, so each terminal costs 2 to 3 fF, ck and ckb carry 53 to 58 fF, and the extracted clock_gen divides at no corner. That is the general placer and router that the plan excludes.
     - high
     - Built for clock_gen: layout/clock_gen.py draws it in rows like the kit's standard cells, with shared diffusion, poly through both strips, tap strips under shared rails and named tracks, now for the nfet-clocked divider in 62.6 x 91.3 um, and its fast nets carry 0.1 to 14.7 fF (design note on the clock generator layout). The extraction divides at every corner and meets lo_nonoverlap, but misses lo_iq_error at tt and ss_cold and rail_gap_mv at ss_cold and LO 800 MHz (design note on the drawn clock generator at ss_cold). lna_bias still uses layout/rows.py.
     - signoff/pending (design_review_R45, clock_gen, lna_bias)
   * - R46
     - Each LO line of the extracted array carried 239 to 244 fF of wiring, eight times the fifteen switch gates, and the drivers' C V f on it took about 2.5 mW of the element's 19.41 mW.
     - high
     - Metal4 lines over their taps only, with a metal4 vss shield between each two, read 128.31 to 128.33 fF each, feed included, with no more coupling to rf_in, the bias lines, the group lines or the slices' own nets than before. The driver is 17.5/0.19 um and 7.7 um with a kick pull-down, and the clock bench's load carries the drawn couplings between the lines.
     - rows lo_wire, lo_balance, lo_to_rf_in, lo_to_bias, lo_to_groups, lo_to_slice_nets and lo_to_one_slice_net of signoff/slice_array.toml; rows lo_nonoverlap, lo_iq_error and rail_gap_mv (schematic figures); rows power and power_margin
   * - R47
     - On the kit's discrete models at ss, 1.62 V, -20 C and LO 800 MHz ck reaches only 1.28 V, ckb stays high for 150 ps and the capture master follows lo_sync several bench periods late, so the divider starts about 5 ns after lo_sync and two elements can leave reset a bench period apart.
     - medium
     - Not fixed. make lo-align-sweep runs lo_align at ss_cold on the discrete models and on two mismatch samples of the sign-off models, with the element's clock_gen schematic (doc/data/lo_align_sweep.csv). On the discrete models one element gives no lo0 edge within the first 11.3 ns step, so the run has no figure, and the samples read 6.63 and 11.27 ps of spread against 0.019 ps at the nominal parameters. Capture clocks with full swing on the extracted block are not built.
     - signoff/pending (design_review_R47, design_review_R35, lo_alignment_samples)
   * - R48
     - The array's LO pins sat at the middle slice in the output channel, with rf_in's band below and the coupling capacitors and group lines above, so any feed from clock_gen crossed rf_in or the group lines for about 100 um in no netlist.
     - medium
     - The LO pins are metal5 at the array's top edge, the group-output side, and each feed runs on metal5 inside the array down a gap between coupling capacitors to its line, so the extraction holds it. The feeds lie right of the middle slice, where clock_gen sits beside the baseband core (design note on the slice array layout, Floorplan).
     - row lo_to_rf_in (0 fF) and row lo_wire, on an extraction that holds the feeds
   * - R49
     - The extraction held 36 floating metal3 pieces over lo0 and lo2 (35.7 and 35.6 fF of their wiring), while the line budget counted the metal3 strip in parallel with the metal2 line. LVS does not see floating metal.
     - medium
     - The metal3 strips are gone and the lines are single metal4 strips, so the budget counts what is drawn.
     - row floating_nets of signoff/slice_array.toml (0)

Review of the redrawn LO lines
------------------------------

Before the redrawn LO lines and the resized LO drivers landed, a fresh reviewer had the requirements of R44 to R49, the change as a diff and its figures, and ran copies of the project on at most two cores: `signoff run` of signoff/slice_array.toml and signoff/clock_gen.toml, the clock bench with each line's own extracted load, at every corner and over ten mismatch samples at tt, clock_gen on the kit's discrete models at ss_cold, and the element's power, powerdown, startup, bias_startup, follower_loop benches and the phase bench at ss_cold and ff_hot. It did not run the phase bench at tt or its samples, the element, wakeup, lo_align, noise, stability or model benches, or the whole CI. The rows keep the reviewer's numbering as W1 to W5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - signoff/slice_array.toml failed DRC: a 0.3 um shield left 0.05 um of metal4 beside each 0.2 um via3 of its tie stacks (84 errors of m4.3), and the last slice's stacks lay past the shields' end (3 of m4.3_a).
     - high
     - A metal4 pad on every stack's via3, and the shields drawn past their last stack. DRC and LVS pass.
     - drc of signoff/slice_array.toml
   * - W2
     - clock_gen's planted fault moved only the drivers' drains of phases 1 and 2, so the new kick pull-downs stayed on their own lines and the patched drawing could not be placed; the fault's build failed, which is no catch.
     - high
     - The patch moves the kick pull-downs' drains too, and the fault is caught by LVS.
     - faults of signoff/clock_gen.toml
   * - W3
     - The lines read 105.7, 114.2, 121.8 and 128.0 fF, because each gate strap to a higher line is 6.1 um longer, while the clock bench put lo3's 128 fF on every line. With each line's own load the bench read 2.04, 2.57 and 1.62 degrees of quadrature error at tt, ss_cold and ff_hot, against 0.30 degree at ss_cold on main's lines, about 33 dB of image rejection.
     - high
     - lo0, lo1 and lo2 are widened by 1.085, 0.74 and 0.355 um on their upper edge, and the four lines read 128.31 to 128.33 fF. The clock bench's load carries the drawn couplings, and the lines' spread has a row. It costs about 0.11 mW at tt.
     - row lo_balance of signoff/slice_array.toml (at most 2 fF); row lo_iq_error (schematic figures)
   * - W4
     - follower_loop read 51.50, 49.42 and 55.02 degrees at tt, ss_cold and ff_hot against 53.36, 51.42 and 56.54 degrees on main, 4.4 degrees of margin left at ss_cold against 6.4. fold's extracted wiring fell from 10.0 to 7.9 fF, most of it the metal2 shield that ran above the follower's tracks, and the extracted capacitance on fold raises the margin (design note on the slice array layout, Results).
     - low
     - Recorded, not changed. The row holds at every corner.
     - row follower_loop
   * - W5
     - The drawn clock_gen's LO exits leave its top edge in the order lo0 to lo3 at 39 um pitch, where the array's LO pins are lo0, lo2, lo1 and lo3 at x = 419.5, 425.5, 467.1 and 473.1 um. Mirrored or rotated over the pins, the wire between the blocks is 22 to 135 um a phase and crosses consecutive phases unshielded, about 10 fF on the longest, outside both extractions.
     - low
     - The drawn clock_gen of the next step puts its exits in the array's order and spacing on the edge over the pins, so that the element's 2 fF a phase holds. Until then the drawing is not a leaf of the element.
     - signoff/pending (clock_gen, design_review_R44)

The reviewer also found sound, by its runs: the element's power at tt (17.66 mW on the unbalanced lines) and the kick pull-down's 0.056 mW of it, the power-down current at ff_hot (1.4254 uA), division on the discrete models at ss_cold up to 750 MHz with 20.8 ps of least non-overlap, the quadrature error over ten mismatch samples at tt (0.30 to 2.03 degrees against 0.47 to 2.01 on main), start-up and bias start-up at ss_cold, the phase rows at ss_cold and ff_hot (superposition phase 0.010 and 0.151 degree, outer ring 0.257 and 0.242 degree), the array's S11, every wiring figure of the rows and the LO delay spread.

Review of the current-mode divider
----------------------------------

Before a current-mode divider replaced clock_gen's CMOS one, a fresh reviewer had the block's requirements (its three rows at LO 400 and 800 MHz at every corner, division over the band on both model sets and to 960 MHz at ss_cold on the drawn wiring and at 1.5 times it, the start on the bench edge after lo_sync for four elements on one lo_sync, the element's 19.3 mW, power-down and wake-up), the first cut as a netlist with its notes (design note on the drawn clock generator at ss_cold, Current-mode divider) and copies of the clock, lo_align and power benches, on at most two cores. It ran the cut on the clock bench with today's drawn wiring lumped on the nets the two blocks share, with 16 fixed-seed mismatch samples at ss_cold and three or four at tt and ff_hot, on the kit's discrete models, the steps of lo_align at ss_cold from LO 620 to 800 MHz, the power bench at tt, and operating points for the static and power-down currents. It did not draw or extract the cut, run lo_align's phase search, mismatch or discrete models, a lo_sync fall and restart, or the element, wake-up and phase benches with it. The rows keep the reviewer's numbering as D1 to D12. The cut is not built, so its findings stand here as what the next divider must answer, and D5 and D6 hold for the present block too.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Four elements on one lo_sync split by a bench period at ss_cold inside the band: the steps of lo_align read a lo0 spread of 758, 735 and 714 ps at LO 660, 680 and 700 MHz (0.002 ps for the present block at 700 MHz). The cut takes lo_sync about 100 to 115 ps before a rising clk_p at its pins, while the lo_sync block is timed for the present block's later capture clock, and at ss_cold lo_sync reaches the four taps 600 to 658 ps after a rising clk_p.
     - high
     - Not built. Any divider that captures lo_sync must carry the same delay from the bench clock as the lo_sync block's launch, as the present capture clocks do.
     - the lo_align steps over the band at ss_cold on both model sets, when a new divider is built
   * - D2
     - The start state is decided by a race at ss_cold: at 800 MHz run rises 122 ps after the clock edge with about 30 ps of margin, and 4 of 16 mismatch samples start in the opposite state (three at 800 MHz, one at 400 MHz, where the 60/40 reset split fell to 63 mV). On the discrete models the divider starts a bench edge later than on the continuous ones. The present block flips in none of ten samples.
     - high
     - Not built. The release must be timed by a clock edge at the tail rather than by run's CMOS delay.
     - a start run over mismatch samples at every corner on both model sets, when a new divider is built
   * - D3
     - With today's drawn wiring lumped on the shared nets the cut reads -4.9 ps of non-overlap at ss_cold and 400 MHz, and -13.9 ps at 1.5 times it, because its receivers' weak pull-up moves the pulse width by about 3.7 ps per fF at ss_cold. It still divides in every case.
     - high
     - Not built.
     - the extracted block on the clock bench and make clock-wiring, when a new divider is built
   * - D4
     - The element reads 19.47 mW at tt with the cut's schematic and 19.77 mW with the lumps, against the 19.3 mW of the drawn-block budget, and 1.66 mA of the cut's 3.2 mA is static (0.31 mA for the present schematic).
     - high
     - Not built.
     - row power_margin, when a new divider is built
   * - D5
     - The phase gates and drivers leave about 2 ps of duty window once they carry their drawn wiring: fed by ideal rails with a set delay on every rise, they hold the non-overlap at 400 MHz and the rail gap at 800 MHz at ss_cold only for a delay of 91 to 93 ps, and 5 fF more on the rails moves that window by about 10 ps.
     - high
     - Open. The phase gates and drivers are resized for their drawn wiring before any divider is trimmed against it (design note on the drawn clock generator at ss_cold, Phase gates on their own wiring).
     - signoff/pending (clock_gen:spec:lo_nonoverlap, clock_gen:spec:rail_gap_mv)
   * - D6
     - With mismatch on, the quadrature error exceeds 1 degree at ss_cold in 9 of 10 samples of the present block (0.81 to 4.87 degrees) and in 16 of 16 of the cut, and in 2 of 3 samples at tt. The phase gates and drivers fed by ideal rails take up to 1.42 degrees alone. The lo_iq_error row is held at the nominal parameters only.
     - medium
     - Open. The phase gates are sized for their mismatch as well as for their wiring.
     - signoff/pending (design_review_D6)
   * - D7
     - On the discrete models the cut divides at every corner and to 960 MHz at ss_cold, where the present schematic stops at 800 MHz, but its duty trim moves by 34 ps between the model sets (16.3 to -17.7 ps of non-overlap at ss_cold and 400 MHz).
     - low
     - Not built.
     - make clock-sweep on both model sets, when a new divider is built
   * - D8
     - Wake-up is not at risk: the cut needs about 10 ns from pd release to lo_sync, and the sequencer leaves about 44 ns.
     - note
     - None needed.
     - row wakeup
   * - D9
     - The cut's power-down current at ff_hot is 14 to 40 nA (24 to 70 nA for the present block).
     - note
     - None needed.
     - row powerdown
   * - D10
     - Above 800 MHz the cut's rail gap fails at ss_cold (66.0 and 121.7 mV at 880 and 960 MHz with the lumps), where only division is required.
     - note
     - None needed.
     - make clock-sweep
   * - D11
     - By calculation only, the cut's 200 fF clock coupling caps see a few tens of fF of clock-pair gate and wiring, so 20 fF of wiring on the coupled nodes costs about 9% of the clock swing, and the MIM bottom plate is not in the kit's model.
     - note
     - Not run.
     - none
   * - D12
     - The cut adds six MIM caps and long res_high_po bodies (40 um for each receiver feedback) and symmetric CML pairs to a block that is drawn in rows by a short script, so every wiring figure above rests on lumps.
     - note
     - Not built.
     - none

The reviewer also found sound, by its runs: division at ss_cold with 1.5 times the lumps and to 960 MHz with them, the start at tt and ff_hot on both model sets, and lo_align's steps at 800 MHz at every corner (0.0007 to 0.017 ps).

Review of the nfet-clocked divider
----------------------------------

Before the nfet-clocked divider replaced clock_gen's divider and start logic, a fresh reviewer had the block's requirements (its three rows at LO 400 and 800 MHz at every corner on both model sets, division at ss_cold with 1.5 times the wiring and to 960 MHz, the start for four elements on one lo_sync with the delay that the lo_sync block's launch expects, quadrature under mismatch, the element's 19.3 mW, power-down and wake-up) and the first cut as a schematic (d43485a), on at most three cores. It ran the clock bench with ten fixed-seed mismatch samples at tt and ss_cold, wiring lumps of its own, the discrete models, the start over lo_sync's phase, lo_align at every corner on both model sets, the power bench at tt, power-down at ff_hot and the block with the bench clock stopped. It did not draw or extract the cut, or run lo_align_search, the element, phase, wake-up and power-down benches. The first cut's capture ran on two six-inverter delay chains, which the block as built no longer has.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - On the discrete models four elements on one lo_sync split by a bench period: lo_alignment_discrete reads 625.1 ps at ff_hot and 606.9 ps at tt (0.0002 and 0.001 ps for the former block). The capture aperture sat at about 347, 510 and 265 ps after the rising clk_p at tt, ss_cold and ff_hot, against 235, 272 and 185 ps for the former block, with lo_sync at the earliest tap 370, 593 and 272 ps after it, because the delay chains were matched to the rise of ckd and the former capture samples well before it.
     - high
     - Built. The chains are gone, the capture's master closes as bnf falls (212, 264 and 178 ps after the rising clk_p), and lo_alignment_discrete reads 0.0002 and 0.00006 ps at tt and ff_hot (design note on the drawn clock generator at ss_cold, The divider as built). At ss_cold on the discrete models it reads 48.1 ps, one element starting late in the first step only.
     - lo_align and make lo-align-sweep; signoff/pending (design_review_R47)
   * - E2
     - Quadrature under mismatch (D6) is not answered: ten samples at ss_cold read 0.71 to 2.19 degrees, 9 over 1 degree, and at tt 0.31 to 1.25 degrees, 5 over. In one sample at ss_cold the bp-to-bn rising spacing is 6.4 ps short and the regenerated fall of i 8.7 ps late.
     - high
     - Open. The latches, rail buffers, phase gates and drivers are to be sized for matching, or the pulses ended on write edges, or a quadrature trim added.
     - signoff/pending (design_review_D6)
   * - E3
     - The element reads 18.93 mW at tt with the first cut against 17.93 mW with the former block in the same deck, and the delay chains and start latches draw 0.24 mA while the divider runs.
     - high
     - Partly built. The chains are gone. With the drawing extracted as a leaf the element reads 19.71 mW, over the power_margin row, so clock_gen stays a schematic in the element.
     - row power_margin; signoff/pending (design_review_R44)
   * - E4
     - A metastable capture reaches run unfiltered: at tt captured went up, down and up again and run pulsed high for 330 ps, with a 60 ps runt on lo0 before the start, and at ff_hot a 25 ps band of lo_sync phase made run rise twice.
     - medium
     - Open. A resolving stage between the capture and the release.
     - signoff/pending (design_review_E4)
   * - E5
     - With the bench clock stopped while the divider runs, all four LO lines sit at 1.8 V at tt and draw 1.55 mA, and on the discrete models at ss_cold and 960 MHz bp and bn swing only 0.62 to 1.51 V and the lines stick at vdd, because both write stacks of a latch conduct while its clock stays above threshold.
     - medium
     - Open. The state with both latch nodes low must be made impossible, or each phase gated by its neighbours' rails.
     - signoff/pending (design_review_E5)
   * - E6
     - The lo3 mask races lo3's first pulse: at ss_cold it cuts that pulse to 110 to 120 ps for some lo_sync phases and drops it for one LO period in a mismatch sample.
     - low
     - Open. en3 has a stronger stack and a reset inverter of its own, which the reviewer's runs did not see. en3 is to change only in a quarter where qb or ib is low.
     - signoff/pending (design_review_E6)
   * - E7
     - On the discrete models at ss_cold the block divides at 800 MHz but not at 960 MHz, where it falls into the state of E5.
     - low
     - As E5.
     - make clock-sweep
   * - E8
     - Lumps of 5 fF on every fast node take the non-overlap at ss_cold and 400 MHz from 51.2 to 25.8 ps, and 1.5 times them to 13.0 ps.
     - note
     - Checked on the drawing: the extracted block reads 45.1 to 58.6 ps at 400 MHz.
     - row lo_nonoverlap; make clock-wiring
   * - E9
     - The circuit's claim that no bench-rate clock reaches a pfet gate was wrong, since the delay chains drove pfet gates from bpf and bnf.
     - note
     - Built. The comment says that every latch is clocked on nfet gates alone.
     - none

The reviewer also found sound, by its runs: all three rows at every corner on both model sets without wiring, division at ss_cold with 1.5 times its lumps and to 960 MHz with them, lo_align at every corner on the continuous models (0.147, 0.0094 and 0.0507 ps), the start edge the same in all ten samples at tt and ss_cold, and the power-down current at ff_hot (60 nA with the clock stopped, 79 nA with it running, against 24 and 54 nA).
