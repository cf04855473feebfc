# Bias noise on the LNA gate line

Symptom: the noise estimate read 8.0 dB DSB at tt, with a spot noise figure of 7.7 dB at f_LO, against about 7 dB in the noise budget.

Cause: vbp had no RF bypass. The bias generator's own noise reached the fifteen pfet gates through their 10 kohm gate resistors, in phase, so it added coherently at the output. The per-device output noise of the noise bench's .noise run at 600 MHz (a summary point, summed by device) gave:

| Contributor | Without bypass | With 3 pF bypass |
|---|---|---|
| lna_bias diode nfet xn1 | 18.0% | under 0.5% |
| lna_bias in all | 24.7% | 1.0% |
| the fifteen LNA nfets | 18.2% | 24.3% |
| feedback resistors | 14.3% | 18.4% |
| 50 ohm source | 17.0% | 21.4% |
| spot noise figure at f_LO | 7.70 dB | 6.70 dB |
| DSB estimate (noise bench) | 8.00 dB | 7.07 dB |

Fix: a cap_mim_m3_1 of 3 pF from vbp to vdd, the pfets' source side, in lna_bias. The gate line must recharge it from its power-down level, so the start-up bench slowed from 84, 103 and 65 ns to 94, 116 and 71 ns at tt, ss_cold and ff_hot, against the 150 ns row. A 5 pF bypass took lna_bias's share to 0.4% and the estimate to 7.05 dB but the start-up to 101, 124 and 75 ns, so the smaller one was kept.

Runs: a copy of the noise bench with `noise v(sum) vsrc lin 1 600e6 600e6 1` and the noise1 plot written out (signoff sim at tt), the noise bench and the start-up bench (signoff sim at tt, ss_cold and ff_hot), before and after.
