* Four-phase 25% LO generator from the differential bench clock

* Every pfet_01v8 is drawn at 0.18 um or longer. At 0.15 um the kit's pfet
* leaks about 44 nA/um at ff_hot, which would put the drivers alone at 4 uA in
* power-down. pfet_01v8_lvt carries 12 uA/um at ss_cold with its gate at
* mid-supply, where pfet_01v8 carries 0.23 uA/um, so the receivers, the NOR
* pull-ups and the flop clock use it. It leaks 0.42 uA/um at ff_hot, so every
* lvt pfet sits behind a pfet_01v8 header that pd opens (hp, hp2, hn, hn2, vck, vnr).

* Divider latch: one clocked inverter for each rail, so that q and qb switch
* together. The keepers are long and weak so that the stacks win.
.subckt clock_gen_latch en enb d db q qb rst rstb vdd vss
* Clocked inverter to q
xpq2 pq2 db vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.26 as=6.33 pd=6.42 ps=14.11 $ twice the nfet, so q and qb cross near mid-rail
xpq3 q enb pq2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=4.041 as=1.26 pd=7.44 ps=6.42
xnq3 q en nq2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.7935 as=1.935 pd=3.615 ps=4.29 $ about 35 fF of node load, 70 ps at ss_cold
xnq2 nq2 db vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=1.935 as=1.47 pd=4.29 ps=6.98

* Clocked inverter to qb
xpqb2 pqb2 d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.26 as=6.33 pd=6.42 ps=14.11
xpqb3 qb enb pqb2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=4.041 as=1.26 pd=7.44 ps=6.42
xnqb3 qb en nqb2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.7935 as=1.935 pd=3.615 ps=4.29
xnqb2 nqb2 d vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=1.935 as=1.47 pd=4.29 ps=6.98

* Keepers
xpkq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=4.041 as=1.101 pd=1.86 ps=1.6 $ a tenth of the stack
xnkq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.7935 as=0.9885 pd=1.035 ps=2.455
xpkqb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=4.041 as=1.101 pd=1.86 ps=1.6
xnkqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.7935 as=0.9885 pd=1.035 ps=2.455

* Reset, both rails driven
xnrst q rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=0.9885 pd=2.98 ps=3.035 $ only against the keeper, the latch is opaque in reset
xprst qb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.95 as=1.101 pd=4.95 ps=3.18
xnbal qb vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=0.9885 pd=2.98 ps=3.035 $ matches xnrst
xpbal q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.95 as=1.101 pd=4.95 ps=3.18 $ matches xprst
.ends clock_gen_latch

* Flop latch, the same structure at half size
.subckt clock_gen_flop_latch en enb d db q qb rst vdd vss
xpq2 pq2 db vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.63 as=3.165 pd=3.42 ps=8.11
xpq3 q enb pq2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=2.031 as=0.63 pd=4.44 ps=3.42
xnq3 q en nq2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.4072 as=0.9675 pd=2.115 ps=2.79
xnq2 nq2 db vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.9675 as=0.735 pd=2.79 ps=3.98
xpqb2 pqb2 d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.63 as=3.165 pd=3.42 ps=8.11
xpqb3 qb enb pqb2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=2.031 as=0.63 pd=4.44 ps=3.42
xnqb3 qb en nqb2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.4072 as=0.9675 pd=2.115 ps=2.79
xnqb2 nqb2 d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.9675 as=0.735 pd=2.79 ps=3.98
xpkq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=2.031 as=0.1743 pd=1.86 ps=1.67
xnkq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.4072 as=0.4809 pd=1.035 ps=1.615
xpkqb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=2.031 as=0.1743 pd=1.86 ps=1.67
xnkqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.4072 as=0.4179 pd=1.035 ps=2.83
xnrst q rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.4116 as=0.4809 pd=2.66 ps=2.035
.ends clock_gen_flop_latch

* Release latch, the flop latch at twice the size. Its path from the falling
* clock edge through the divider clock gates has only half a bench period.
.subckt clock_gen_release en enb d db q qb rst vdd vss
xpq2 pq2 db vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=2.415 as=1.98 pd=10.61 ps=7.32
xpq3 q enb pq2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.98 as=2.415 pd=7.32 ps=10.61
xnq3 q en nq2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=1.663 as=4.815 pd=4.195 ps=6.21
xnq2 nq2 db vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=4.815 as=3.21 pd=6.21 ps=8.14
xpqb2 pqb2 d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=2.415 as=1.98 pd=10.61 ps=7.32
xpqb3 qb enb pqb2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.98 as=2.415 pd=7.32 ps=10.61
xnqb3 qb en nqb2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=1.663 as=4.815 pd=4.195 ps=6.21
xnqb2 nqb2 d vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=4.815 as=3.21 pd=6.21 ps=8.14
xpkq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1743 as=0.1743 pd=1.67 ps=1.67
xnkq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=1.663 as=0.4809 pd=1.615 ps=1.615
xpkqb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1743 as=0.1743 pd=1.67 ps=1.67
xnkqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=1.663 as=0.4179 pd=1.615 ps=2.83
xnrst q rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.4116 as=0.4809 pd=2.66 ps=2.035
.ends clock_gen_release

* Rising-edge flop. In power-down the clock rests low, so a master clocked by
* ckb is transparent then and must not be reset.
.subckt clock_gen_flop ck ckb d db q qb rstm rsts vdd vss
xmaster ckb ck d db m mb rstm vdd vss clock_gen_flop_latch
xslave ck ckb m mb q qb rsts vdd vss clock_gen_flop_latch
.ends clock_gen_flop

* One phase: NOR of two divider nodes, enable, driver. The input that starts
* the pulse sits next to the output, where its pfet finds the stack node
* already charged. The pulse starts on the falling divider rail and ends on
* the rising one. Start and end each pass one pfet and one nfet edge of the
* chain, so the gap between phases tracks the corner. The NOR pull-up sets the
* start and the NAND pull-up the end. The kick pull-down ends each pulse earlier,
* and NAND pfets of 8 instead of 10 um take back about 25 ps of gap at ss_cold.
* Resize these stages together and recheck the non-overlap and the kick at 400
* and 800 MHz at every corner (design note on LO generator speed at ss_cold).
.subckt clock_gen_phase rise fall en lo vdd vss vnr
xpnor1 norm fall vnr vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=1.029 as=1.638 pd=4.69 ps=9.18 $ sets the start of the pulse; 0.1 um moves the gap by 5 to 7 ps at ss_cold
xpnor2 nor rise norm vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=1.638 as=1.029 pd=9.18 ps=4.69
xnnor1 nor rise vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.69 as=2.14 pd=2.69 ps=6.14
xnnor2 nor fall vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.69 as=2.14 pd=2.69 ps=6.14
xpnand1 drive nor vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.64 as=4.38 pd=9.32 ps=14.19 $ sets the end of the pulse; two fingers
xpnand2 drive en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.64 as=4.38 pd=9.32 ps=14.19
xnnand1 drive nor nandm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=2.07 as=3.375 pd=7.38 ps=11.25
xnnand2 nandm en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=3.375 as=2.07 pd=11.25 ps=7.38
xplo lo drive vdd vdd sky130_fd_pr__pfet_01v8 w=17.5 l=0.19 ad=6.195 as=12.29 pd=24.54 ps=28.02 $ within 25 mV of vdd at ss_cold and LO 800 MHz into the 0.16 pF line; 0.19 um, because at 0.18 um the kit's pfet leaks five times as much in power-down at ff_hot; five fingers
xnlo lo drive vss vss sky130_fd_pr__nfet_01v8_lvt w=7.7 l=0.15 ad=2.656 as=5.494 pd=10.46 ps=15.25 $ lvt, so it takes the line sooner as its gate rises; four fingers

* Kick pull-down
* At the end of a pulse drive rises through the driver gates' overlap into lo, which
* then floats between the pfet turning off and the nfet turning on, and lo kicked 54 mV
* above vdd at ss_cold and LO 400 MHz. A small copy of the NAND drives only a 2 um
* pull-down, so its output rises ahead of drive and the line is already falling when
* the kick arrives. At the start of a pulse the copy falls ahead of drive too, so the
* pull-down is off before the pfet turns on, and in power-down it holds lo low as
* drive does.
xpkick1 kick nor vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.66 as=0.95 pd=2.66 ps=4.95 $ a quarter of the NAND's pfet for a tenth of its load
xpkick2 kick en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.66 as=0.95 pd=2.66 ps=4.95
xnkick1 kick nor kickm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=0.345 pd=2.98 ps=1.69
xnkick2 kickm en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.345 as=0.49 pd=1.69 ps=2.98
xnkick lo kick vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.98 as=2.106 pd=4.98 ps=4.11 $ 3 um narrowed the 800 MHz pulses by 40 ps at ss_cold
.ends clock_gen_phase

.subckt clock_gen clk_p clk_n lo_sync pd lo0 lo1 lo2 lo3 vdd vss

* Power-down control
xppdb pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.95 as=2.11 pd=4.95 ps=6.11
xnpdb pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98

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
xphp hp pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.98 as=3.156 pd=7.32 ps=11.19 $ twice the first stage
xphp2 hp2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=4.545 as=3.3 pd=15.92 ps=12.64 $ second stage and its copy on a header of their own, or the held-high first stage leaks through its lvt pfet into them in power-down; four fingers
xpap ap gp hp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=1.17 as=1.17 pd=6.78 ps=6.78 $ at 2/0.35 the kit's discrete models stop dividing at ss_cold
xnap ap gp fp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.4635 as=1.245 pd=2.19 ps=2.77
xnfp fp pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=2.225 as=5.9 pd=8.25 ps=9.9
xpoffp ap pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.4431 as=1.731 pd=2.95 ps=1.66 $ holds a static node only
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

* Divider clocks
* The first latch is opaque while run is low. The second latch gets the same
* gates with the enable tied on, so that both see equal delay and load.
xpen1a en1m runb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.32 as=1.9 pd=4.66 ps=8.95 $ stacked pair drives 6 um of latch clock gate
xpen1b en1 bn en1m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.9 as=1.32 pd=8.95 ps=4.66
xnen1a en1 runb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.5175 as=0.735 pd=2.19 ps=3.98
xnen1b en1 bn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.5175 as=0.735 pd=2.19 ps=3.98
xpenb1a enb1 run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.66 as=2.11 pd=2.66 ps=6.11 $ drives 12 um of latch clock gate from a full-swing bp
xpenb1b enb1 bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.66 as=2.11 pd=2.66 ps=6.11
xnenb1b enb1 bp enb1m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.98 as=0.69 pd=4.98 ps=2.69
xnenb1a enb1m run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.69 as=0.98 pd=2.69 ps=4.98
xpen2a en2m vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.32 as=1.9 pd=4.66 ps=8.95
xpen2b en2 bp en2m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.9 as=1.32 pd=8.95 ps=4.66
xnen2a en2 vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.5175 as=0.735 pd=2.19 ps=3.98
xnen2b en2 bp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.5175 as=0.735 pd=2.19 ps=3.98
xpenb2a enb2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.66 as=2.11 pd=2.66 ps=6.11
xpenb2b enb2 bn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.66 as=2.11 pd=2.66 ps=6.11
xnenb2b enb2 bn enb2m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.98 as=0.69 pd=4.98 ps=2.69
xnenb2a enb2m vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.69 as=0.98 pd=2.69 ps=4.98

* Flop clocks
* The five flop latches only capture lo_sync, so their clocks stop while late
* and lo_sync are both high, once the divider runs, which saves 0.34 mW at tt.
* They start again as lo_sync falls, so the flops follow lo_run down, and a
* bench that starts from its operating point with late high is released by
* lo_sync. Their gates hang on copies of the receiver's second stage (bpf,
* bnf): on bp and bn themselves the NOR and the NAND loaded the two divider
* clock edges unequally and put the I and Q latches 16 ps apart at tt, about
* 2 degrees of quadrature error. The hold takes lo_sync from the local syncl,
* so each element loads the shared lo_sync line with syncb's input alone.
xpck1 ckm hold vck vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.225 as=2.837 pd=5.49 ps=6.155 $ ck rises through two of these in series; at 4 um in a stack from bn, run came late and the divider missed its start at ss_cold
xpck2 ck bnf ckm vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.95 as=1.225 pd=10.78 ps=5.49
xpvck vck pd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=7.377 as=5.28 pd=23.43 ps=18.64 $ header of the ck stack
xnck ck bnf vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.9475 as=1.086 pd=1.94 ps=2.52 $ weak, so ck falls late and captured reaches the release latch before it opens
xnckx vss bnf vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.9719 as=0.9719 pd=3.75 ps=3.75 $ dummy gate, so bnf carries what bpf does; without it the quadrature error read 0.24 degree
xnck2 ck hold vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.9475 as=1.47 pd=3.69 ps=6.98
xpckb ckb bpf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=3 as=1.9 pd=5.5 ps=8.95
xpckb2 ckb holdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=3 as=1.9 pd=5.5 ps=8.95
xnckb ckb bpf ckbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.38 as=2.83 pd=5.38 ps=8.83
xnckb2 ckbm holdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.67 as=2.54 pd=7.67 ps=6.54
* Clock hold
* ck and ckb take the hold through holdb and hold alone, so that lo_sync's rise,
* while late is still low, moves no node of the clock gates. With syncl on the ck
* stack, the elements on the longer lo_sync branches started 1 ps late at ss_cold.
xphb1 holdb late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.33 as=0.475 pd=1.66 ps=2.95
xphb2 holdb syncl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.33 as=1.19 pd=1.66 ps=2.24
xnhb1 holdb late nhb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1.07 as=0.345 pd=4.14 ps=1.69
xnhb2 nhb syncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.345 as=0.635 pd=1.69 ps=2.27
xphold hold holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.95 as=1.19 pd=4.95 ps=3.24
xnhold hold holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=0.635 pd=2.98 ps=2.27

* lo_sync capture and reset release
* lo_sync is captured on rising edge k and passed to run by a latch that is
* open while the clock is low, so the divider leaves reset on edge k+1. run
* must reach the divider clock gates within half a bench period of the falling
* edge, which is the tightest path here (about 150 ps of margin at ss_cold and
* 1.6 GHz, measured with pfet_01v8 receivers). The divider rests with i and q
* low, the lo3 quarter, so lo3 is masked until half a period after edge k+1,
* when i has left that state.
xpsyncb syncb lo_sync vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.798 as=1.008 pd=4.31 ps=2.92 $ small load on the shared lo_sync line
xnsyncb syncb lo_sync vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.4116 as=0.5164 pd=2.66 ps=2.11
xpsyncl syncl syncb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.475 as=1.008 pd=2.95 ps=2.24 $ local lo_sync for the clock hold
xnsyncl syncl syncb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.245 as=0.5164 pd=1.98 ps=1.77
xcapture ckd ckbd lo_sync syncb captured capturedb vss pd vdd vss clock_gen_flop
* Capture clocks
* Two inverters put the capture edge about 80 ps after ck, where lo_sync has
* settled at every element. Without them the lvt receivers brought the edge
* about 70 ps earlier than pfet_01v8 receivers did, which left the farthest
* element almost no setup at ss_cold.
xpckd1 ckd1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=1.425 as=1.86 pd=6.95 ps=4.24
xnckd1 ckd1 ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.735 as=1.83 pd=3.98 ps=2.77
xpckd2 ckd ckd1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.98 as=3.285 pd=7.32 ps=11.19
xnckd2 ckd ckd1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=1.47 as=1.83 pd=6.98 ps=4.27
xpckbd1 ckbd1 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=1.425 as=1.86 pd=6.95 ps=4.24
xnckbd1 ckbd1 ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.735 as=1.83 pd=3.98 ps=2.77
xpckbd2 ckbd ckbd1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.98 as=3.285 pd=7.32 ps=11.19
xnckbd2 ckbd ckbd1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=1.47 as=1.83 pd=6.98 ps=4.27
xrelease ckb ck captured capturedb run runb pd vdd vss clock_gen_release
xenable ckb ck run runb late lateb pd pd vdd vss clock_gen_flop
xprstd rstd run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.95 as=2.11 pd=4.95 ps=6.11 $ driven levels for the divider reset
xnrstd rstd run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98
xpen3a en3m rstd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.33 as=0.475 pd=1.66 ps=2.95
xpen3b en3 lateb en3m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.475 as=0.33 pd=2.95 ps=1.66
xnen3a en3 rstd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1449 as=0.2058 pd=1.11 ps=1.82
xnen3b en3 lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1449 as=0.2058 pd=1.11 ps=1.82

* Divide-by-two
xdivi en1 enb1 qb q i ib rstd run vdd vss clock_gen_latch
xdivq en2 enb2 i ib q qb vss vdd vdd vss clock_gen_latch

* Phase gating and drivers
xphase0 ib q vdd lo0 vdd vss vnr clock_gen_phase
xphase1 qb ib vdd lo1 vdd vss vnr clock_gen_phase
xphase2 i qb vdd lo2 vdd vss vnr clock_gen_phase
xphase3 q i en3 lo3 vdd vss vnr clock_gen_phase
* NOR pull-up header
xpvnr vnr pd vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.18 ad=6.81 as=6.81 pd=26.27 ps=26.27 $ the four NOR stacks; 12 um widened the ss_cold gap by 24 ps
.ends clock_gen
