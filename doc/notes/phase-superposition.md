# Phase bench: superposition gate

The phase bench measures each group's complex gain at each crossbar phase from thirteen code segments and builds every code by superposition. A fourteenth segment runs code 0x41 directly, and the RMS phase and gain errors are printed only when that code agrees with its superposition within 0.3 degree and 0.05 dB. This note gives what the gate sees on the built element and where its miss comes from. The bench's timing and cost are in the design note on the phase bench cost.

## Symptom

On the landed bench (both tones at -30 dBm) the CI run of 474f42d read the agreement as 0.465, 0.188 and 0.435 degree and 0.054, 0.033 and 0.064 dB at tt, ss_cold and ff_hot, so rms_error_deg was never printed at tt. Read without the gate the same tt record gives 0.93 degree RMS over the outer ring, far inside the 2.5 degree row.

## Input level

The phase rows are small-signal figures. make level-sweep runs the whole bench at tt with both tones at each level and records the agreement, the outer ring and the fit residue without the gate (doc/data/phase_level_tt.csv, plotted in the datasheet). Below -36 dBm the agreement and the outer ring stop moving, and at -20 dBm the element is far out of its small-signal range. The bench reads its rows at -40 dBm: from -40 to -46 dBm the agreement and the outer ring move by less than 0.05 degree, and the fit residue is 0.025 degree.

The miss that grows with level is a product of the two tones on what the groups share. The 600 MHz match tone sits exactly at the LO and comes out as a DC vector on the bank that turns with the code, 1.2 times the size of the phase tone's vector at every level (0.9 to 13.6 mV at -40 dBm, 12 to 135 mV at -20 dBm, tt, fitted in the run folders of a scratch level sweep at reltol 3e-4). The crossbar and mixer switches see it as a code-dependent bias, so the phase tone's gain moves with the code by an amount that grows with the level. At -30 dBm the landed bench's reading also moved with where its windows fell (0.465, 0.369 and 0.440 degree with every window 0, 10 and 20 ns earlier, one signoff sim scratch run read by tools/phase_readings.py), as a product that does not follow the code linearly leaks into the fit by an amount that depends on the window.

## What the gate sees at small signal

Each run below is the phase bench as built at tt, both tones at -40 dBm, read without the gate by tools/phase_readings.py (signoff sim run folders, or copies of them with one edit run by ngspice, scratch runs, reltol 3e-4 unless a row says otherwise). The netlist variants keep every node's capacitance and move a coupling capacitor's two halves to ground.

| Run | Agreement | Outer ring, RMS |
|---|---|---|
| extracted array, as built | 0.295 deg, 0.050 dB | 1.01 deg |
| extracted array, reltol 5e-4 | 0.307 deg, 0.055 dB | 0.99 deg |
| schematic array with its estimated wire loads | 0.310 deg, 0.040 dB | 0.64 deg |
| extracted array, every coupling between group lines grounded | 0.301 deg, 0.048 dB | 0.98 deg |
| extracted array, every coupling of the LO lines grounded | 0.316 deg, 0.053 dB | 1.04 deg |
| extracted array, every coupling of rf_in grounded | 0.295 deg, 0.051 dB | 1.03 deg |
| extracted array, every coupling capacitor grounded | 0.237 deg, 0.037 dB | 0.88 deg |
| landed bench (80 ns segments, 587.5 MHz tone), extracted array | 0.286 deg, 0.040 dB | 0.77 deg |
| landed bench, schematic array | 0.187 deg, 0.040 dB | 0.81 deg |
| extracted array, reltol 5e-4, codes in the plan's order | 0.335 deg, 0.034 dB | 0.72 deg |
| schematic array, codes in the plan's order | 0.204 deg, 0.004 dB | 0.73 deg |
| extracted array, reltol 5e-4, a 400 ns lead before the first segment | 0.305 deg, 0.046 dB | 0.98 deg |
| schematic array, a 400 ns lead before the first segment | 0.211 deg, 0.026 dB | 0.72 deg |
| extracted array, reltol 5e-4, match tone taken out | 0.291 deg, 0.048 dB | 1.00 deg |
| extracted array, reltol 5e-4, match tone 10 dB below the phase tone | 0.247 deg, 0.048 dB | 1.01 deg |

None of the couplings of the group lines, the LO lines or rf_in carries the small-signal miss. Grounding every coupling capacitor of the extraction takes 0.06 degree off, but that also grounds the couplings inside each slice (90 fF between buf and mix beside the 2 pF coupling cap, for example), so it is a bound and not a drawing. Earlier schematic runs at -30 dBm with vbf, vbq, vbp and rf_in each cut between the slices read 0.509, 0.424, 0.430 and 0.376 degree against 0.404 degree, so the shared bias lines and the input do not carry it either (design review R31). With the four lines cut and group 1 moved onto a bank of its own, scaled to one slice and summed at 1/15 by an ideal buffer, the miss was gone (-0.003 degree): what is left acts on the shared bank, the summing node itself.

The readings also depend on the order in which the codes run. With the same 60 ns segments in the plan's order the extracted array reads the outer ring 0.72 degree RMS against 0.99, and the schematic reads the agreement 0.204 degree against 0.310. A 400 ns lead before the first segment changes nothing on the drawn array (0.305 degree and 0.98 degree RMS) but takes the schematic to 0.211 degree and 0.72 degree RMS, so on the schematic part of it is the start of the run. Each window therefore still carries something of the codes and the time before it, 44.7 ns after the crossbar closed, that decays much more slowly than the bank pole. The match tone does not carry the miss in this order: without the match tone the drawn array reads 0.291 degree and 1.00 degree RMS, and with it 10 dB below the phase tone 0.247 degree and 1.01 degree RMS. Until that is placed, the small-signal figures of the bench as built carry about 0.1 degree of agreement and 0.3 degree of outer ring that depend on the code order, and the comparison of schematic and drawn array stands on one order only.

The same code order with 80 ns segments and the landed bench's 587.5 MHz tone reads 0.314 degree, 0.060 dB and 1.05 degree RMS on the extracted array (reltol 5e-4), so neither the tone's offset nor the segment length sets the difference between the two benches; the order does.

## Attempts

| Attempt | Change | Agreement at tt | Why it was not kept |
|---|---|---|---|
| 1 | both tones at -40 dBm, the small-signal level | 0.295 deg, 0.050 dB (reltol 3e-4); 0.307 deg, 0.055 dB (5e-4) | kept; the gate still misses by 0.01 deg and 0.005 dB |
| 2 | a grounded metal2 shield between every two group outputs of the drawing, DRC and LVS clean; in its extraction the neighbouring lines of different groups couple by 0.2 to 2.5 fF against 18.5 to 34.4 fF | 0.301 deg with every coupling between group lines grounded in the netlist, against 0.295 | no gain, and 15 um more array height, so the drawing was not simulated |
| 3 | every coupling of the LO lines or of rf_in taken out (grounded in the netlist) | 0.316 and 0.295 deg | no gain, so no drawing of those lines is tried |

Two things remain. The part of the readings that follows the code order and the start of the run must be placed first, since it is as large as the gate's miss at tt; a run with every code held for several segments and read in each would show how it decays. What is left after that acts on the summing node, and a change that cuts it must act there: a lower-impedance or virtual-ground summing node, per-group banks summed after buffers, or switches whose resistance the bank voltage moves less. Each is a change of the architecture and needs its own review; none is built. The gate stays at 0.3 degree and 0.05 dB, and the phase rows stay pending with the figures of the CI run of 7b02b7d: 0.307 degree and 0.055 dB at tt, 0.044 degree and 0.026 dB at ss_cold, 0.201 degree and -0.012 dB at ff_hot, and 0.120 to 0.317 degree and 0.034 to 0.061 dB over the ten samples at tt.
