Piquad mixer-node product: third-order product of two tones at the mixer nodes, code 0x00, LO 600 MHz
.include $ROOT/circuits/slice.sp
.include $ROOT/circuits/slice_array.sp
.include $ROOT/circuits/element.sp

* stimulus
* Tones 10 and 15 MHz below the LO put the products at 580 and 595 MHz. Their images and the
* tones' images through the mixer land at other multiples of 5 MHz, so the 200 ns window,
* whole periods of each, takes every component apart.
.param flo=600e6 f1=590e6 f2=585e6 prf_dbm=-30
.param tpd=0 trun=5n tclk=0 tseg0=30n topen=2n tsettle=50n twindow=200n tedge=100p
.param tstop={tseg0+topen+tsettle+twindow}

* two tones in series, each available from the port at prf_dbm
vtone1 emf tone2 dc 0 sin(0 {2*sqrt(2*50*1e-3*pow(10, prf_dbm/10))} {f1})
vtone2 tone2 0 dc 0 sin(0 {2*sqrt(2*50*1e-3*pow(10, prf_dbm/10))} {f2})

.include $ROOT/benches/element_port.inc
.include $ROOT/benches/element_control.inc
.include $ROOT/benches/code_zero_sel.inc

.csparam flo = {flo}
.csparam f1 = {f1}
.csparam f2 = {f2}
.csparam prf_dbm = {prf_dbm}
.csparam twindow = {twindow}
.csparam tstart = {tseg0+topen+tsettle}
.csparam tstop = {tstop}

.control
save xdut.xarray.xs0.mix xdut.xarray.xs3.mix xdut.xarray.xs7.mix xdut.xarray.xs14.mix xdut.xarray.xs7.lna_out xdut.xarray.xs7.buf bb_ip bb_qp bb_in bb_qn emf
tran 20p $&tstop 0 20p
let mix0 = v(xdut.xarray.xs0.mix)
let mix3 = v(xdut.xarray.xs3.mix)
let mix7 = v(xdut.xarray.xs7.mix)
let mix14 = v(xdut.xarray.xs14.mix)
let lna7 = v(xdut.xarray.xs7.lna_out)
let buf7 = v(xdut.xarray.xs7.buf)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata mixer_product.dat mix0 mix3 mix7 mix14 lna7 buf7 bb_ip bb_qp bb_in bb_qn emf
echo "f_lo $&flo" > mixer_product.params
echo "f_1 $&f1" >> mixer_product.params
echo "f_2 $&f2" >> mixer_product.params
echo "p_in_dbm $&prf_dbm" >> mixer_product.params
echo "t_window $&twindow" >> mixer_product.params
echo "window_0 $&tstart" >> mixer_product.params
echo "nodes mix0,mix3,mix7,mix14" >> mixer_product.params
echo "lna lna7" >> mixer_product.params
echo "follower buf7" >> mixer_product.params
rusage time
.endc
.end
