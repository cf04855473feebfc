# Drawn clock generator at ss, 1.62 V, 85 C

Symptom: at ss, 1.62 V, 85 C with high resistors and capacitors (ss_hot in signoff/clock_gen.toml) the extracted clock_gen of 717e17b stops dividing at LO 800 MHz. Each phase rises once after lo_sync, and then every LO line stays at vdd, so every mixer switch is on at once (`signoff sim signoff/clock_gen.toml clock --corner ss_hot` on 18ba238). The element with the drawn block as a leaf has no output there (`make element-drawn` on 18ba238, the record's first version). The schematic divides at this corner, and so does the drawing at LO 400 MHz and at 27 C and 55 C. The signed-off corners are all cold or fast for the slow devices, so no run had met it.

## Cause

The inner nodes of that run were saved in a scratch copy of its run folder. After the I latch's first write, tb falls within 135 ps of the rising bp, but t is raised by the cross pair alone, and fbb (the feedback inverter on t) falls only once t has risen. The Q latch meanwhile writes on the rising bn with both data inputs high, fbi from the fast edge and fbbi not yet down, so one stack pulls its tb down and the other holds its t low until fbbi falls. Each latch's regeneration therefore waits for the other's. At ss_hot the chain outlasts a half bench period, and the next write comes while both nodes of a latch are still low. Both data of the other latch are then high, and from then on every write pulls both nodes of both latches low. Within a half period the cross pairs lift them only to 0.77 V, so the latches stay there, with i, ib, q and qb at 1.53 to 1.64 V and every NAND on.

At 1.62 V the slow devices are slower hot than cold, and the latch's regenerated edge is the slowest step. t carries about 46 fF, most of it the lvt pfet gates of the cross pair, the rail buffer and the feedback inverter, behind one 3 um lvt pfet. bp and bn swing only 0.25 to 1.39 V there, which slows the writes, but widening the receivers' second stages did not make the block divide (below), so the receivers are not the cause.

## Fix

The feedback inverters' nfets are now nfet_01v8_lvt at 2 um against nfet_01v8 at 1 um, which puts their threshold low, so fbb falls early in t's rise and the other latch's regenerating node is freed sooner. At ss_hot and LO 800 MHz fbb crosses mid-supply 82 ps after t. The write stacks' tails are 9 um against 6 um, because the I latch writes through three nfets in series. Both changes are in circuits/clock_gen.sp, and layout/clock_gen.py draws them in the same rows, so the block stays 62.6 x 91.3 um.

## Trials

Each trial changed sizes in a scratch worktree of 717e17b, was drawn by layout/clock_gen.py with the junctions written back into the schematic, extracted by `signoff extract`, and run on a scratch copy of the clock bench deck with the inner nodes saved. The figures are non-overlap, quadrature error and rail gap at ss_hot and LO 800 MHz.

| Change from the sizes of 717e17b | ss_hot, LO 800 MHz |
|---|---|
| none | stops dividing, both nodes of each latch low |
| receivers' second stages 1.5 times wider (4.5 and 2.25 um) | stops dividing |
| cross-pair pfets 4.5 um | stops dividing |
| rail buffer and feedback pfets on pfet_01v8 at 0.18 um, for less gate on t | stops dividing |
| feedback nfets nfet_01v8_lvt, 1 um | 106.1 ps, 2.08 degree, 338.3 mV |
| feedback nfets nfet_01v8_lvt, 2 um | 90.2 ps, 3.02 degree, 272.8 mV |
| feedback nfets nfet_01v8_lvt, 3 um | 45.4 ps, 4.68 degree, 219.5 mV |
| lvt 2 um, feedback pfets 1 um | stops dividing |
| lvt 2 um, receivers as above | 87.4 ps, 2.60 degree, 255.4 mV |
| lvt 2 um, cross-pair nfets 1.5 um | 60.3 ps, 3.13 degree, 203.6 mV |
| lvt 2 um, cross-pair pfets 2.5 um | 2.8 ps, 3.14 degree, 93.4 mV |
| lvt 2 um, receivers, cross-pair pfets 4.5 um | stops dividing |
| lvt 2 um, tails 9 um (as built) | 80.8 ps, 2.52 degree, 244.6 mV |
| lvt 2 um, tails 12 um | 77.3 ps, 2.29 degree, 245.1 mV, and -16.8 ps at LO 880 MHz |
| lvt 2 um, tails 9 um, clock nfets 7 um | 52.5 ps, 2.50 degree, 172.6 mV |
| lvt 2 um, an nfet pull-up on the rising node during each write (4 um on the clock, 3 um on each data input, netlist only) | 210.5 ps, 3.29 degree, 735.0 mV |

The pull-up shortens the regenerated edge from 254 to 175 ps, but the pulses shrink to 107 ps. Each pulse starts on a write edge and the slow rise of a rail (410 ps from 20 to 80% at ss_hot), and ends on a regenerated edge and the fast fall of the next rail, so a faster regeneration ends every pulse sooner. The lvt 2 um feedback with 9 um tails was built because it keeps the non-overlap and the swing of the present block at the signed-off corners and divides up to LO 880 MHz at ss_hot (with -35.2 ps of overlap there, and not at 960 MHz).

## Results

Extracted (`signoff run signoff/clock_gen.toml` on 0b8a30b, which passes DRC and LVS):

| Corner | Non-overlap, 400 / 800 MHz (ps) | Quadrature error, 400 / 800 MHz (degree) | Rail gap, 400 / 800 MHz (mV) |
|---|---|---|---|
| tt | 37.0 / 43.0 | 0.64 / 1.11 | 36.0 / 12.9 |
| ss_cold | 36.5 / 52.4 | 0.85 / 1.62 | 36.6 / 172.5 |
| ff_hot | 51.2 / 57.0 | 0.51 / 0.93 | 30.4 / 8.5 |
| ss_hot | 55.3 / 80.8 | 0.89 / 2.52 | 33.4 / 244.6 |

Against 7f6a05e the non-overlap is 7 to 10 ps less at LO 400 MHz, the rail gap at ss_cold and 800 MHz is 62 mV less, and the quadrature error at ss_cold and 800 MHz is 0.37 degree more. lo_nonoverlap and lo_nonoverlap_hot hold at every corner, rail_gap_mv at tt and ff_hot, and lo_iq_error at ff_hot only, as before. At ss_hot and 800 MHz the pulses are 216 to 229 ps wide and peak at 1.38 to 1.42 V, and the rails rise from 20 to 80% in 400 ps (a scratch copy of that run with the inner nodes saved). The schematic with the drawn junctions reads 34.7, 37.2, 44.9 and 50.3 ps, 0.068, 0.072, 0.056 and 0.115 degree and 27.4, 42.5, 23.3 and 76.8 mV at tt, ss_cold, ff_hot and ss_hot (`signoff sim signoff/clock_gen.toml clock --schematic` on the circuit of 0b8a30b), so on the schematic the rail gap at ss_cold now holds.

With the drawn block as a leaf of the element, code 0x00 at ss_hot and LO 800 MHz reads 11.05 dB of conversion gain, S11 of -28.3 dB and 80.3 ps of non-overlap (`make element-drawn` on 0b8a30b, doc/data/element_drawn_ss_hot.csv). The power bench with the drawn block reads 19.73 mW at tt against 19.71 mW before (`signoff sim sweeps/element_drawn.toml power --corner tt` on 0b8a30b), and with the schematic 18.88 mW (`signoff sim signoff/piquad.toml power --corner tt` on the circuit of 0b8a30b).

## Mismatch

In six fixed-seed samples of the extracted block at ss_hot every sample divides, with non-overlaps of 41.6 to 57.0 ps, quadrature errors of 2.55 to 7.96 degrees and rail gaps of 245 to 433 mV (`signoff sim signoff/clock_gen.toml clock --corner ss_hot --samples 6` on the circuit of 0b8a30b). With 2 um lvt feedback nfets and 6 um tails the same samples read 2.54 to 10.16 degrees and 282 to 581 mV.

Four elements on one lo_sync spread their first lo0 edges as follows at ss_cold and LO 800 MHz, the larger of lo_align's steps and its search.

| Run | Nominal parameters | Sample 1 | Sample 2 |
|---|---|---|---|
| drawn and extracted (`make lo-align-drawn` on 0b8a30b, doc/data/lo_align_drawn.csv) | 14.90 ps | 144.49 ps | 222.04 ps |
| the same, steps only | 1.07 ps | 49.40 ps | 62.22 ps |
| schematic (`make lo-align-sweep` on 0b8a30b, doc/data/lo_align_sweep.csv) | 2.61 ps | 5.22 ps | 23.64 ps |
| schematic of 18ba238 (the same sweep, scratch run) | 3.33 ps | 29.60 ps | 11.91 ps |

The drawn block is far more sensitive to mismatch than its schematic, and even at the nominal parameters the search finds a lo_run phase at which one drawn element starts 14.9 ps apart from the others. Both stand in signoff/pending (clock_gen, lo_alignment_samples).
