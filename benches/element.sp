Piquad element: four maximum-amplitude codes at LO 600 MHz
.include $ROOT/circuits/slice.sp
.include $ROOT/circuits/slice_array.sp
.include $ROOT/circuits/element.sp

* stimulus
* A window of whole LO periods holds a fifth of the 5 MHz baseband period, and the post
* script fits the tone, its image and DC over it.
.param flo=600e6 frf=595e6 prf_dbm=-30
.param tpd=0 trun=2.76n tclk=0 tseg0=10n topen=2n tsettle=50n twindow=40n tedge=100p
.param tseg={topen+tsettle+twindow}
.func tsg(s) {tseg0 + s*tseg}
.param tstop={tsg(4)}

* tone, -30 dBm available from the port
vrf emf 0 dc 0 sin(0 {2*sqrt(2*50*1e-3*pow(10, prf_dbm/10))} {frf})

.include $ROOT/benches/element_started.inc
.include $ROOT/benches/element_control.inc
.include $ROOT/benches/element_sel.inc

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
wrdata element.dat bb_ip bb_qp bb_in bb_qn rf_in emf i_port
echo "f_lo $&flo" > element.params
echo "f_rf $&frf" >> element.params
echo "t_window $&twindow" >> element.params
let s = 0
while s < 4
  let start = tstart + s*tseg
  echo "window_$&s $&start" >> element.params
  let s = s + 1
end
rusage time
.endc
.end
