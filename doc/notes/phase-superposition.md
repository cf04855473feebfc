# Phase bench: superposition gate

The phase bench measures each group's complex gain at each crossbar phase from thirteen code segments and builds every code by superposition. A fourteenth segment runs code 0x41 directly, and the RMS phase and gain errors are printed only when that code agrees with its superposition within 0.3 degree and 0.05 dB. This note gives what the gate sees on the built element and where its miss comes from. The bench's timing and cost are in the design note on the phase bench cost.

## Symptom

On the landed bench (both tones at -30 dBm) the CI run of 474f42d read the agreement as 0.465, 0.188 and 0.435 degree and 0.054, 0.033 and 0.064 dB at tt, ss_cold and ff_hot, so rms_error_deg was never printed at tt. Read without the gate the same tt record gives 0.93 degree RMS over the outer ring, far inside the 2.5 degree row.

## Input level

The phase rows are small-signal figures. make level-sweep runs the whole bench at tt with both tones at each level and records the agreement, the outer ring and the fit residue without the gate (doc/data/phase_level_tt.csv, plotted in the datasheet). Below -36 dBm the agreement and the outer ring stop moving, and at -20 dBm the element is far out of its small-signal range. The bench reads its rows at -40 dBm: from -40 to -46 dBm the agreement and the outer ring move by less than 0.05 degree, and the fit residue is 0.025 degree.

The miss that grows with level is a product of the two tones on what the groups share. The 600 MHz match tone sits exactly at the LO and comes out as a DC vector on the bank that turns with the code, 1.2 times the size of the phase tone's vector at every level (0.9 to 13.6 mV at -40 dBm, 12 to 135 mV at -20 dBm, tt). The crossbar and mixer switches see it as a code-dependent bias, so the phase tone's gain moves with the code by an amount that grows with the level. At -30 dBm the landed bench's reading also moved with where its windows fell (0.465, 0.369 and 0.440 degree with every window 0, 10 and 20 ns earlier), as a product that does not follow the code linearly leaks into the fit by an amount that depends on the window.

## What the gate sees at small signal

Each run below is the phase bench as built at tt, both tones at -40 dBm, read without the gate (signoff sim, scratch runs, reltol 3e-4 unless a row says otherwise). The netlist variants keep every node's capacitance and move a coupling capacitor's two halves to ground.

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

The small-signal miss is the same on the schematic and on the drawn array, so the drawing does not add it, and neither the couplings between group lines nor those of the LO lines or of rf_in carry it. Grounding every coupling capacitor of the extraction takes 0.06 degree off, but that also grounds the couplings inside each slice (90 fF between buf and mix beside the 2 pF coupling cap, for example), so it is a bound and not a drawing. Earlier schematic runs at -30 dBm with vbf, vbq, vbp and rf_in each cut between the slices read 0.509, 0.424, 0.430 and 0.376 degree against 0.404 degree, so the shared bias lines and the input do not carry it either (design review R31). With the four lines cut and group 1 moved onto a bank of its own, scaled to one slice and summed at 1/15 by an ideal buffer, the miss was gone (-0.003 degree): it is carried by the shared bank, the summing node itself.

The outer ring reads 0.77 degree RMS with the landed bench's 12.5 MHz baseband tone and 1.01 degree with the 16.7 MHz tone of the bench as built, close to the ratio of the two offsets (0.77 times 16.7/12.5 is 1.03), as a group delay that differs between the groups would give.

## Attempts

| Attempt | Change | Agreement at tt | Why it was not kept |
|---|---|---|---|
| 1 | both tones at -40 dBm, the small-signal level | 0.295 deg, 0.050 dB (reltol 3e-4); 0.307 deg, 0.055 dB (5e-4) | kept; the gate still misses by 0.01 deg and 0.005 dB |
| 2 | a grounded metal2 shield between every two group outputs of the drawing, DRC and LVS clean; in its extraction the neighbouring lines of different groups couple by 0.2 to 2.5 fF against 18.5 to 34.4 fF | 0.301 deg with every coupling between group lines grounded in the netlist, against 0.295 | no gain, and 15 um more array height, so the drawing was not simulated |
| 3 | every coupling of the LO lines or of rf_in taken out (grounded in the netlist) | 0.316 and 0.295 deg | no gain, so no drawing of those lines is tried |

A change that cuts the miss must act on the summing node: a lower-impedance or virtual-ground summing node, per-group banks summed after buffers, or switches whose resistance the bank voltage moves less. Each is a change of the architecture and needs its own review; none is built. The gate stays at 0.3 degree and 0.05 dB, and the phase rows stay pending with these figures.
