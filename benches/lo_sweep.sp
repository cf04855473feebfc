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

.include $ROOT/benches/code_zero_sel.inc

.csparam flo = {flo}
.csparam frf = {frf}
.csparam twindow = {twindow}
.csparam tstart = {tseg0+topen+tsettle}
.csparam tseg = {tseg}
.csparam tstop = {tstop}
.csparam vdd = {vdd}

.control
save bb_ip bb_qp bb_in bb_qn rf_in emf vport#branch xdut.lo0 xdut.lo1 xdut.lo2 xdut.lo3
tran 20p $&tstop 0 20p
let i_port = i(vport)
let lo0 = v(xdut.lo0)
let lo1 = v(xdut.lo1)
let lo2 = v(xdut.lo2)
let lo3 = v(xdut.lo3)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lo_sweep.dat bb_ip bb_qp bb_in bb_qn rf_in emf i_port lo0 lo1 lo2 lo3
echo "f_lo $&flo" > lo_sweep.params
echo "f_rf $&frf" >> lo_sweep.params
echo "t_window $&twindow" >> lo_sweep.params
echo "window_0 $&tstart" >> lo_sweep.params
echo "vdd $&vdd" >> lo_sweep.params
rusage time
.endc
.end
