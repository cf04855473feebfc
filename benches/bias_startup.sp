Piquad bias start-up: lna_bias and the slice array from the zero-current state and from a supply ramp
.include $ROOT/circuits/slice.sp
.include $ROOT/circuits/slice_array.sp

* stimulus
* Each record runs 1.5 us past its release, so a settle time well past the row's 1 us still
* reads as a figure. No tone runs, so the step ceiling only has to follow the settling.
.param tramp=1u tafter=1.5u tedge=100p settle_min=100n tmax=500p

* solver
.option klu

* supplies, stepped for the zero-current case and ramped for the power-up case
.param ramp=0
vdd vdd 0 pwl(0 {vdd*(1-ramp)} {ramp*tramp+tedge} {vdd})
vddc vddc 0 pwl(0 {vdd*(1-ramp)} {ramp*tramp+tedge} {vdd})

* RF port, quiet, with the pad's DC block
vrf src 0 dc 0
rsrc src port 50
xdcblock port rf_in sky130_fd_pr__cap_mim_m3_1 w=173 l=173

* pd held low through a kit inverter from the start
xpd vddc 0 0 vddc vddc pd sky130_fd_sc_hd__inv_2

* LO stopped low, group lines at the crossbar's 0 V
vlo lo 0 0
xbias pd vbp vbq vbf vdd 0 lna_bias
xarray rf_in lo lo lo lo pd vbp vbq vbf 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 slice_array

* The core starts with both mirrors off, the state the start-up branch must leave. Under the
* ramp every node starts at 0 V.
.ic v(xbias.vbn)=0 v(xbias.vbc)={vdd*(1-ramp)} v(vbp)={vdd*(1-ramp)}

.csparam tramp = {tramp}
.csparam tafter = {tafter}
.csparam settle_min = {settle_min}
.csparam tmax = {tmax}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save rf_in xarray.xs7.lna_out vbp xbias.vbn

* operating point, the value every case must reach
op
let op_in = v(rf_in)
let op_out = v(xarray.xs7.lna_out)
let op_vbp = v(vbp)
let op_vbn = v(xbias.vbn)
echo "records zero,ramp" > startup.params
echo "t_settle_min $&settle_min" >> startup.params
echo "nodes in,out,vbp,vbn" >> startup.params
echo "final_in $&op_in" >> startup.params
echo "final_out $&op_out" >> startup.params
echo "final_vbp $&op_vbp" >> startup.params
echo "final_vbn $&op_vbn" >> startup.params

* zero-current state at full supply
tran 50p $&tafter 0 $&tmax
let in = v(rf_in)
let out = v(xarray.xs7.lna_out)
let vbp = v(vbp)
let vbn = v(xbias.vbn)
wrdata startup_zero.dat in out vbp vbn
echo "t_release_zero 0" >> startup.params

* supply ramp from 0 V with every node at 0 V
alterparam ramp = 1
reset
let tstop = tramp + tafter
tran 50p $&tstop 0 $&tmax uic
let in = v(rf_in)
let out = v(xarray.xs7.lna_out)
let vbp = v(vbp)
let vbn = v(xbias.vbn)
wrdata startup_ramp.dat in out vbp vbn
echo "t_release_ramp $&tramp" >> startup.params
rusage time
.endc
.end
