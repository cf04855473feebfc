* Chip-level retiming of lo_run onto the bench clock

* Every pfet is drawn at 0.18 um or longer. At 0.15 um the kit's pfet leaks
* about 44 nA/um at ff_hot, as in clock_gen.

* The rising lo_sync edge must reach every clock_gen about 0.3 ns before its
* capture edge at ss_cold, one bench period after the launch here, so this
* block is drawn faster than clock_gen: a larger receiver, a launching flop at
* twice the clock_gen flop size and an output path that avoids the slow pfet
* stacks. The synchroniser in front of the launching flop runs at half the
* bench-clock rate, so each of its flops has a whole LO period to resolve.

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

* Sampling latch: clocked inverters to write, cross-coupled pairs to hold
* At ss_cold the standard devices' thresholds add up to more than the 1.62 V
* supply, so a pair of them near mid-supply is in weak inversion and
* regenerates with a time constant of about 470 ps. Every device that carries
* the signal is low-threshold, and the second flop then resolves with about
* 23 ps in a search of lo_run's phase. The clocked devices see the whole
* clock swing and stay standard.
.subckt lo_sync_sample_latch en enb d db q qb rst vdd vss
xpq2 pq2 db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kit minimum length for the low-threshold pfet
xpq3 q enb pq2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq3 q en nq2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq2 nq2 db vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ writes in about 200 ps at ss_cold, inside half an LO period
xpqb2 pqb2 d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpqb3 qb enb pqb2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnqb3 qb en nqb2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnqb2 nqb2 d vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold pairs
* The nfet pair sits on a clocked foot, which is a virtual ground for the
* difference, so it regenerates with its full gain. The pfet pair stays on
* through a fixed head. A write from an input near mid-supply leaves both
* nodes low, and the pfet pair must bring them back to about 0.75 V before
* the nfet pair has any gain.
xnh q qb foot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider pairs load the node more than they add gm
xnhb qb q foot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnfoot foot enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off while the latch writes, so nothing fights the write
xph q qb head vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the common mode back up after a write near mid-supply
xphb qb q head vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphead head vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, limits the pair's pull against a write

* Reset, with a matched dummy so that the pairs are balanced
xnrst q rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overcomes the 1 um pfet in power-down
xnbal qb vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends lo_sync_sample_latch

* Rising-edge synchroniser flop
* In power-down the clock rests low, so the master is transparent then and
* only the slave is reset.
.subckt lo_sync_sample_flop ck ckb d db q qb rst vdd vss
xmaster ckb ck d db m mb vss vdd vss lo_sync_sample_latch
xslave ck ckb m mb q qb rst vdd vss lo_sync_sample_latch
.ends lo_sync_sample_flop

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
xpck ck bn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ the divider, the launching slave and the master enable
xnck ck bn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Half-rate clock
* A true single-phase divide-by-two, which costs half the power of a static
* flop at 1.6 GHz. tq floats while ck is low, for a third of a nanosecond at
* most, and is held low in power-down.
xptd1 td1 tq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptd2 tx ck td1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntx tx tq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpty ty ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnty1 ty tx ty1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnty2 ty1 ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptq tq ty vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tq rises within 140 ps of ck at ss_cold
xntq1 tq ck tq1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntq2 tq1 ty vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntrst tq pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Half-rate clock buffers
xph1 h1 tq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnh1 h1 tq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphalf ckh h1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ six sampling latches, about 15 fF
xnhalf ckh h1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph2 h2 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnh2 h2 h1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphalfb ckhb h2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhalfb ckhb h2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Synchroniser
* lo_run is asynchronous, so the first flop may go metastable. Three
* regenerating flops on the half-rate clock give it three LO periods to
* resolve before the launching flop samples. At the bench-clock rate the
* writes took most of each period, and five flops still left lo_sync up to
* 290 ps off its normal edges in a search of lo_run's phase at ss_cold. Every
* slave is reset in power-down, so lo_sync leaves it low.
xprunb runb lo_run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrunb runb lo_run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfirst ckh ckhb lo_run runb first firstb pd vdd vss lo_sync_sample_flop
xsecond ckh ckhb first firstb second secondb pd vdd vss lo_sync_sample_flop
xthird ckh ckhb second secondb third thirdb pd vdd vss lo_sync_sample_flop

* Launching flop
* The synchroniser's output reaches the launching flop up to 0.62 ns after a
* rising ck edge at ss_cold, on top of the next one, so a plain flop would
* capture it at random. The launching master therefore opens only in the
* ck-low phase in which tq is also low, which ends on the ck edge two bench
* periods after the change. tq is taken in place of ckh because ckh rises up
* to 290 ps after ck at ss_cold, just before ck falls, where it would open the
* master for a moment in the wrong phase.
xpbuf launch thirdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 fF of latch inputs
xnbuf launch thirdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbufb launchb third vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbufb launchb third vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpen1 pen1 tq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the master's write ends about 70 ps before it closes at ss_cold
xpen2 men ck pen1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnen1 men ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closes the master on the rising ck edge
xnen2 men tq vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpenb menb men vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnenb menb men vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlmaster men menb launch launchb lm lmb vss vdd vss lo_sync_latch
xlslave ck ckb lm lmb out outb pd vdd vss lo_sync_latch

* Output driver
* Taken from outb, which falls through the slave's nfet stack when lo_run
* rises, so that no latch pfet stack is in the rising lo_sync path.
xpout1 out1 outb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ light load on the latch
xnout1 out1 outb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout2 out2 out1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ fanout of three between stages
xnout2 out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpout3 lo_sync out2 vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.18 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ about 0.3 pF of line to the four elements
xnout3 lo_sync out2 vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
.ends lo_sync
