Piquad LNA start-up: slice array from power-down release, inputs starting low and high
.include $ROOT/circuits/slice.sp
.include $ROOT/circuits/slice_array.sp

* stimulus
.param trelease=10n tstop=400n tedge=100p settle_min=100n vstart=0 vhigh={vdd}

* supplies, vdd for lna_bias and the array alone
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* RF port, quiet, with the pad's DC block
vrf src 0 dc 0
rsrc src port 50
xdcblock port rf_in sky130_fd_pr__cap_mim_m3_1 w=173 l=173

* power-down released through a kit inverter
vpd npd 0 pwl(0 0 {trelease} 0 {trelease+tedge} {vdd})
xpd npd 0 0 vddc vddc pd sky130_fd_sc_hd__inv_2

* LO stopped low, group lines at the crossbar's 0 V
vlo lo 0 0
xbias pd vbp vbq vbf vdd 0 lna_bias
xarray rf_in lo lo lo lo pd vbp vbq vbf 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 slice_array

.ic v(rf_in)={vstart}

.csparam trelease = {trelease}
.csparam tstop = {tstop}
.csparam settle_min = {settle_min}
.csparam vhigh = {vhigh}
.csparam vsupply = {vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save rf_in xarray.xs7.lna_out xarray.xs7.buf xarray.xs7.xbuf.gate xarray.xs7.xlna.gp vbp vbq vbf vdd#branch
tran 50p $&tstop
let in = v(rf_in)
let out = v(xarray.xs7.lna_out)
let buf = v(xarray.xs7.buf)
let gate = v(xarray.xs7.xbuf.gate)
let gp = v(xarray.xs7.xlna.gp)
let i_supply = -i(vdd)
wrdata startup_low.dat in out buf gate gp vbp vbq vbf i_supply

* the high case rests rf_in at the supply itself
alterparam vstart = $&vhigh
reset
tran 50p $&tstop
let in = v(rf_in)
let out = v(xarray.xs7.lna_out)
let buf = v(xarray.xs7.buf)
let gate = v(xarray.xs7.xbuf.gate)
let gp = v(xarray.xs7.xlna.gp)
let i_supply = -i(vdd)
wrdata startup_high.dat in out buf gate gp vbp vbq vbf i_supply

echo "t_release $&trelease" > startup.params
echo "t_settle_min $&settle_min" >> startup.params
echo "nodes in,out,buf,gate" >> startup.params
echo "bias_node vbp" >> startup.params
echo "supply_current i_supply" >> startup.params
echo "vdd $&vsupply" >> startup.params
echo "excursion_nodes in,out,buf,gate,gp,vbp,vbq,vbf" >> startup.params
rusage time
.endc
.end
