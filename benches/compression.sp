Piquad compression: conversion gain of code 0x00 at one input power, LO 600 MHz
.include $ROOT/circuits/slice.sp
.include $ROOT/circuits/slice_array.sp
.include $ROOT/circuits/element.sp

* stimulus
* prf_dbm comes from the sweep (signoff sim --at prf_dbm=...). The window and its fit are the
* element bench's, so the lowest level reads that bench's gain.
.param flo=600e6 frf=595e6 prf_dbm=-30
.param tpd=0 trun=5n tclk=0 tseg0=30n topen=2n tsettle=50n twindow=40n tedge=100p
.param tstop={tseg0+topen+tsettle+twindow}

* tone, available from the port
vrf emf 0 dc 0 sin(0 {2*sqrt(2*50*1e-3*pow(10, prf_dbm/10))} {frf})

.include $ROOT/benches/element_port.inc
.include $ROOT/benches/element_control.inc
.include $ROOT/benches/code_zero_sel.inc

.csparam flo = {flo}
.csparam frf = {frf}
.csparam prf_dbm = {prf_dbm}
.csparam twindow = {twindow}
.csparam tstart = {tseg0+topen+tsettle}
.csparam tstop = {tstop}

.control
save bb_ip bb_qp bb_in bb_qn emf
tran 20p $&tstop 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata compression.dat bb_ip bb_qp bb_in bb_qn emf
echo "f_lo $&flo" > compression.params
echo "f_rf $&frf" >> compression.params
echo "p_in_dbm $&prf_dbm" >> compression.params
echo "t_window $&twindow" >> compression.params
echo "window_0 $&tstart" >> compression.params
rusage time
.endc
.end
