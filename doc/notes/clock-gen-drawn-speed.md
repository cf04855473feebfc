# Drawn clock generator at ss_cold

Symptom: the row drawing of clock_gen (design note on the clock generator layout) divides once extracted and meets its three rows at tt and ff_hot, but at ss_cold it stops dividing at LO 800 MHz, where lo0 gives 2 pulses in the 16 LO periods of the window (`signoff run signoff/clock_gen.toml` on f0e28ec).

| Corner | lo_nonoverlap (ps) | lo_iq_error (degree) | rail_gap_mv (mV) |
|---|---|---|---|
| tt | 39.0 | 0.81 | 34.5 |
| ss_cold | no value, does not divide at 800 MHz | | |
| ff_hot | 46.3 | 0.48 | 24.0 |

Cause: at ss_cold and a 1.6 GHz bench clock the pull-ups built from series pfets no longer reach the rail within half a bench period once the drawn wiring hangs on their outputs. ck is pulled up by two 5/0.35 um lvt pfets in series into 16 fF of wiring and about 25 um of latch and inverter gates. It swings from 0 to 0.24 V, so the capture flop never takes lo_sync and run never rises. The divider clocks en2 and enb2 reach 0.77 and 0.5 V. These levels are from the extracted netlist of that run in a scratch copy of the clock bench's ss_cold folder with the inner nodes saved.

## Wiring the circuit tolerates

The schematic was run with the same capacitance lumped on every fast net (ss_cold, scratch copies of circuits/clock_gen.sp in the clock bench, on the sizes and junctions of ddb6942).

| Lumped wiring | ss_cold, LO 800 MHz |
|---|---|
| none | divides, 41.0 ps, 0.073 degree, 34.1 mV |
| 3 fF on every fast net | divides, rail gap 60.4 mV |
| 5 fF on every fast net | stops dividing |
| 10 fF on the receivers only | stops dividing |
| 10 fF on the divider clocks only | stops dividing |
| 10 fF on the divider rails only | stops dividing |
| 10 fF on ck and ckb only | divides, 41.0 ps |
| 10 fF on the NOR and NAND nodes only | divides, rail gap 93.7 mV |
| 10 fF on the driver inputs and LO outputs only | divides, rail gap 73.9 mV |

The drawing puts 5.6 to 16.1 fF on the stage outputs among these nets, so every stage of the fast path is short of drive, not one of them. `make clock-wiring` runs the extracted block at LO 800 MHz with every wiring capacitor of its extraction scaled (doc/data/clock_wiring.csv). On f0e28ec it divides at tt at the drawn wiring (39.0 ps, 0.81 degree, 27.5 mV at 800 MHz) and stops at 1.5 times it, and it divides at no factor at ss_cold.

## Resizing tried

Each trial scaled the widths of groups of devices in a scratch copy of the schematic and hung the wiring capacitors of the extraction on the same nets, so that a size can change without a redrawing. With the sizes of f0e28ec the copy fails at ss_cold as the extraction does, and at tt it reads 37.0 ps, 0.78 degree and 34.6 mV at 2.79 mA against 39.0 ps, 0.81 degree and 34.5 mV at 2.78 mA for the extraction. The first two trials below hung the wiring of an earlier iteration of the drawing, the others that of f0e28ec.

| Trial | ss_cold, LO 800 MHz | Supply current at tt, LO 800 MHz |
|---|---|---|
| sizes of f0e28ec | stops dividing, ck 0 to 0.24 V | 2.78 mA (extracted), 2.34 mA for the schematic |
| every stage but the drivers 1.3, 1.5 and 1.75 times | stops dividing | |
| the ck stack 2 to 3 times, the divider clock gates' pfets 2 times | stops dividing, bp and bn no longer fall below 0.6 V | |
| receivers 2 times, their second stages and copies 2.5 times, clock gate pfets 2 and nfets 1.5 times, ck stack 2.5 times | every divider clock and ck at full swing, but ckb reaches 1.05 V and the capture clocks never toggle | |
| the same with the ckb stage 2 times | stops dividing; divides at tt (16.1 ps, 0.50 degree, 33.6 mV) and ff_hot (37.1 ps, 0.32 degree, 25.9 mV) | 3.28 mA |

The last trial draws 0.5 mA more than the drawn block at tt and 0.9 mA more than the schematic, and it still misses ss_cold. Each stage that is widened loads the one before it, back to the receivers, whose first stage is fed through the 130 fF coupling caps.

A second round moved the 1.6 GHz path to low-threshold pfets instead of widening it, the same way on the wiring of f0e28ec, in scratch copies of the circuits of 43d90d6 on the clock bench. At ss, 1.62 V, -20 C a pfet_01v8 carries almost nothing until its gate is below about 0.6 V, and none of the bench-rate nodes gets there for long.

| Trial | ss_cold, LO 800 MHz | Supply current at tt, LO 800 MHz |
|---|---|---|
| divider clock gates and ckb on lvt pfets behind a pd header, flop-clock copies 1.5 times | stops dividing; en2 and enb2 reach 1.1 and 0.75 V, ck and ckb 0.6 and 0.7 V | 2.84 mA |
| the same with the latch stacks on lvt pfets behind the header and the receivers' second stages 5/0.35 and 2.5/0.15 um | stops dividing; enb2 reaches 0.86 V, ck and ckb 0.33 and 0.35 V | 2.92 mA |
| the same with the flop-clock copies as wide as the second stages and wider gate pfets | stops dividing; the copies swing only 0.3 to 1.6 V | |

The lvt pfets are 0.35 um long, so each one doubles the gate load of the stage before it, and the receivers lose swing as the clock gates gain it. Any latch whose clock reaches a pfet has this problem at ss_cold, which leads to the divider below.

## Power and cost with the drawn block

With the extracted block as a leaf of the element (a scratch copy of signoff/piquad.toml with clock_gen's layout key, `signoff sim signoff/piquad.toml power --corner tt` and `element --corner tt` on f0e28ec), the element reads 18.70 mW at tt and LO 800 MHz against 17.91 mW with the schematic in the same batch. The element bench reads a rotation error of 0.037 degree, a gain of 12.52 dB and S11 of -18.2 dB, against 0.018 degree, 12.53 dB and -18.2 dB. A resizing therefore has 0.6 mW left inside the 19.3 mW that the element may read with clock_gen drawn, which is less than the last trial above costs. The CPU time rose from 404 to 453 s for the power bench and from 429 to 469 s for the element bench, the runs side by side with two others.

## Current-mode divider, first cut

A first cut of the other route was run on the clock bench as a scratch netlist with clock_gen's ports, the phase gates and drivers copied unchanged from circuits/clock_gen.sp with the drawn junctions. The bench clock is AC-coupled (about 200 fF a side) onto a common mode near 0.6 vdd and clocks two current-mode latches directly (lvt clock, track and hold pairs of 8, 6 and 4 um, res_high_po loads of about 1.9 kohm, tails of 196 to 393 uA from ss_cold to ff_hot). Each latch output reaches the phase gates through an AC-coupled receiver like the present ones, with its output stage skewed so that the pulses keep their width. lo_sync is captured and passed on by smaller current-mode latches, and run moves each tail from a 60/40 reset split onto its clock pair. In power-down every tail is off (14 nA at ff_hot).

| Corner | LO 400 MHz | LO 800 MHz | Supply current at LO 800 MHz |
|---|---|---|---|
| tt | 20.4 ps, 0.061 degree, 26.1 mV | 33.6 ps, 0.214 degree, 25.5 mV | 3.21 mA (2.34 mA for the present schematic) |
| ss_cold | 16.3 ps, 0.082 degree, 33.7 mV | 42.6 ps, 0.371 degree, 44.0 mV | 2.50 mA (1.89 mA) |
| ff_hot | 20.9 ps, 0.065 degree, 21.2 mV | 27.8 ps, 0.201 degree, 19.8 mV | 4.08 mA (2.82 mA) |

Without wiring it divides at ss_cold up to LO 1.45 GHz, and with 10 fF lumped on every fast net still at 960 MHz, where the present circuit stops at 5 fF. The rows fail with the wiring all the same. Each fF on a receiver output moves the pulse width by about 5 ps at ss_cold, and with 5 fF on the divider and receivers the non-overlap reads -11.6 ps there. The phase gates and drivers miss the rail gap on their own once their nodes carry wiring (58.5 mV at ss_cold with 5 fF on the NOR and NAND nodes and 8 fF on the drivers' inputs, fed by the present divider). At 3.21 mA against 2.34 mA the cut costs 1.6 mW more at tt, of which about 0.7 mW is the capture latches and their converter, which only matter at the start. It starts the divider on the bench edge after the capture edge at every corner and at six positions of lo_sync over one bench period at tt. Mismatch, four elements on one lo_sync and the load on the bench clock line were not run.

A fresh review ran this cut against the block's requirements (design review D1 to D12). It found four faults that block it: four elements on one lo_sync split by a bench period at ss_cold between LO 650 and 715 MHz, because the cut captures lo_sync on the bench clock at its pins while the lo_sync block is timed for the present block's later capture clock; a start state decided by a race of about 30 ps that four of sixteen mismatch samples and the discrete models lose; a non-overlap of -4.9 ps at ss_cold with the drawn wiring lumped on it; and 19.47 mW for the element with its schematic, half of its current static. It is not built.

## Divider with nfet-clocked latches

The divider below takes the bench-rate clock on nfet gates alone. Each latch is clocked straight from the receivers' second stages (bp for the I latch, bn for the Q latch), so the divider clock gates and their wiring are gone. A write stack per side (clock nfet over data nfet, 6/0.15 um each, with a shared 6 um nfet below that run drives on the I latch and vdd on the Q latch) pulls one node down, and a cross-coupled pair of lvt inverters (pfets 3/0.35, nfets 1/0.15 um) regenerates the other and holds the state. Each latch node is buffered onto i, ib, q and qb by an lvt inverter (2.79/0.35 and 2.05/0.15 um), so the phase gates load the buffers and not the latch.

The latch's write edge is fast and its regenerated edge slower, so the buffered rails rise early and fall late, the opposite of the present latch. Into the present NOR gates that gives no LO pulses at all (the NOR output reaches 0.56 V at tt), so each phase is a three-input NAND of the two rails that the NOR took inverted and its enable (nfets 6, pfets 11 um), straight into the driver. Each pulse then starts on a write edge and ends on a regenerated one, and the NOR stage and its vnr header are gone. The driver pfet is split between a pfet_01v8 of 8.75/0.19 um and an lvt pfet of 8.75/0.35 um, because the lvt half widens the pulses at ss_cold against tt and the plain half does the opposite. The driver nfet is an 11/0.15 um lvt device, and a NAND copy drives a 2.5 um kick pull-down. The latches, the buffers and the lvt driver halves sit behind pd headers of 33.75, 50 and 120 um, and the enables of lo0 to lo2 are pdb, so in power-down every drive node is high.

A first cut with pfet_01v8 cross pairs (1 um) divided at tt but not at ss_cold, where the latch node took about 500 ps to regenerate. The sizes were then searched on the clock bench with the extraction's wiring of f0e28ec hung on the nets that the two circuits share (scratch copies of circuits/clock_gen.sp of 43d90d6 on the sign-off models, as for the trials above).

| Corner | Non-overlap (ps) | Quadrature error (degree) | Rail gap (mV) | Supply current at LO 800 MHz |
|---|---|---|---|---|
| tt | 13.0 | 0.595 | 45.9 | 2.94 mA (2.79 mA for the present sizes on the same loads) |
| ss_cold | 12.5 | 0.857 | 49.7 | 2.33 mA |
| ff_hot | 26.6 | 0.628 | 36.2 | 3.59 mA |

Every row holds at every corner, with little margin. The rail gap at tt and ss_cold is the kick above vdd at 400 MHz (45 and 49 mV), and at ss_cold and 800 MHz the pulses stop 40 mV short of vdd. At tt the block draws 0.15 mA more than the present sizes on the same loads, about 0.28 mW, which fits the 0.6 mW left. The same netlist in the other runs:

| Run | Result |
|---|---|
| ss_cold with every wiring capacitor scaled by 1.5 | divides; 27.3 ps, 1.23 degrees, 114.5 mV |
| ss_cold on the kit's discrete models (devices over 90 um split in two, since the discrete bins stop at 100 um) | divides; -7.2 ps at 400 MHz, where the pulses are about 20 ps wider than on the sign-off models, 0.86 degree, 48.2 mV |
| ss_cold at LO 880 and 960 MHz | divides at 880 MHz; at 960 MHz the pulses repeat every 1.5 ns instead of 1.04 ns |
| ff_hot in power-down with the bench clock running | 0.64 uA (0.49 uA for the present sizes in the same deck) |

It is not built yet, for four reasons. The start logic was only tried: with the capture and release latches built the same way and clocked by the flop-clock copies, run came 26 ps before the I latch's clock edge at tt and about 800 ps late at ss_cold, and the capture carries none of the delay that the lo_sync block's launch expects (design review D1). The trials hang only the present drawing's wiring on the nets that both circuits share, so the latch nodes, the headers and the NAND stacks carry none of their own. It misses 960 MHz at ss_cold and the duty moves by about 20 ps between the model sets. And it is a change of architecture, which gets a fresh review before it is built.

## The divider as built

The divider with nfet-clocked latches is now circuits/clock_gen.sp, drawn by layout/clock_gen.py. It differs from the trial above in four ways. Each latch's data comes from two small feedback inverters on the other latch's nodes, so the data rises on a write edge and the rail buffers only load the phase gates. With the data taken from the buffered rails the latch could not finish its regeneration within a bench half period at ss_cold with 5 fF on each node. Every latch of the start logic is an nfet-clocked start latch on standard devices straight from vdd, so it holds its state through power-down. The capture's master is clocked by bnf and its slave by bpf, so the capture closes as bnf falls, and the release latch on bnf passes captured to run half a bench period later. The receivers are a subcircuit of their own, so that the clock bench can hang the other elements on the bench-clock line.

The capture's aperture came from the lo_align steps. With cdp and cdn from six-inverter chains, matched to the rise of the former capture clock ckd (390, 552 and 304 ps after the rising clk_p at tt, ss_cold and ff_hot), lo_alignment read 615.8 and 624.7 ps at tt and ff_hot, because the former capture samples well before ckd rises (design review E1). lo_sync reaches the four taps 370 to 428 ps after a rising clk_p at tt, about 593 ps at ss_cold and 272 to 329 ps at ff_hot. bnf falls 212, 264 and 178 ps after it, which leaves 158, 329 and 94 ps of hold against 135, 320 and 87 ps for the former block (scratch runs of the clock bench and of lo_align on the schematic). A delay chain also cost 0.24 mA at tt, so there is none.

| Run on the schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| lo_align, lo_alignment and lo_sync_distance (ps) | 0.0004, 0.72 | 1.54, 1.13 | 0.0003, 0.69 |
| lo_align in the clean-clone CI run of 606ce98, the same (ps) | 0.0005, 0.72 | 3.33, 1.14 | 0.0002, 0.69 |
| lo_align_discrete, the same (ps) | 0.0002, 0.89 | 48.1, 2.12 | 0.00006, 1.55 |

The lo_align runs are `signoff sim signoff/piquad.toml lo_align` on e57f1f7 (the capture on the receivers' copies, before the drawing's sizes and the lo3 mask's own reset inverter) and the discrete ones `signoff sim sweeps/lo_align.toml lo_align_discrete --schematic` on 52a8312 (tt and ff_hot) and 7f6a05e (ss_cold). At ss_cold on the discrete models element 3, whose lo_sync comes 63 ps after element 0's, starts 48 ps late in the first step only, and every later step lies within 0.6 ps.

The block as drawn is 62.6 x 91.3 um (design note on the clock generator layout). Extracted, it divides at the three signed-off corners, but two rows miss (`signoff run signoff/clock_gen.toml` on 7f6a05e). At ss, 1.62 V, 85 C it stopped dividing at LO 800 MHz, and its feedback inverters and write tails were resized for that corner (design note on the drawn clock generator at ss, 1.62 V, 85 C). The figures below are those of 7f6a05e, before that change.

| Corner | Non-overlap, 400 / 800 MHz (ps) | Quadrature error, 400 / 800 MHz (degree) | Rail gap, 400 / 800 MHz (mV) |
|---|---|---|---|
| tt | 45.1 / 49.4 | 0.54 / 1.11 | 36.6 / 17.4 |
| ss_cold | 46.9 / 77.4 | 0.72 / 1.25 | 36.7 / 234.8 |
| ff_hot | 58.6 / 62.7 | 0.42 / 0.84 | 30.8 / 11.9 |

The schematic with the drawn junctions reads 40.5, 44.7 and 50.3 ps, 0.057, 0.194 and 0.050 degree and 27.9, 50.1 and 23.7 mV at tt, ss_cold and ff_hot (`signoff sim signoff/clock_gen.toml clock --schematic` on 7f6a05e), so at ss_cold and 800 MHz its pulses already stop 50 mV short of vdd. The quadrature error of the drawing is a fixed time error of about 4 ps. lo0's pulse is 6 ps wider than the other three at tt, and lo0 to lo1 is 3.9 ps short. At ss_cold and 800 MHz the pulses are only 223 to 233 ps wide and peak at 1.36 to 1.45 V. They narrow with frequency (47 ps of non-overlap at 400 MHz, 77 ps at 800 MHz), which points at the rails' slow rise into the NAND gates rather than at the NAND stack. Stronger rail buffers and 8 um NAND nfets were tried on the drawing and did worse (signoff/pending, clock_gen:spec:rail_gap_mv). In the extracted run at ss_cold and 800 MHz (a scratch copy of the ss_cold clock deck of the clean-clone CI run of 606ce98 with the inner nodes saved) bp swings only from 0.30 to 1.45 V, and the rails rise from 20 to 80% in 310 ps and fall in 95 ps, with 276 ps from the latch node's write edge to the rail's mid-supply crossing. Each rail carries two NAND inputs (11 um pfets and 6 um nfets) and a kick copy on 12 fF of wiring behind a 2.79/0.35 um lvt pfet. A stronger pfet moves every pulse start earlier while the pulse end still waits for the latch's regeneration, which is why the pulses then overlap at tt. A way out is to end each pulse on the other latch's write edge as well, through an inverter from the complementary rail (lo0 ending as q rises rather than as qb falls), so that both edges of a pulse follow write edges and each rail drives one phase. That also takes the regenerated edges out of the quadrature under mismatch (design review E2).

With the drawing extracted as a leaf of the element (a scratch copy of signoff/piquad.toml, the power bench at tt on 52a8312), the element reads 19.71 mW at tt and LO 800 MHz. That is over the 19.3 mW the drawn block may take and over the 19.5 mW of the power_margin row, so clock_gen stays a schematic in the element for now. The budget's two sources of power (lo_sync stopped once it has launched, and the LNA current trim through lna_bias's xp3, below) are not taken yet.

Under mismatch the quadrature error is far over 1 degree, as for the former block (design review D6). Ten fixed-seed samples of the schematic at ss_cold read 1.21 to 2.68 degrees, all ten over 1 degree, and at tt 0.61 to 1.46 degrees, five over (`signoff sim` of a scratch configuration with sample rows on the clock bench, on 7f6a05e). With ideal receivers in their place the samples at ss_cold still read 1.32 to 2.50 degrees, so the latches, rail buffers, phase gates and drivers take most of it, not the receivers.

## Phase gates on their own wiring

The present phase gates were also resized with only their own drawn wiring on them (the extraction's capacitors that touch a phase net, with the divider and receivers bare), in scratch copies of circuits/clock_gen.sp of 43d90d6 on the clock bench and the sign-off models. Even so the divider stops at ss_cold and 800 MHz, because the 1.4 to 2.1 fF that couple each divider rail to vnr and the NOR outputs decide whether the two clocked inverters of a latch come apart. It locks with i and ib low and q and qb high. With those couplings left off, the present gates fall 131 mV short of vdd at ss_cold and 800 MHz. Wider gates (NAND pull-up on the NOR 11.5 um, NAND nfets 9 um, driver 30/0.19 and 13.2/0.15 um, kick pull-down 3 um, vnr header 48 um) hold every row at every corner at the drawn wiring, 22 to 50 ps, 0.29 to 0.73 degree and 26 to 39 mV, for 2.85 mA at tt against 2.53 mA on the same loads, but not at ss_cold and 800 MHz with the wiring scaled by 1.5. The quadrature error stays near 0.63 degree at tt with any sizing, because lo3 carries the heaviest NOR node and the lightest driver input and rises 4 to 10 ps early. The four phases' wiring has to match in the drawing whatever divider feeds them.

Neither the CMOS resizings nor the current-mode cut fits the 0.6 mW left as they stand, and both need phase gates and drivers sized for their drawn wiring. The nfet-clocked divider fits it on the shared wiring, but its own wiring is still to be drawn. The power row may then take the difference from the slice, whose LNA current may fall while the gain stays at 9.5 dB or more, the noise figure at 8.5 dB or less and S11 at -15 dB or better at every corner.

## Power from the slice

The LNA pfets copy the gate line vbp, whose diode is xp3 in lna_bias, so a wider xp3 lowers the current of every LNA. The saving falls off with width, because the self-biased inverter also lowers its output and input level as the pfet weakens, which takes drive from the nfet too. These runs widened xp3 in scratch worktrees of 43d90d6 on the schematic lna_bias (`signoff sim signoff/piquad.toml power`, `element` and `noise` at each corner). Gain is the least of the element bench's four codes and S11 the worst of its windows.

| xp3 (um) | Power at tt (mW) | Gain, tt / ss_cold / ff_hot (dB) | Worst S11 (dB) | Noise figure, tt / ss_cold / ff_hot (dB) |
|---|---|---|---|---|
| 6.25 | 17.910 | 12.53 / 13.37 / 10.49 | -18.15 | 7.96 / 7.16 / 9.61 |
| 7.5 | 17.326 | 12.54 / 13.35 / 10.55 | -18.17 | 8.00 / 7.21 / 9.60 |
| 8.75 | 16.875 | 12.53 / 13.32 / 10.58 | -18.24 | 8.03 / 7.25 / 9.60 |
| 10.5 | 16.376 | 12.51 / 13.28 / 10.59 | -18.38 | 8.08 / 7.31 / 9.61 |

From 6.25 to 10.5 um each milliwatt costs 0.014 dB of gain and 0.073 dB of noise figure at tt, and 0.062 and 0.10 dB at ss_cold. At ff_hot the gain rises a little and the noise figure does not move. The rotation error stays between 0.01 and 0.10 degree, and stability, start-up, the follower loop and the phase bench at tt hold at 8.75 and 10.5 um. So 1.0 mW costs almost nothing against the gain and match limits of the trade, but the noise figure at ff_hot reads 9.6 dB at every width, today's included, against the 8.5 dB at every corner that the trade allows. The specification's noise row is held at tt only (9 dB). The trim cannot lift ff_hot, where the follower nfets (21%) and the LNA nfets (17%) make most of the noise, so taking power from the slice needs the limit at ff_hot settled first. The noise bench's figures at ss_cold and ff_hot above are corrected for the source resistor, which ngspice runs at the corner temperature while the bench refers its noise to 300 K. Uncorrected, the bench reads 0.14 dB low at ss_cold and 0.10 dB high at ff_hot. Its tt figure, which the row reads, is exact. The trim is set on lna_bias's schematic, and its drawing already puts vbp at 0.716 V, beyond every step here, so it has to be set again on the drawn lna_bias.

## Status

Open. The divider with nfet-clocked latches is built and drawn, and divides extracted at tt, ss_cold, ff_hot and ss, 1.62 V, 85 C, with the figures of the design note on the drawn clock generator at ss, 1.62 V, 85 C. Its quadrature error at tt and at the two ss corners and its rail gap at the two ss corners still miss on the drawing, the quadrature error under mismatch is not sized for, and four drawn blocks on one lo_sync spread by far more than 10 ps under mismatch. clock_gen stays a schematic in signoff/piquad.toml until these hold.
