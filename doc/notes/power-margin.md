# Power margin of the element

The power row allows 20 mW at tt with the LO at 800 MHz, and we keep at least 0.5 mW of it free, because the lo_sync rework can add up to 0.01 mW to the element's share. The element read 19.563 mW in the CI run of 147adf8, so about 0.12 mW had to come out of the blocks that this work owns (lna, lna_buffer and lna_bias). clock_gen is being redesigned on its own and was left alone.

The trim that was kept widens the output diode of the gate line, xp3 in lna_bias, from 6 to 6.25 um at the same length. vbp then sits a little higher (0.588 V against 0.580 V at tt) and each LNA pfet, a mirror of xp3, carries a little less current. The current of lna_bias and the array falls from 7.48 to 7.41 mA at tt. The branch of xp3 itself keeps its 0.2 mA from xn3, so the gate line's resistance, and with it the start-up of vbp, barely moves.

## Candidates

Power is from the power bench at tt, the other figures from the benches named, all signoff sim with -j 1 in scratch folders on the extracted array unless marked schematic.

| Candidate | Power at tt | Cost to other rows |
|---|---|---|
| none (CI run of 147adf8) | 19.563 mW | |
| xp3 6.1 um (commit 61b1df8) | 19.490 mW | stability at tt 1.0627 against 1.063, too little saving |
| xp3 6.25 um (kept, commit ebc8e60) | 19.407 mW | see the table below |
| vbf replica of one follower in place of two (xrp 6.7 um, xrn 8 um, two 2.6 kohm resistors in series) | 0.116 mW less than the kept trim alone (19.291 mW with both) | start-up 148.9 ns at ss_cold against 126.4 ns, and the follower output dips to -0.32 V at tt and -0.38 V at ff_hot (schematic, with the power-down switches of the design note on the follower gate kick) |
| follower current 5% lower (xp4 wider) | about 0.12 mW saved by hand, not run | moves the follower loop margin and the phase rows, which the followers are there to protect |

The replica candidate was run with xp3 at 6.25 um in a scratch copy of the configuration, so its saving is the difference from the kept trim. The replica of one follower doubles the output resistance of vbf (xrr goes from 2.6 to 5.2 kohm), and vbf is what recharges the fifteen follower gates at release, so it costs start-up directly. The LNA current is common to every slice, so a small step moves gain, noise and match a little and leaves the phase agreement, which compares codes of the same array, alone.

## Figures of the kept trim

The CI figures are from the clean-clone CI run of 147adf8. The new figures are scratch runs of ebc8e60, which also carries the power-down switches of the design note on the follower gate kick.

| Row | Corner | CI, 147adf8 | ebc8e60 |
|---|---|---|---|
| power | tt | 19.563 mW | 19.407 mW |
| powerdown | ff_hot | 0.528 uA | 0.580 uA |
| stability, least mu | tt | 1.063 | 1.0626 |
| | ss_cold | 1.0518 | 1.0517 |
| | ff_hot | 1.081 | 1.0804 |
| noise, NF | tt | 7.82 dB | 7.945 dB |
| element gain | tt | 12.86 dB | 12.53 dB |
| | ss_cold | 13.47 dB | 13.12 dB |
| | ff_hot | 10.83 dB | 10.50 dB |
| element S11, worst | all | -17.4 dB | -18.1 dB (tt) |
| bias_startup | tt | 142.9 ns | 142.2 ns |
| | ss_cold | 221.0 ns | 220.0 ns |
| | ff_hot | 93.6 ns | 93.1 ns |
| follower_loop | tt | 53.0 deg | 53.4 deg |
| | ss_cold | 51.1 deg | 51.4 deg |
| | ff_hot | 56.1 deg | 56.5 deg |
| wakeup | tt | 173.6 ns | 173.5 ns |
| | ss_cold | 178.4 ns | 178.1 ns |
| | ff_hot | 171.5 ns | 171.6 ns |
| superposition_phase | tt | -0.010 deg | -0.024 deg |
| | ss_cold | 0.012 deg | 0.010 deg |
| | ff_hot | 0.045 deg | -0.101 deg |
| superposition_gain | tt | 0.007 dB | 0.005 dB |
| | ss_cold | 0.003 dB | 0.002 dB |
| | ff_hot | 0.008 dB | 0.006 dB |

The ff_hot phase agreement moved by 0.15 degree, inside the range of -0.115 to 0.101 degree that window shifts of 10 and 30 ns already gave on the CI record at ff_hot, where a small part of the record is not repeated by the segments (design note on the phase bench cost).

Most of the noise change, and we expect most of the gain change, comes from the drawing of the power-down switches and not from the trim. On the schematic the noise figure moves only from 7.678 to 7.687 dB with both changes, and in a scratch copy of the extracted noise run xp3 at 6 um reads 7.939 dB against 7.945 dB at 6.25 um (design note on the follower gate kick). The gain was not split by a run. By hand, 1% less LNA current lowers its transconductance by about 0.5%, which is worth about 0.04 dB.

The power-down current rises by 0.05 uA at ff_hot, well inside the 2 uA row. The new power-down switches add fifteen inverters like the LNA's own, whose off leakage we take to be most of that rise (not split out by a run).
