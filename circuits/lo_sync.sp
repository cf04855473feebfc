* Chip-level retiming of lo_run onto the bench clock

* Every pfet is drawn at 0.18 um or longer. At 0.15 um the kit's pfet leaks
* about 44 nA/um at ff_hot, as in clock_gen.

* The rising lo_sync edge must reach every clock_gen about 0.3 ns before its
* capture edge at ss_cold, one bench period after the launch here, so this
* block is drawn faster than clock_gen: a larger receiver, a launching flop at
* twice the clock_gen flop size and an output path that avoids the slow pfet
* stacks.

* Launching flop latch: one clocked inverter for each rail, long weak keepers
.subckt lo_sync_latch en enb d db q qb rst vdd vss
xpq2 pq2 db vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the nfet for even edges
xpq3 q enb pq2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnq3 q en nq2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnq2 nq2 db vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpqb2 pqb2 d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpqb3 qb enb pqb2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnqb3 qb en nqb2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnqb2 nqb2 d vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpkq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak against the stack
xnkq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpkqb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnkqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrst q rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only against the keeper, the latch is opaque in reset
.ends lo_sync_latch

* Rising-edge flop. In power-down the clock rests low, so the master is
* transparent then and only the slave is reset.
.subckt lo_sync_flop ck ckb d db q qb rst vdd vss
xmaster ckb ck d db m mb vss vdd vss lo_sync_latch
xslave ck ckb m mb q qb rst vdd vss lo_sync_latch
.ends lo_sync_flop

* Sampling latch: clocked inverters to write, and cross-coupled pairs on a
* clocked foot and head to hold. A metastable input is resolved by the full
* differential gain of each pair, which the shared foot and head do not
* degrade, where stacked keepers have too little gain near mid-supply at
* ss_cold. Nothing fights the write, because foot and head are off then.
.subckt lo_sync_sample_latch en enb d db q qb rst vdd vss
xpq2 pq2 db vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a quarter of the launching latch, the next stage has a whole period
xpq3 q enb pq2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnq3 q en nq2 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xnq2 nq2 db vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xpqb2 pqb2 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpqb3 qb enb pqb2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnqb3 qb en nqb2 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xnqb2 nqb2 d vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* Hold pairs, on while the latch is opaque
xnh q qb foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the regeneration time constant with the pfet pair
xnhb qb q foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnfoot foot enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as small as the pair, clock load is power
xph q qb head vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphb qb q head vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphead head en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reset, with a matched dummy so that the pairs are balanced
xnrst q rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overcomes the 2 um pfet pair and head in power-down
xnbal qb vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends lo_sync_sample_latch

* Retiming latch: the same writes, with clocked cross-coupled inverters to
* hold. Its nodes are lighter than the sampling latch's, which keeps the path
* from the second flop into the launching flop inside a bench period at
* ss_cold.
.subckt lo_sync_retime_latch en enb d db q qb rst vdd vss
xpq2 pq2 db vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpq3 q enb pq2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnq3 q en nq2 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xnq2 nq2 db vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xpqb2 pqb2 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpqb3 qb enb pqb2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnqb3 qb en nqb2 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xnqb2 nqb2 d vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* Hold inverters, on while the latch is opaque
xphq2 phq2 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphq3 q en phq2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhq3 q enb nhq2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnhq2 nhq2 qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xphqb2 phqb2 q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphqb3 qb en phqb2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhqb3 qb enb nhqb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnhqb2 nhqb2 q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Reset
xnrst q rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overcomes the 1 um hold pfet stack in power-down
.ends lo_sync_retime_latch

* Rising-edge synchroniser flops, reset like lo_sync_flop
.subckt lo_sync_sample_flop ck ckb d db q qb rst vdd vss
xmaster ckb ck d db m mb vss vdd vss lo_sync_sample_latch
xslave ck ckb m mb q qb rst vdd vss lo_sync_sample_latch
.ends lo_sync_sample_flop

.subckt lo_sync_retime_flop ck ckb d db q qb rst vdd vss
xmaster ckb ck d db m mb vss vdd vss lo_sync_retime_latch
xslave ck ckb m mb q qb rst vdd vss lo_sync_retime_latch
.ends lo_sync_retime_flop

.subckt lo_sync clk_p clk_n lo_run pd lo_sync vdd vss

* Power-down control
xppdb pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpdb pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Receiver, clk_p side
* The self-biased receiver of clock_gen at three times its size, with its
* supply cut the same way. In power-down ap is held high and an low, so ck
* rests low and ckb high, and no inverter sits at its trip point when the
* bench clock stops.
xcp clk_p gp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 400 fF against 30 fF of gate
xrp gp ap vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 19 kohm, 7 ns with the coupling cap as in clock_gen
xphp hp pd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ twice the inverter it cuts
xpap ap gp hp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ self-biased at its trip point
xnap ap gp fp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnfp fp pdb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpoffp ap pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a static node only
xnbalp ap vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xnoffn on the other side
xpbp bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnbp bp ap vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpckb ckb bp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnckb ckb bp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Receiver, clk_n side
xcn clk_n gn sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 400 fF against 30 fF of gate
xrn gn an vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 19 kohm, 7 ns with the coupling cap
xphn hn pd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpan an gn hn vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnan an gn fn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnfn fn pdb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnoffn an pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbaln an vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xpoffp on the other side
xpbn bn an vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnbn bn an vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpck ck bn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ six flop latches, about 55 fF
xnck ck bn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Three-flop synchroniser
* lo_run is asynchronous, so the first flop may go metastable. The second
* flop gives it a whole bench period to resolve, and the third then launches
* lo_sync with its normal clock-to-output delay. All three slaves are reset in
* power-down, so lo_sync leaves it low.
xprunb runb lo_run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrunb runb lo_run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfirst ck ckb lo_run runb first firstb pd vdd vss lo_sync_sample_flop
xsecond ck ckb first firstb second secondb pd vdd vss lo_sync_retime_flop

* Launching flop and its input buffers
* The second flop's small slave would take about 280 ps to swing the 9 um
* inputs of the launching flop at ss_cold, and the launch then slipped a bench
* period, so two inverters drive them. They also keep that load off the
* second flop's hold inverters.
xpbuf launch secondb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 fF in 80 ps at ss_cold
xnbuf launch secondb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbufb launchb second vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbufb launchb second vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthird ck ckb launch launchb third thirdb pd vdd vss lo_sync_flop

* Output driver
* Taken from thirdb, which falls through the slave's nfet stack when lo_run
* rises, so that no latch pfet stack is in the rising lo_sync path.
xpout1 out1 thirdb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ light load on the latch
xnout1 out1 thirdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout2 out2 out1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ fanout of three between stages
xnout2 out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpout3 lo_sync out2 vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.18 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ about 0.3 pF of line to the four elements
xnout3 lo_sync out2 vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
.ends lo_sync
