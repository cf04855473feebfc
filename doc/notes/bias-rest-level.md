# Gate line rest level in power-down

In power-down, lna_bias holds the LNA gate line vbp at 0.32 to 0.41 V, just below its lowest operating level (0.424 V at ss_cold). A weak lvt diode to vss (xhn, 16/4 um, switched by pd through xhs) takes the current of two long pfets from vdd (xhp1 and xhp2, 0.42/20 um each, gated by pdb). All four are off while the element runs, so the operating point does not move (vbp 0.588 V, 7.41 mA for lna_bias and the array at tt). At release the fifteen LNA pfets start near their running current, and the output diode xp3 recharges the line from below as it did before.

| Corner | vbp running | vbp in power-down | Held-level current |
|---|---|---|---|
| tt | 0.588 V | 0.375 V | 0.27 uA |
| ss_cold | 0.424 V | 0.413 V | 0.15 uA |
| ss, 1.62 V, 85 C | 0.458 V | 0.323 V | 0.15 uA |
| ff_hot | 0.670 V | 0.330 V | 0.42 uA |

The power-down levels come from an operating point of lna_bias and the slice array with pd high (signoff sim, scratch deck, scratch corner for ss at 85 C). The held-level current is the difference from the same deck with the line clamped to 0 V. The running levels are the ends of the start-up records of ebc8e60 (signoff sim, scratch runs), with xp3 at 6.25 um. Before that trim, which the design note on the power margin describes, they read 0.580, 0.417, 0.449 and 0.661 V.

The gate line's small-signal resistance, read at 1 kHz with the array attached, is 1.54 kohm at tt, 2.05 kohm at ss_cold and 1.12 kohm at ff_hot. Its 3 pF bypass brings it to about 90 to 110 ohm at 600 MHz.

## Start-up with the line at 0 V

Symptom: the line was clamped to 0 V in power-down, so at release every pfet on vbp started at V_SG = vdd. The start-up bench, which now also prints the supply current of lna_bias and the array (one element) and the settling of vbp itself, read a peak of 16.6 mA at tt against 7.0 mA running, and 21.5 mA at ff_hot. vbp came within 10 mV of its final value 170 ns after release at ss_cold and 185 ns at ss, 1.62 V, 85 C.

Cause: the peak comes from the case with the input starting high. The falling input pulls the gate nodes down through their coupling caps while the nfets are still fully on, so vbp stays near 0 V for 10 to 15 ns and each inverter conducts from rail to rail. With the input starting low, the strong pfets charge rf_in quickly, and that case settles fastest from a low line.

Fix: the held level above. A line above its operating level slows the case with the input low, because only xn3 (0.2 mA) pulls it down. A line far below it slows the case with the input high and draws the largest current. The table gives the start-up bench for each rest level tried (settle_ns, then peak_supply_ma). The ideal sources were in scratch copies of the bench only.

| Rest level | tt | ss, 1.62 V, 85 C |
|---|---|---|
| 0 V, the former clamp | 101.6 ns, 16.6 mA | 137.5 ns, 11.4 mA |
| vdd, through a pfet clamp | 131.8 ns, 7.0 mA | 204.8 ns, 5.0 mA |
| 0 V with a 3.3 pF cap kicked by an inverter at release | 104.0 ns, 16.7 mA | 143.6 ns, 11.5 mA |
| ideal source at 1.2 V | 114.0 ns, 8.1 mA | not run |
| ideal source at 0.58 V | 90.3 ns, 12.6 mA | 147.4 ns, 8.5 mA |
| ideal source at 0.3 V | not run | 131.0 ns, 10.1 mA |
| held level, lvt diode 2/0.5 um | 91.3 ns, 13.5 mA | 135.7 ns, 9.4 mA |
| held level, lvt diode 16/4 um (kept) | 94.1 ns, 14.2 mA | 130.6 ns, 9.9 mA |

Resting at vdd removes the inrush but misses the specification's 150 ns at ss, 1.62 V, 85 C. The 2/0.5 um diode held ss_cold at 0.50 V, above its operating level, and slowed it to 135.1 ns. The held level is a threshold of an lvt nfet and does not follow the operating level up to ff_hot (0.33 V against 0.66 V). A level that did would need a reference running in power-down. ff_hot has the most start-up margin, but it keeps the largest peak.

## Figures before and after

Every run is signoff sim with -j 1 in its own scratch folder. The ss, 1.62 V, 85 C runs use a scratch copy of the configuration with that corner added (high resistor and capacitor corners, as at ss_cold). Before figures at the three sign-off corners are those of the main tree, and the start-up bench's were rerun with its new figures.

| Bench and figure | Corner | Before | After |
|---|---|---|---|
| startup, settle_ns | tt | 101.6 | 94.1 |
| | ss_cold | 123.9 | 129.0 |
| | ff_hot | 77.3 | 72.6 |
| | ss, 1.62 V, 85 C | 137.5 | 130.6 |
| startup, vbp_settle_ns | tt | 128.9 | 121.6 |
| | ss_cold | 170.0 | 174.2 |
| | ff_hot | 92.3 | 87.7 |
| | ss, 1.62 V, 85 C | 185.1 | 178.5 |
| startup, peak_supply_ma | tt | 16.59 | 14.15 |
| | ss_cold | 10.48 | 8.82 |
| | ff_hot | 21.53 | 19.28 |
| | ss, 1.62 V, 85 C | 11.41 | 9.93 |
| bias_startup, settle_ns | tt | 146 | 146.3 |
| | ss_cold | 226 | 226.5 |
| | ff_hot | 95 | 95.7 |
| | ss, 1.62 V, 85 C | not run | 233.1 |
| stability, mu_min | tt | 1.075 | 1.075 |
| | ss_cold | 1.062 | 1.062 |
| | ff_hot | 1.098 | 1.098 |
| | ss, 1.62 V, 85 C | not run | 1.060 |
| wakeup, wakeup_ns | tt | 178.4 | 178.4 |
| | ss_cold | 185.1 | 185.2 |
| | ff_hot | 174.9 | 174.9 |
| powerdown, idd_ua | ff_hot | 0.104 | 0.524 |
| noise, nf_dsb_db | tt | 7.18 | 7.18 |

The held level costs 0.42 uA in power-down at ff_hot, against the specification's 2 uA. vbp itself still comes within 10 mV 45 to 50 ns after the LNA bias at the slow corners, with the line held or at 0 V. The bias start-up bench holds pd low throughout, so the held level does not take part in it.
