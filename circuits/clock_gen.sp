* Four-phase 25% LO generator from the differential bench clock

* Every pfet_01v8 is drawn at 0.18 um or longer. At 0.15 um the kit's pfet
* leaks about 44 nA/um at ff_hot, which would put the drivers alone at 4 uA in
* power-down. pfet_01v8_lvt carries 12 uA/um at ss_cold with its gate at
* mid-supply, where pfet_01v8 carries 0.23 uA/um, so the receivers, the divider
* latches and their buffers use it. It leaks 0.42 uA/um at ff_hot, so every lvt
* pfet sits behind a pfet_01v8 header that pd opens (hp, hp2, hn, hn2, hl, hb, hd).
* Every latch is clocked on nfet gates alone: at ss, 1.62 V, -20 C the clocked
* pfets of the former latches starved once the drawn wiring hung on them.

* Divider latch
* The clock reaches nfet gates only. A write stack pulls one node down and the
* lvt cross pair regenerates the other and holds the state, so each rail of the
* buffered outputs rises on a write edge and falls on a regenerated one.
.subckt clock_gen_latch ck d db fb fbb tail rst hl hb out outb vdd vss
* Write stacks
xnwt tb ck wt vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.82 as=1.35 pd=6.69 ps=6.45 $ clock over data, so the data node is charged before the clock edge
xndt wt d s vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.35 as=2.07 pd=6.45 ps=6.69
xnwb t ck wb vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.82 as=1.35 pd=6.69 ps=6.45
xndb wb db s vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.35 as=2.07 pd=6.45 ps=6.69
xntail s tail vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=4.41 as=2.705 pd=18.98 ps=9.69 $ run on the I latch, so it holds while the divider is in reset; 9 um for the write of three in series at ss, 1.62 V, 85 C

* Cross pair
xpt t tb hl vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=1.17 as=1.555 pd=6.78 ps=4.07 $ regenerates within a bench half period at ss_cold; pfet_01v8 took 500 ps there
xnt t tb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=1.22 pd=2.98 ps=2.27
xptb tb t hl vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=1.17 as=1.555 pd=6.78 ps=4.07
xntb tb t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=1.22 pd=2.98 ps=2.27

* Reset, on both latches so that all four nodes carry the same load
xnrst t rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1.82 as=2.705 pd=1.69 ps=1.69
xnbal tb vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1.82 as=0.49 pd=1.69 ps=2.98

* Feedback buffers
* The other latch's data rises on this latch's write edge, so each half bench
* period holds one write and one regeneration. Until the regenerated node has
* risen both data of the other latch are high, and a write then pulls both of
* its nodes low, which at ss, 1.62 V, 85 C the cross pair no longer leaves within
* a half period. The lvt nfets put the threshold low to keep that time short.
xpfb fb tb hl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.78 as=1.555 pd=4.78 ps=3.07
xnfb fb tb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.98 as=1.22 pd=4.98 ps=3.27 $ fb falls as tb leaves vss
xpfbb fbb t hl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.78 as=1.555 pd=4.78 ps=3.07
xnfbb fbb t vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.98 as=1.22 pd=4.98 ps=3.27

* Output buffers
* The phase gates load these and not the latch nodes.
xpout out tb hb vdd sky130_fd_pr__pfet_01v8_lvt w=2.79 l=0.35 ad=1.088 as=1.493 pd=6.36 ps=3.86
xnout out tb vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=1.323 as=1.715 pd=6.38 ps=3.97
xpoutb outb t hb vdd sky130_fd_pr__pfet_01v8_lvt w=2.79 l=0.35 ad=1.088 as=1.493 pd=6.36 ps=3.86
xnoutb outb t vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=1.323 as=1.715 pd=6.38 ps=3.97
.ends clock_gen_latch

* Start latch
* The divider latch on standard devices straight from vdd, so that it holds its
* state through power-down and leaves it with no race when the supply returns.
.subckt clock_gen_start_latch ck d db out outb rst vdd vss
xnwt tb ck wt vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.927 as=0.675 pd=3.69 ps=3.45
xndt wt d vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.675 as=1.035 pd=3.45 ps=3.69
xnwb t ck wb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=1.47 as=0.675 pd=6.98 ps=3.45
xndb wb db vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.675 as=1.035 pd=3.45 ps=3.69
xpt t tb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.475 as=1.17 pd=2.95 ps=1.66
xnt t tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2688 as=0.611 pd=1.11 ps=1.11
xptb tb t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.475 as=2.33 pd=2.95 ps=2.24
xntb tb t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2058 as=0.5124 pd=1.82 ps=1.69
xnrst t rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2688 as=0.4116 pd=1.53 ps=2.66
xnbal tb vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.927 as=0.5124 pd=1.53 ps=2.11
xpout out tb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.9 as=1.17 pd=8.95 ps=4.66 $ rises on the write edge, which the next latch waits for
xnout out tb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.98 as=0.611 pd=4.98 ps=2.69
xpoutb outb t vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.9 as=2.33 pd=8.95 ps=5.24
xnoutb outb t vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.98 as=0.98 pd=4.98 ps=4.98
.ends clock_gen_start_latch

* One phase
* A three-input NAND of the rail that starts the pulse, the rail that ends it and
* the enable, straight into the driver. The pulse starts on a write edge through
* the slow three-nfet stack and ends on a regenerated edge through one pfet, which
* takes back what the latch's early rise and late fall add to its width.
.subckt clock_gen_phase start end en lo vdd vss hd
xpn1 drive start vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.18 ad=3.63 as=11.6 pd=11.66 ps=24.11 $ sets the end of the pulse with xpn2
xpn2 drive end vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.18 ad=3.63 as=3.63 pd=11.66 ps=11.66
xpn3 drive en vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.18 ad=11.6 as=3.63 pd=24.11 ps=11.66
xnn1 drive start nm1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=2.94 as=2.07 pd=12.98 ps=6.69 $ the starting rail next to the output, its stack below already discharged
xnn2 nm1 end nm2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=2.07 as=2.07 pd=6.69 ps=6.69
xnn3 nm2 en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=2.07 as=2.94 pd=6.69 ps=12.98

* Driver
* The lvt half widens the pulses at ss_cold against tt and the plain half does the
* opposite, so the split holds the width over the corners.
xplo lo drive vdd vdd sky130_fd_pr__pfet_01v8 w=8.75 l=0.19 ad=7.109 as=5.381 pd=16.38 ps=11.21 $ 0.19 um, because at 0.18 um the kit's pfet leaks five times as much in power-down at ff_hot
xplol lo drive hd vdd sky130_fd_pr__pfet_01v8_lvt w=8.75 l=0.35 ad=4.222 as=4.681 pd=15.05 ps=10.89
xnlo lo drive vss vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=6.985 as=6.732 pd=16.08 ps=18.54 $ lvt, so it takes the line sooner as its gate rises

* Kick pull-down
* At the end of a pulse drive rises through the driver gates' overlap into lo,
* which then floats between the pfets turning off and the nfet turning on. A small
* copy of the NAND rises ahead of drive and pulls the line down first.
xpk1 kick start vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 ad=1.663 as=1.155 pd=7.95 ps=4.16
xpk2 kick end vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 ad=1.155 as=1.155 pd=4.16 ps=4.16
xpk3 kick en vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 ad=1.155 as=1.662 pd=4.16 ps=7.95
xnk1 kick start km1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=0.345 pd=2.98 ps=1.69
xnk2 km1 end km2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.345 as=0.345 pd=1.69 ps=1.69
xnk3 km2 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.345 as=0.49 pd=1.69 ps=2.98
xnkick lo kick vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=1.47 as=1.892 pd=6.98 ps=4.27
.ends clock_gen_phase

* Bench-clock receivers
* Its own subcircuit, so that a bench can hang the other elements' receivers on
* the bench-clock line.
.subckt clock_gen_receiver clk_p clk_n pd pdb bp bn bpf bnf vdd vss

* Receiver, clk_p side
* Each input is AC-coupled into a self-biased lvt inverter, and both sides are
* built alike, so the two receiver edges that open the two divider latches
* come from matched paths. In power-down ap is held high and an low, so the
* flop clock rests low and every latch sits in a legal clock state, which
* keeps the resets free of contention. After power-down the coupling caps
* must recharge through the feedback resistors, which takes up to 15 ns at
* ss_cold before the clock is clean.
xcp clk_p gp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF against a few fF of gate
xrp gp ap vss sky130_fd_pr__res_high_po w=0.35 l=60 $ about 56 kohm, 7 ns with the coupling cap
xphp hp pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.98 as=2.286 pd=7.32 ps=10.61 $ twice the first stage
xphp2 hp2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=4.545 as=3.3 pd=15.92 ps=12.64 $ second stage and its copy on a header of their own, or the held-high first stage leaks through its lvt pfet into them in power-down; four fingers
xpap ap gp hp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=1.17 as=1.17 pd=6.78 ps=6.78 $ at 2/0.35 the kit's discrete models stop dividing at ss_cold
xnap ap gp fp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.4635 as=1.245 pd=2.19 ps=2.77
xnfp fp pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=2.225 as=4.74 pd=8.25 ps=8.74
xpoffp ap pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.4431 as=0.861 pd=2.95 ps=1.08 $ holds a static node only
xnbalp ap vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.4635 as=0.2058 pd=1.11 ps=1.82 $ matches xnoffn on the other side
xpbp bp ap hp2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=1.17 as=1.707 pd=6.78 ps=4.155 $ full swing at 1.6 GHz at ss_cold; drives the clock gates
xnbp bp ap vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.735 as=1.362 pd=3.98 ps=3.35
xpbpf bpf ap hp2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.78 as=0.78 pd=4.78 ps=4.78 $ copy of xpbp for the flop clocks, so that their gates load neither bp nor bn
xnbpf bpf ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=1.362 pd=2.98 ps=2.85
xpbalbp bp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1995 as=0.1386 pd=1.79 ps=1.08 $ matches xpoffbn on the other side
xpbalbpf bpf vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1995 as=0.1386 pd=1.79 ps=1.08

* Receiver, clk_n side
xcn clk_n gn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF against a few fF of gate
xrn gn an vss sky130_fd_pr__res_high_po w=0.35 l=60 $ about 56 kohm, 7 ns with the coupling cap
xphn hn pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.98 as=2.286 pd=7.32 ps=10.61
xphn2 hn2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=4.545 as=3.3 pd=15.92 ps=12.64
xpan an gn hn vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=1.17 as=1.17 pd=6.78 ps=6.78
xnan an gn fn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.4635 as=1.245 pd=2.19 ps=2.77
xnfn fn pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=2.225 as=1.38 pd=8.25 ps=5.38
xnoffn an pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.4635 as=0.2058 pd=1.11 ps=1.82
xpbaln an vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1995 as=0.861 pd=1.79 ps=1.08 $ matches xpoffp on the other side
xpbn bn an hn2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=1.17 as=1.707 pd=6.78 ps=4.155
xnbn bn an vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.735 as=1.362 pd=3.98 ps=3.35
xpbnf bnf an hn2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.78 as=0.78 pd=4.78 ps=4.78 $ copy of xpbn, the same size as xpbpf so that ap and an carry equal loads
xnbnf bnf an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=1.362 pd=2.98 ps=2.85
xpoffbn bn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1995 as=0.1386 pd=1.79 ps=1.08 $ bn and bnf fully high in power-down, or the divider clock gates on them leak
xpoffbnf bnf pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1995 as=0.1386 pd=1.79 ps=1.08
.ends clock_gen_receiver

.subckt clock_gen clk_p clk_n lo_sync pd lo0 lo1 lo2 lo3 vdd vss

* Power-down control
xppdb pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.95 as=0.95 pd=4.95 ps=4.95
xnpdb pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98

* Receivers
xrx clk_p clk_n pd pdb bp bn bpf bnf vdd vss clock_gen_receiver

* Start
* The capture's master closes as bnf falls, about 150 ps after the rising clk_p
* at tt, 100 to 160 ps ahead of lo_sync's arrival from the lo_sync block at
* every corner and within 250 ps of it after. The release latch, open while clk_p
* is low, passes captured to run half a bench period later, so the I latch leaves
* reset on the next rising bp. The divider rests with i and q low, the lo3
* quarter, so lo3 is masked until half a bench period after that edge, when i has
* left that state.
xpsyncb syncb lo_sync vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.798 as=0.798 pd=4.31 ps=4.31 $ small load on the shared lo_sync line
xnsyncb syncb lo_sync vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.4116 as=0.4116 pd=2.66 ps=2.66
xcapm bnf lo_sync syncb m mb vss vdd vss clock_gen_start_latch
xcaps bpf m mb captured capturedb pd vdd vss clock_gen_start_latch
xrelease bnf captured capturedb run runb pd vdd vss clock_gen_start_latch
xenm bpf run runb e eb pd vdd vss clock_gen_start_latch
xens bnf e eb late lateb pd vdd vss clock_gen_start_latch
xnbalf vss bpf vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=2.36 as=2.36 pd=10.36 ps=10.36 $ dummy gate, so that bpf carries the clock gates of the third latch on bnf
xprstd rstd run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.95 as=0.95 pd=4.95 ps=4.95 $ driven levels for the divider reset
xnrstd rstd run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98
xprstm rstm run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.95 as=0.95 pd=4.95 ps=4.95 $ a copy for the lo3 mask, so that rstd drives the I latch's reset alone and falls well ahead of the first write
xnrstm rstm run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98
xpen3a en3m rstm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.32 as=1.9 pd=4.66 ps=8.95
xpen3b en3 lateb en3m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.9 as=1.32 pd=8.95 ps=4.66
xnen3a en3 rstm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.345 as=0.49 pd=1.69 ps=2.98
xnen3b en3 lateb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.345 as=0.49 pd=1.69 ps=2.98

* Divide-by-two
* The I latch writes while bp is high and the Q latch while bn is high.
xdivi bp fbbq fbq fbi fbbi run rstd hl hb i ib vdd vss clock_gen_latch
xdivq bn fbi fbbi fbq fbbq vdd vss hl hb q qb vdd vss clock_gen_latch

* Headers
* The lvt pfets leak 0.42 uA/um at ff_hot, so each group sits behind a header that pd opens.
xphl hl pd vdd vdd sky130_fd_pr__pfet_01v8 w=33.75 l=0.18 ad=12.12 as=12.05 pd=44.09 ps=37.05 $ the four cross pairs
xphb hb pd vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.18 ad=17.95 as=16.5 pd=63.59 ps=53.3 $ the four rail buffers
xphd1 hd pd vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.18 ad=19.8 as=19.64 pd=63.96 ps=63.96 $ the lvt driver halves, in two because the kit's discrete models stop at 100 um
xphd2 hd pd vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.18 ad=19.8 as=19.8 pd=63.96 ps=63.96

* Phase gating and drivers
* In power-down every enable is low, so every drive node is high and every LO line low.
xphase0 i qb pdb lo0 vdd vss hd clock_gen_phase
xphase1 q i pdb lo1 vdd vss hd clock_gen_phase
xphase2 ib q pdb lo2 vdd vss hd clock_gen_phase
xphase3 qb ib en3 lo3 vdd vss hd clock_gen_phase
.ends clock_gen
