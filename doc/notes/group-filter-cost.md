# The group filters' gain and noise, bought back in the slice

The group-line filters (design note on the phase superposition gate) cost 0.22 dB of conversion gain at tt (12.24 against 12.47 dB) and 0.29 dB of the noise estimate (8.13 against 7.84 dB), CI runs of 0836175 and 7b02b7d. This note gives where that went and what bought it back. Every figure below is from a scratch `signoff sim` run of one bench at one corner, nominal devices, on a copy of e2a92a3 with the edits of its row; the slice array is the extracted drawing in every bench that holds it, and the stability bench builds its own schematic slices.

## Cause

Gain: each filter resistor sits in series between its group's capacitors and the bank, and so in series with the bank's resistive load (the 5 kohm half load and the bias resistor of each node, 21.9 kohm then).

Noise: the resistors' own thermal noise. With the filter resistors of the noise bench shorted it reads 7.84 dB, with them noiseless 7.87 dB, and as built 8.13 dB. At the LO, the output noise of the noise bench as built splits into the source 16.7%, the LNA nfets 21.1%, the followers 17.2%, the LNA feedback resistors 14.1%, the mixer switches 9.6%, the filter resistors 6.0%, the load 2.8%, and the LNA pfets, headers and feet 6.5% together.

The resistance sets the isolation and the split of the capacitance hardly matters (design note on the phase superposition gate), so the noise cannot leave the summing node without the interaction coming back. It is bought back in the slice.

## Runs

| Edit | NF at tt | mu, ss_cold / tt | Power at tt | Other |
|---|---|---|---|---|
| none | 8.132 dB | 1.05391 / 1.06512 | 19.563 mW | gain 12.239 dB at tt; array S11 -16.5 dB at tt; phase at tt: outer ring 0.145 deg (CI run of 0836175) |
| bank bias 105 kohm (l 105, was 21.9 kohm at l 21) | 8.108 dB | | | gain 12.379 dB |
| filter share 1.19 kohm (l 2.5, was 1.94 kohm at l 4.8) | 8.024 dB | | | gain 12.335 dB; phase at tt: agreement 0.025 deg and 0.017 dB, outer ring 0.221 deg |
| both | 8.003 dB | | | gain 12.464 dB; agreement 0.025 deg, 0.017 dB, ring 0.232 deg |
| LNA rf 2.82 kohm (l 7.5, was 2.65 kohm at l 7) | 7.840 dB | 1.05183 / 1.0628 | | |
| rf 2.98 kohm (l 8) | 7.578 dB | 1.04999 / 1.06075 | | gain 13.165 dB at tt, 11.126 at ff_hot |
| rf 2.82 kohm, LNA header 15 um (was 10) | 7.621 dB | 1.0547 / 1.06598 | 21.038 mW | |
| the same, bias headers scaled with it | 7.614 dB | 1.05339 / 1.06467 | 20.451 mW | |
| rf 2.82 kohm, LNA foot 24 um (was 16) | 7.727 dB | 1.0523 / 1.06352 | 19.579 mW | array 8 um taller |
| rf 2.98 kohm, foot 24 um | 7.469 dB | 1.05046 / 1.06146 | 19.578 mW | |
| header 15 um, foot 24 um | 7.793 dB | 1.05728 / 1.06904 | | |
| follower xf 12 um (was 8), replica 24 | 8.061 dB | | | follower loop 54.9 / 52.9 / 57.9 deg (tt / ss_cold / ff_hot) |
| follower xf 16 um, replica 32 | 8.029 dB | | | follower loop 56.2 / 54.2 / 59.1 deg |
| LNA nfet 9.6 um (was 6.4) | 7.486 dB | 1.05629 / 1.06966 | 19.683 mW | |
| nfet 9.6 um, pfet 9.4 um (was 9.6) | 7.502 dB | 1.05615 / 1.06947 | 19.548 mW | array S11 -13.4 / -14.4 / -14.2 dB |
| nfet 9.6 um, rf 2.82 kohm | 7.217 dB | 1.05421 / 1.06734 | | |
| rf 2.82 kohm, xf 12 um, bank bias 105 kohm | 7.748 dB | 1.05183 / 1.0628 | 19.564 mW | gain 10.755 dB at ff_hot; array S11 -17.4 / -19.0 / -18.3 dB; phase at tt: outer ring 0.200 deg, agreement -0.010 deg and 0.009 dB |
| xf 12 um alone | | | | phase at tt: outer ring 0.184 deg, agreement -0.010 deg and 0.009 dB |
| **rf 2.82 kohm, bank bias 105 kohm (built)** | 7.817 dB | 1.05183 / 1.0628 | | phase at tt: outer ring 0.159 deg, agreement -0.010 deg and 0.007 dB, S11 -17.4 dB |

With the LNA current held, the slice buys noise in two ways, and each costs a different row. More nfet gm lowers the array's input resistance, 37 ohm as it was, further below 50 ohm: with the nfet at 9.6 um it reads 32 ohm (the noise bench's AC input at 600 MHz) and the array S11 loses 3 dB. A longer rf raises the input resistance and the gain and lowers the noise, but the stability row's least mu sits at 1 MHz, where the pfet's gate is held by its bias and the matched input leaves mu at about 1/|S22|, so it follows the LNA's output resistance there, rf in parallel with the device resistances. A wider header buys mu back only through more current, which the power row cannot take, and a wider foot buys little and makes the array taller. The follower's xf and the bank bias act behind the LNA and touch neither, but a wider xf raises the outer ring at tt by 0.04 degree.

The built slice takes rf at 2.82 kohm (l 7.5) and the bank bias at 105 kohm, and keeps the follower as it was. Resistances are the kit's continuous models at tt and 27 C.

## Result

The clean-clone CI run of 147adf8, against that of 0836175 (the filters, the slice before) and that of 7b02b7d (before the filters, as the README of 93529b2 quotes it):

| Row | 147adf8 | 0836175 | 7b02b7d |
|---|---|---|---|
| gain, tt | 12.86 dB | 12.24 dB | 12.47 dB |
| gain, least corner (ff_hot) | 10.83 dB | 10.21 dB | 10.43 dB |
| noise estimate, tt | 7.82 dB | 8.13 dB | 7.84 dB |
| S11, worst corner (tt) | -17.4 dB | -16.6 dB | -16.6 dB |
| array S11, tt | -17.3 dB | -16.5 dB | -16.5 dB |
| stability, least mu (ss_cold) | 1.0518 | 1.054 | 1.054 |
| outer ring, worst corner | 0.161 deg (ss_cold) | 0.145 deg (tt) | pending at tt; 1.09 deg (ff_hot) |
| wake-up, slowest corner (ss_cold) | 178.4 ns | 177.8 ns | 184.2 ns |
| start-up, slowest corner (ss_cold) | 144.3 ns | 145.2 ns | 145.2 ns |
| follower loop, least margin (ss_cold) | 51.1 deg | 51.0 deg | 51.0 deg |
| power, tt | 19.56 mW | 19.56 mW | 19.56 mW |
| model against transistors, worst corner | -0.339 dB | -0.316 dB | -0.367 dB |
| baseband pole, ss_cold to ff_hot | 29.2 to 41.2 MHz | 29.6 to 41.7 MHz | 30.3 to 41.1 MHz |

Against the element before the filters every row keeps its margin or gains some, except the stability row, whose least mu falls by about 0.002 over the whole sweep at ss_cold (1.0518 against 1.0539 at 1 MHz, 1.0609 against 1.0631 from 0.1 to 3 GHz and 1.0574 against 1.0606 above 3 GHz, scratch runs), and bias_startup, which reads 221.0 against 220.9 ns at ss_cold of its 1000 ns row.

The follower's power-down switches and the LNA current trim that came after took gain and noise at tt to 12.53 dB and 7.94 dB in the CI run of acea63c (design notes on the follower gate kick at power-down release and on the power margin of the element).
