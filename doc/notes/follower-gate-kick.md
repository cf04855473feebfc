# Follower gate kick at power-down release

In power-down each follower gate is now tied to its LNA output by a small transmission gate (xclamp and xclampp in lna_buffer, switched by pd and a local inverse). The 0.25 pF coupling cap between them then holds almost no charge at rest, whatever level the LNA output and rf_in rest at. At release the gate moves with the LNA output and returns to vbf through its 5 kohm, so no node is pushed outside the supplies and vbf has little charge to put back. While the element runs, both switches are off and the operating point is unchanged. This is the fix of design review R33.

The switches sit in the LNA row of the drawn slice, next to lna_out, and reach the gate through a second strap from the coupling cap's top plate down to the LNA channel. The slice pitch stays at 47.60 um and the array grows from 223.2 to 225.4 um in height, for two more tracks in the LNA channel (gate and the switches' own pd inverse). Moving the mixer switches left by one device put the lo0 label on a metal3 strip between a slice's two coupling-cap straps, which has no stitch to its metal2 track, and LVS then found lo0 open. The LO labels are now placed on the metal2 tracks.

## Symptom

The start-up bench at ss_cold read 144.3 ns at nominal devices and 120.3 to 169.6 ns over the ten fixed-seed mismatch samples, against the 150 ns row (signoff sim, scratch run of 6bf2cf8). The slowest node was the follower gate in the case with rf_in resting high. There the gate fell to -1.05 V about 2.7 ns after release and vbf, which the fifteen gates pull through their resistors, fell to -0.88 V. The bench also started that case at 1.8 V at every corner, above the 1.62 V supply at ss_cold.

## Cause

The gate was clamped to 0 V in power-down, so with rf_in and the LNA output resting at the supply the coupling cap held the whole supply voltage. At release the LNA nfet, with its gate still at the supply, pulls the output down by about 1.4 V within 4 ns, before rf_in discharges through the feedback resistors. The cap passes that step to the gate, which stops only where the clamp's drain junction conducts. The shared vbf line then has to recharge fifteen caps by about 1 V through the replica's output resistance (about 3 kohm, mostly xrr), which took 144 ns at ss_cold (the replica's resistance is a hand estimate).

## Fix

The gate follows the LNA output in power-down. An nfet alone from gate to lna_out (attempt B4 of the design note on the slice isolation buffer) passes only up to about one threshold below the supply, so with the output at 1.62 V the gate rested at 0.69 V and still fell to -0.69 V at release at ss_cold. The pfet in parallel passes the high levels as well. In power-down the fifteen gates also pull vbf, and through it the replica diode xrn, toward the LNA output level, which is harmless because rf_in is the only source of that current and is DC-blocked.

The bench now starts the high case at vdd and prints startup.excursion_v, the furthest that any of rf_in, the LNA output, the follower gate and output, the LNA pfet gate, vbp, vbq and vbf goes below vss or above vdd after release, in either case. The startup_excursion row holds it to 0.3 V at every corner. The startup_samples row holds start-up over the ten mismatch samples at ss_cold to the startup row's 150 ns.

## Runs

Every run is signoff sim with -j 1 in its own scratch folder, on the extracted array unless marked schematic. Before figures are from 6bf2cf8 with the new start-up bench. After figures are from ebc8e60, which also carries the power trim of the design note on the power margin. The ss, 1.62 V, 85 C corner is a scratch copy of the configuration with that corner added (high resistors and capacitors).

| Figure | Corner | Before | After |
|---|---|---|---|
| startup.settle_ns | tt | 100.8 | 96.4 |
| | ss_cold | 144.1 | 132.5 |
| | ff_hot | 77.3 | 76.7 |
| | ss, 1.62 V, 85 C | 134.35 | 129.3 |
| startup.excursion_v | tt | 1.043 | 0.072 |
| | ss_cold | 1.054 | 0.010 |
| | ff_hot | 1.011 | 0.132 |
| | ss, 1.62 V, 85 C | not run | 0.109 |
| startup.settle_ns, ten samples | ss_cold | 120.3 to 169.6 (three above 150) | 120.9 to 139.1 |
| startup.excursion_v, ten samples | ss_cold | not run | 0.009 to 0.010 |

The ss, 1.62 V, 85 C figure before is a scratch run of main, and the ten-sample figure before was read with the high case at 1.8 V. The largest excursion after the fix is the follower output (buf) at ff_hot, which dips to -0.13 V when the gate falls with the LNA output.

With the kick gone the follower nodes settle in 78 to 112 ns, and the slowest node at every corner is rf_in. At ss_cold it is the case with rf_in starting low (132.4 ns), whose tail follows vbp back down after the rising input kicks the pfet gates up (design note on the gate line rest level). That case did not change, so the startup row keeps about 2.5 ns of its 15 ns target margin at ss_cold.

| Attempt | Change | Result at ss_cold, schematic |
|---|---|---|
| 1 | gate clamp nfet from vss to lna_out | 126.3 ns, gate down to -0.69 V |
| 2 | transmission gate to lna_out (kept) | 126.4 ns, 0.064 V of excursion |
| 3 | the same with a replica of one follower in place of two | 148.9 ns, vbf slower by its doubled output resistance |

## Cost in noise

The extracted array reads 7.94 dB of noise figure at tt against 7.82 dB before, while the schematic moves only from 7.678 to 7.687 dB. The cost is the gate's second strap, which runs from the coupling cap under the rf_in band down to the LNA channel and adds about 1.5 fF from each follower gate to rf_in. That is feedback from an inverted copy of the LNA output onto its input, beside the 2.4 fF that lna_out already had. With that strap left out of a scratch drawing (which then fails LVS, so it serves only as a probe) the noise bench read 7.820 dB. The noise row keeps 1.06 dB of margin, so the drawing was kept for now. Bringing lna_out up to the output row and placing the switches there would avoid crossing the band.

The figures are the noise bench at tt, signoff sim with -j 1 in scratch folders.

| Drawing | nf_dsb_db at tt |
|---|---|
| 6bf2cf8 | 7.816 |
| ebc8e60, switches in the LNA row | 7.945 |
| the same with xp3 at 6 um (scratch copy of the run folder) | 7.939 |
| the same with the gate track at the top of the LNA channel and the switches at the row's left end | 7.939 |
| the same without the gate's second strap (probe only) | 7.820 |

