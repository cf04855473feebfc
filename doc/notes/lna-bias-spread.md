# LNA current spread of the self-biased inverter

Symptom: fifteen self-biased inverters (pfet_01v8_lvt at L = 0.35 um, nfet_01v8_lvt, sized for 0.4 mA at tt) drew 1.9 mA at ss_cold, 5.5 mA at tt and 9.9 mA at ff_hot in an operating point of the array alone. Their transconductance moved from 0.52 to 1.33 times its typical value, and the input resistance of a shunt-feedback LNA goes roughly as 1/gm, so S11 could not stay under -10 dB over codes and corners.

Cause: at 1.62 V and -20 C the two thresholds take up most of the supply, so the current of an inverter whose gates are joined falls by about three.

Fix: the pfet gate is AC-coupled from the input through a 0.5 pF cap_mim_m3_1 and biased through 10 kohm from a constant-gm reference (lna_bias), so the pfet is a mirror of the reference and the nfet self-biases through the feedback resistor at that current. With an ideal reference current the array drew 6.1 to 6.6 mA over the three corners; with the constant-gm reference it draws 5.0 mA (ss_cold), 7.6 mA (tt) and 11.2 mA (ff_hot) for an earlier resistor of 3 kohm, while gm stays within -12% and +10% of tt. The reference resistor was then raised to 3.3 kohm for 0.4 mA a slice at tt. Later the output diode xp3 was widened from 6 to 6.25 um for power margin, which takes 1.0% off the current of lna_bias and the array at tt (7.48 to 7.41 mA at the end of the start-up record, design note on the power margin).

Runs: operating point and 600 MHz AC of the array with a resistive load, signoff sim at tt, ss_cold and ff_hot, before the element benches existed.
