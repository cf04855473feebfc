Piquad two-tone: third-order product of code 0x00 at one input power, LO 600 MHz
.include $ROOT/circuits/slice.sp
.include $ROOT/circuits/slice_array.sp
.include $ROOT/circuits/element.sp

* stimulus
* Tones 7.5 and 10 MHz below the LO put the product 2 f1 - f2 at 5 MHz, where the element
* bench reads the gain, and 2 f2 - f1 at 12.5 MHz. The tones are not 2 to 3 apart in offset,
* since then 2 f1 - f2 lands on their difference, where the even-order product sits. The 400 ns
* window holds whole periods of every product, so the fit takes them apart exactly.
.param flo=600e6 f1=592.5e6 f2=590e6 prf_dbm=-30
.param tpd=0 trun=5n tclk=0 tseg0=30n topen=2n tsettle=50n twindow=400n tedge=100p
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
save bb_ip bb_qp bb_in bb_qn emf
tran 20p $&tstop 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata two_tone.dat bb_ip bb_qp bb_in bb_qn emf
echo "f_lo $&flo" > two_tone.params
echo "f_1 $&f1" >> two_tone.params
echo "f_2 $&f2" >> two_tone.params
echo "p_in_dbm $&prf_dbm" >> two_tone.params
echo "t_window $&twindow" >> two_tone.params
echo "window_0 $&tstart" >> two_tone.params
rusage time
.endc
.end
