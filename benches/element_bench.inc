* Port, bench clock and load around the element, shared by the element benches
* Needs flo, and tclk for the first clock edge (a clock that starts after the run is stopped).
* The deck drives the EMF node with its tones, pd and lo_run, and sel0 to sel15.

* solver
* KLU factors the element with the extracted array about 1.6 times faster than Sparse, on
* the same time steps. It is kept out of the noise bench, where KLU breaks .noise.
.option klu

* supplies
* vsync feeds the chip's one lo_sync, of which a quarter is the element's share.
vdd vdd 0 {vdd}
vsync vsync 0 {vdd}
vddc vddc 0 {vdd}

* RF port: 50 ohm and the pad's DC block, metered at rf_in
rsrc emf port 50
xdcblock port rf_pad sky130_fd_pr__cap_mim_m3_1 w=173 l=173
vport rf_pad rf_in dc 0

* bench clock
.include $ROOT/benches/bench_clock.inc

* baseband amplifier load
cbb0 bb_ip 0 0.5p
cbb1 bb_qp 0 0.5p
cbb2 bb_in 0 0.5p
cbb3 bb_qn 0 0.5p
rbbi bb_ip bb_in 10k
rbbq bb_qp bb_qn 10k
