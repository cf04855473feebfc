Piquad LO sweep: conversion gain and match of code 0x00 at one LO frequency
.include $ROOT/circuits/slice.sp
.include $ROOT/circuits/slice_array.sp
.include $ROOT/circuits/element.sp

* stimulus
* flo comes from the sweep (signoff sim --at flo=...), 400 to 800 MHz; the 40 ns window holds
* whole LO periods at each 100 MHz step.
.param frf={flo-5e6} prf_dbm=-30
.param tpd=5n trun=25n tclk=0 tseg0=100n topen=2n tsettle=50n twindow=40n tedge=100p
.param tseg={topen+tsettle+twindow}
.func tsg(s) {tseg0 + s*tseg}
.param tstop={tsg(1)}

* tone, -30 dBm available from the port
vrf emf 0 dc 0 sin(0 {2*sqrt(2*50*1e-3*pow(10, prf_dbm/10))} {frf})

.include $ROOT/benches/element_port.inc
.include $ROOT/benches/element_control.inc

* crossbar selects, every group at rotation 0
vclose nclose 0 pwl(0 {vdd} {tseg0+topen} {vdd} {tseg0+topen+tedge} 0)
vopen nopen 0 {vdd}
xsel0 nclose 0 0 vddc vddc sel0 sky130_fd_sc_hd__inv_2
xsel1 nopen 0 0 vddc vddc sel1 sky130_fd_sc_hd__inv_2
xsel2 nopen 0 0 vddc vddc sel2 sky130_fd_sc_hd__inv_2
xsel3 nopen 0 0 vddc vddc sel3 sky130_fd_sc_hd__inv_2
xsel4 nclose 0 0 vddc vddc sel4 sky130_fd_sc_hd__inv_2
xsel5 nopen 0 0 vddc vddc sel5 sky130_fd_sc_hd__inv_2
xsel6 nopen 0 0 vddc vddc sel6 sky130_fd_sc_hd__inv_2
xsel7 nopen 0 0 vddc vddc sel7 sky130_fd_sc_hd__inv_2
xsel8 nclose 0 0 vddc vddc sel8 sky130_fd_sc_hd__inv_2
xsel9 nopen 0 0 vddc vddc sel9 sky130_fd_sc_hd__inv_2
xsel10 nopen 0 0 vddc vddc sel10 sky130_fd_sc_hd__inv_2
xsel11 nopen 0 0 vddc vddc sel11 sky130_fd_sc_hd__inv_2
xsel12 nclose 0 0 vddc vddc sel12 sky130_fd_sc_hd__inv_2
xsel13 nopen 0 0 vddc vddc sel13 sky130_fd_sc_hd__inv_2
xsel14 nopen 0 0 vddc vddc sel14 sky130_fd_sc_hd__inv_2
xsel15 nopen 0 0 vddc vddc sel15 sky130_fd_sc_hd__inv_2

.csparam flo = {flo}
.csparam frf = {frf}
.csparam twindow = {twindow}
.csparam tstart = {tseg0+topen+tsettle}
.csparam tseg = {tseg}
.csparam tstop = {tstop}

.control
save bb_ip bb_qp bb_in bb_qn rf_in emf vport#branch
tran 20p $&tstop 0 20p
let i_port = i(vport)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lo_sweep.dat bb_ip bb_qp bb_in bb_qn rf_in emf i_port
echo "f_lo $&flo" > lo_sweep.params
echo "f_rf $&frf" >> lo_sweep.params
echo "t_window $&twindow" >> lo_sweep.params
echo "window_0 $&tstart" >> lo_sweep.params
rusage time
.endc
.end
