# Slice isolation buffer against the code curvature

This note records the attempts on the curvature of the element's response in its code (design review R14). The change is not built into the slice yet, because its review found two faults (C1 and C2 below) that must be fixed first.

Symptom: the fifteen slices share rf_in, and the first cut's response goes as C (1 + beta |C|^2) in the code vector C. On the port reference at tt, with the tone 10 MHz below the LO, H/z of code 0x80 (|C| = 1) differs from that of code 0x00 (|C| = 15) by 1.05 dB and -3.4 degrees. Of that, 0.87 dB and 2.6 degrees is the input division v(rf_in)/(E/2). The phase bench's superposition gate needs that step about six times smaller.

Cause: a passive mixer has no reverse isolation. Each LNA output carries the baseband vector turned back by its own rotation, and the feedback resistors return the sum over the slices to rf_in, which is proportional to V conj(C). The Miller match of each LNA then follows what the bank returns.

Change tried: each slice drives its mixer through a small common-source buffer, so the mixer no longer hangs on the LNA output, which is also the feedback node. The buffer is a nfet_01v8_lvt whose gate is the LNA output, with a pfet_01v8_lvt current source on vbp, both 0.3 times the LNA's devices and with supply cuts of their own. Its output drives the 2 pF coupling cap, a 0.9 kohm res_high_po to 0 V at the mixer node, and the mixer. The LNA pfet goes from 12 to 7 um so that the array stays near its old current, the feedback resistor from 2.3 to 5.9 kohm to keep R_in near 50 ohm with the LNA output unloaded, and the bank capacitors from 14.8 to 12.8 pF a node because the buffer's source resistance (about 0.8 kohm) is higher than the loaded LNA's.

## Attempts

The step is (H/z at 0x80) / (H/z at 0x00), from a five-code design bench that runs the whole element at LO 600 MHz with one -30 dBm tone at 590 MHz and steps through codes 0x00, 0x80, 0x01, 0x03 and 0x02 with 100 ns windows (whole periods of the baseband tone).

| Attempt | Change | Corner | Step, H/z | Input division step | Gain, code 0x00 | Worst S11 of the five codes | Power, LO 800 MHz | mu_min | Start-up (rf_in and LNA output) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | first cut | tt | 1.05 dB, -3.43 deg | 0.87 dB, 2.59 deg | 10.8 dB | -19.1 dB | 17.0 mW | 1.075 | 84 ns |
| 1 | buffer at 0.3 of the LNA with its own gate RC, LNA pfet 10 um, Rf l = 17 um, mixer-node resistor l = 3 um, bank 10.4 pF | tt | -0.026 dB, 0.16 deg | -0.015 dB, -0.04 deg | 18.8 dB | -30.8 dB | 18.9 mW | 1.046 | 108 ns |
| 2 | LNA pfet 7 um, mixer-node resistor l = 1.5 um, bank 12.8 pF | tt | -0.015 dB, 0.15 deg | -0.005 dB, -0.02 deg | 14.8 dB | -33.5 dB | 16.1 mW | 1.043 | 103 ns |
| 2 | the same | ss_cold | -0.006 dB, 0.02 deg | -0.006 dB, -0.005 deg | 14.9 dB | -41.6 dB | | 1.033 | 131 ns |
| 2 | the same | ff_hot | 0.061 dB, 0.09 deg | -0.003 dB, -0.007 deg | 12.4 dB | -24.5 dB | | 1.059 | 83 ns |
| 3 | attempt 2 with the 3 pF vbp bypass of lna_bias and the buffer pfet gate on vbp without its own RC | tt | -0.013 dB, 0.13 deg | 0.000 dB, -0.01 deg | 14.8 dB | -30.6 dB | 16.4 mW | 1.043 | 97 ns |
| 3 | the same | ss_cold | -0.006 dB, 0.00 deg | 0.002 dB, 0.01 deg | 14.8 dB | -33.4 dB | | 1.034 | 121 ns |
| 3 | the same | ff_hot | 0.067 dB, 0.08 deg | 0.000 dB, -0.01 deg | 12.3 dB | -25.5 dB | | 1.060 | 75 ns |

Attempt 1 met the step by a wide margin, but it had 8 dB more gain than the first cut and drew 7.7 mA in the slice array, because the LNA current hardly falls with its pfet width (0.40 mA at 10 um): that pfet sits near the edge of triode, so the mirror ratio to the bias pfet is not what sets its current. Attempt 2 takes the LNA to 0.32 mA and the buffer to 89 uA at tt, and lowers the buffer's load for about 4 dB less gain, so the buffer gain into the mixer node is about 0.5, which also halves what its overlap returns. Attempt 3 drops the buffer's own gate RC, which cost about 20 ns of start-up at ss_cold, now that vbp has its RF bypass.

On attempt 3 the element bench reads 15.2 to 15.3 dB of gain, 0.17 degree of rotation error and -30.7 dB of S11 at tt, the wake-up bench 178.2 ns at tt and 182.2 ns at ss_cold, and the noise bench 5.79 dB. The power figure of 16.4 mW is from the power bench with lo_sync's quarter.

## Why it is not built yet

The phase bench, run at tt on attempt 3, reads -0.05 degree and +0.59 dB on its superposition gate. Its review found the cause and a second fault:

- The buffer makes third-order products of the bench's two tones. With two -30 dBm tones at 590 and 600 MHz and a static LO, the product at 580 MHz at the mixer node is 1.50% of the tone at tt, 2.43% at ss_cold and 0.50% at ff_hot, against 0.02% in the first cut, while at the LNA output it is only 0.07%. The buffer's gate carries the unloaded LNA's swing (65 mV a tone at tt) at 89 uA. The product lands at +20 MHz in baseband, and a 20 ns window fitted for +10 MHz, -10 MHz and DC takes it in with a gain of 2.76, so each segment is off by about 3.4% at a phase that turns 0.82 of a cycle from segment to segment. That accounts for the gate reading. With both tones at -40 dBm the same run at tt reads -0.01 degree and 0.11 dB on the gate, still a miss in gain, and its records give 1.11 degrees RMS by superposition.
- The buffer output's DC is set only by the balance of its pfet and nfet, with the 2 pF coupling cap on it. At ss_cold it comes within 10 mV of its final value only 258 to 272 ns after release, with a 42 ns tail, and the start-up bench, which stores rf_in and the LNA output, does not see it.

Next: bring the buffer's input swing against its overdrive down (less LNA gain, which has 8.8 dB to spare at tt and 6.3 dB at ff_hot, or a degenerated buffer with a wider nfet), aiming at a 580 MHz product of 0.15% or less at the mixer node at ss_cold, give the buffer output a defined DC level that settles in well under 40 ns, and add that node and vbp to the start-up bench.

## Runs

Every figure is schematic, one sample and no mismatch, from signoff sim with scratch configurations at the corner given: the five-code design bench, the project's stability, start-up, noise, power, element and wake-up benches on the changed slice, a two-tone run of the slice array with a static LO for the products, and the project's phase bench at tt (with `--samples 0`).
