# Bias reference on unit devices

lna_bias is a constant-gm reference. The core pair xn1 and xn2 (1 to 24) and the resistor xrs set a current that follows kT/q over R, the pfet mirror xp1 and xp2 closes the loop, and three output mirrors copy the core current onto the gate lines: xn3 into the diode xp3 for vbp, xn4 into the diode xp4 for vbq, and xrp and xrn as a replica of two followers for vbf. circuits/lna_bias.sp still gives xn2, xn3 and xn4 as single devices, and layout/lna_bias.py splits them into 2/0.15 units. This note records a resizing on units, run in a scratch copy of the project, that gives the schematic's levels on the drawn block but is not built, because it costs the element its power margin.

## Symptom

The first drawing held the nfet mirrors as 2 um units in common centroid, while the schematic gave xn2, xn3 and xn4 as single devices of 8, 16 and 4 um. The extracted block did not give the levels that the element was designed and verified with.

| Netlist | vbp tt | vbp ss_cold | vbp ff_hot | Slice current tt |
|---|---|---|---|---|
| schematic of 303118c | 0.588 V | 0.424 V | 0.670 V | 0.462 mA |
| first drawing, extracted | 0.716 V | 0.625 V | 0.731 V | 0.365 mA |

Figures are from one operating-point deck, lna_bias with the extracted slice array on its lines, pd low, on the model headers that signoff sim writes for each corner (scratch deck, continuous models). The slice current is the array's supply current over fifteen.

## Cause

In the kit's models the threshold of nfet_01v8_lvt depends on the device's width. xn1 (2 um) sat 15 mV above xn2 and 28 mV above xn3 at tt, and the schematic's corner spread relied on those offsets, which matched units do not have. At 0.15 um the units also follow their drain voltage, which runs from 0.42 to 0.79 V over the corners, so no choice of unit width (1 to 4 um), core ratio (2 to 16) or xrs brought the units within 36% of the schematic's corner spread of the vbp current.

## Resizing on units

In the resizing every nfet of the core and the output mirrors is a 2/0.5 unit in one common-centroid set. At 0.5 um the mirror ratios hold over the corners, and with 24 units xn2 sits in weak inversion, where the core current follows kT/q over xrs as the schematic's current did. The pfet copies are single devices like the array devices they copy.

| Device | First drawing | Resized | Reason |
|---|---|---|---|
| xn1, xn2, xn3, xn4 | 1, 4, 8 and 2 units of 2/0.15 | 1, 24, 13 and 2 units of 2/0.5 | corner spread of the schematic; xn3 see below |
| xrs | 1 x 9 um | two segments of 1 x 9.31 um | 6.8 kohm, 27 uA in the core at tt |
| xp3, xhead3 | 8 units of 0.78 um, 8 units of 0.625 um | one 9.6 um LNA pfet, one 6.65 um header | vbp over corners |
| xp4, xhead5 | 2 x 5.55 um, 1 um | one 6.7 um xcs, 1.5 um | vbq over corners |
| xrp, xrn, xhead4 | 4 x 3.35 um, 4 x 4 um, 2 x 4 um | two xcs, two xf, one 8 um header | exact replica of two followers |
| xrr | 1 x 7 um | 1 x 7.02 um | vbf at tt |
| xhn | 4 units of 4/4 | 2 units of 8/4 | finger limit of 10 um |
| xsp, xsi | 0.42/4, 0.42/0.5 | 0.42/0.5, 2/0.15 | core start with the wiring of the 40-unit set |
| xcn | vbn to vss in power-down | vbn to vbp in power-down | see below |

The gate line needs its own output conductance to absorb the kick of the fifteen LNA gate couplings while rf_in charges after release. The old 16/0.15 xn3 gave 0.25 mS of it at tt through its drain-induced barrier lowering, and nine 2/0.5 units give 0.03 mS. With nine units the drawn block read 203.5 ns for bias_settle at ss_cold, and the start-up bench 161.2 ns at ss_cold with this schematic in place of the extraction. The vbp branch therefore carries 13 core currents instead of 9, into a copy of the LNA pfet with a header sized for vbp over corners. In power-down vbn rests on the gate line's rest level through xcn instead of 0 V, so the core leaves power-down in weak inversion. From 0 V the wiring of the long nfet row (105 fF on vbn, 93 fF on vbc) cost about 15 ns of start-up at ss_cold, 146.9 ns against 131.6 ns with the core's wiring capacitance taken out of the extraction.

## Results

Levels, same deck as above.

| Corner | vbp before, after | vbq before, after | vbf before, after | Slice current before, after |
|---|---|---|---|---|
| tt | 0.5883, 0.5865 V | 0.6384, 0.6432 V | 1.0900, 1.0845 V | 0.4615, 0.4616 mA |
| ss_cold | 0.4238, 0.4262 V | 0.4526, 0.4484 V | 1.0366, 1.0411 V | 0.3062, 0.3057 mA |
| ff_hot | 0.6699, 0.6720 V | 0.7948, 0.7909 V | 1.1344, 1.1400 V | 0.6857, 0.6851 mA |

"Before" is the schematic of 303118c and "after" the resized schematic. The extracted block (build/signoff/lna_bias of `signoff run signoff/lna_bias.toml`) reads the same levels within 0.1 mV.

The current of lna_bias itself rises from 484.5 to 595.9 uA at tt (325.3 to 403.3 uA at ss_cold, 710.1 to 876.5 uA at ff_hot), nearly all of it in the vbp branch.

In that copy `signoff run signoff/lna_bias.toml` ended in SIGNOFF PASS, with bias_settle at 96.5, 141.6 and 65.5 ns at tt, ss_cold and ff_hot, and lna_bias was made a leaf of signoff/piquad.toml, so that every element bench simulated its extraction. The runs below are `signoff sim signoff/piquad.toml BENCH --corner C -j 1`, first on the schematic of 303118c and then on the drawn block.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bias_startup | at most 1000 ns | 142.2, 156.4 ns | 220.0, 235.2 ns | 93.1, 115.8 ns |
| startup, startup_margin | at most 150 ns, 135 ns | 96.4, 97.7 ns | 132.5, 127.5 ns | 76.7, 84.7 ns |
| startup_samples | at most 150 ns | 81.9 to 105.9, 93.6 to 101.9 ns | 120.9 to 139.1, 127.0 to 129.2 ns | 69.6 to 81.0, 81.7 to 87.8 ns |
| startup_excursion | at most 0.3 V | 0.072, 0.070 V | 0.010, 0.010 V | 0.132, 0.128 V |
| wakeup | at most 300 ns | 173.5, 173.4 ns | 178.1, 178.0 ns | 171.5, 171.5 ns |
| power, power_margin | at most 20 mW, 19.5 mW | 19.454, 19.656 mW | | |
| powerdown_current (stretch) | at most 2 uA | | | 1.432, 1.501 uA |

Each cell gives the schematic of 303118c first and the drawn leaf second. The binding start-up figure, at ss_cold, gains 5 ns, while tt and ff_hot lose 1.3 and 8 ns of their wider margins. The power margin is not met, because the vbp branch adds 0.11 mA at tt. The element reads 19.656 mW against the 19.5 mW of the power_margin row, so the resizing waits until that current is found elsewhere in the element. On the drawn leaf the noise figure reads 7.97 dB at tt, the least mu 1.0626, 1.0516 and 1.0804, the follower loop margin 53.3, 51.5 and 56.6 degrees, and the element gain 12.44 dB at tt (signoff sim, same runs).

In power-down the gate line rests at 0.336, 0.390 and 0.270 V at tt, ss_cold and ff_hot (0.375, 0.413 and 0.330 V before), since xn1 and xn3 sit beside xhn through xcn. Its resistance with the array attached is 1.60, 1.99 and 1.37 kohm (1.52, 2.04 and 1.10 kohm before), read as the step of vbp for 1 uA into it in the operating-point deck.

## Attempts

| Attempt | Result |
|---|---|
| 2/0.15 units, unit width 1 to 4 um, core ratio 2 to 16, xrs 2 to 30 um | no set within 36% of the schematic's corner spread of the vbp current |
| xrs 5 um with nine xn3 units (review L1) | vbp within 11 mV at tt, 122 mV high at ss_cold |
| 2/0.5 units, 1 : 24 core, nine xn3 units, xp3 and xhead3 as in the schematic (6.25 and 5 um) | levels within 5.6 mV, bias_settle 203.5 ns at ss_cold (extracted), start-up 161.2 ns at ss_cold (schematic) |
| as above with a wider xhead3 and a longer xp3 (10 to 20 um, 0.5 to 0.6 um) | start-up 128.5 to 136.3 ns, vbp 13 to 18 mV high at ff_hot |
| vbf replica of one follower to pay for a larger vbp branch | start-up 161.6 ns at ss_cold, set by the follower gate |
| 13 xn3 units with vbn clamped to 0 V in power-down | start-up 131.1 ns at ss_cold (schematic), 146.9 ns (extracted) |
| vbn fed in power-down by two long pfets | start-up 121.0 ns, but xn3 mirrors the feed and pulls vbp to 0 V in power-down |

The start-up figures of the attempts are from scratch copies of the start-up bench at ss_cold, nominal sample only.
