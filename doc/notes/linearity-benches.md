# Linearity benches

`make linearity` runs two benches of sweeps/linearity.toml at tt on the extracted array, each over input power with `signoff sim --at prf_dbm=...`, and tools/linearity.py writes doc/data/linearity_tt.csv. Both hold code 0x00 at LO 600 MHz, start biased from the operating point like the element bench, and read the baseband vector after a mean over one LO period.

The compression bench (benches/compression.sp) is the element bench's stimulus at one code, a tone 5 MHz below the LO with its 40 ns window and the same fit, so its lowest level reads the element bench's gain (10.087 dB at -40 dBm against 10.08 to 10.09 dB). The input 1 dB compression point is interpolated where the gain has fallen 1 dB below its value at the lowest level.

The two-tone bench (benches/two_tone.sp) puts two tones of equal available power 7.5 and 10 MHz below the LO. The product 2 f1 - f2 then lands 5 MHz below the LO, where the compression bench reads the gain, and 2 f2 - f1 at 12.5 MHz. The 400 ns window holds whole periods of both tones and every product on a 2.5 MHz grid, so the fit of all of them with their images and DC takes them apart exactly. The input intercept of one level is P_in + (G - IM3)/2, with IM3 the product at the port reference relative to one tone's available power and G the gain at the product's own offset, taken from the compression bench's lowest level.

## Results at tt

From `make linearity` run on 1989ce8, the built slice with its followers (doc/data/linearity_tt.csv, extracted array), beside the first cut without followers:

| Figure | Built slice | First cut |
|---|---|---|
| Input 1 dB compression, single tone 5 MHz below the LO | -8.2 dBm | -4.2 dBm |
| Input IP3 from the levels of -25 and -20 dBm a tone | 5.0 and 4.4 dBm | 6.2 and 6.5 dBm |
| Growth of the product from -35 to -30, -30 to -25 and -25 to -20 dBm | 1.62, 3.43 and 3.25 dB/dB | 2.54, 2.72 and 2.87 dB/dB |

At the two lowest levels the product grows by much less than 3 dB a dB, so something near 5 MHz that does not follow the cube of the input sits under it there (-62.7 dB of the tones at -35 dBm), and the intercept of 2.6 dBm at -35 dBm reads low. We quote the two highest levels, where the growth is close to 3. A cubic alone would put the intercept 9.6 dB above the 1 dB compression point, at about 1.4 dBm, so the built slice compresses more sharply than a cubic. The gain falls by 0.56 dB at -9 dBm and by 2.24 dB at -6 dBm. No run has placed the stage that clips first. The run's lo_sync is the two-flop design, which only starts the divider before the windows.

## Problems met

| Symptom | Cause | Fix |
|---|---|---|
| The first two-tone run, with tones 10 and 15 MHz below the LO, read a product that grew 2.0 to 2.6 dB a dB from -35 to -20 dBm | Tones whose offsets are 2 to 3 put 2 f1 - f2 exactly on their difference frequency, where an even-order product of the two tones can sit. With the tones moved the growth came closer to 3, which points there, though the even-order product itself was not read | Tones 7.5 and 10 MHz below the LO, whose difference of 2.5 MHz is clear of both third-order products, with a 400 ns window for the 2.5 MHz grid |
