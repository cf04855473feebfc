Piquad bias reference alone: lna_bias released from power-down into the drawn array's bias lines
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/lna_buffer.sp
.include $ROOT/circuits/mixer.sp
.include $ROOT/circuits/slice.sp
.include $ROOT/circuits/slice_array.sp

* stimulus
* pd is high at the operating point and released at tpd. The run goes on long enough that
* every line has moved well under 1 mV over its last final_span.
.param tpd=10n tedge=100p tstop=1.2u final_span=200n

* supplies and pd
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd+tedge} 0)

* RF port, quiet, with the pad's DC block
vrf src 0 dc 0
rsrc src port 50
xdcblock port rf_in sky130_fd_pr__cap_mim_m3_1 w=173 l=173

* bias reference
xbias pd vbp vbq vbf vdd 0 lna_bias

* load: the fifteen slices on their bias lines, LO stopped low, group lines at the crossbars' 0 V
vlo lo 0 0
xarray rf_in lo lo lo lo pd vbp vbq vbf 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 slice_array

* bias-line wiring
* Sum of every capacitor on each line in build/extracted/slice_array.spice (signoff extract
* signoff/slice_array.toml slice_array, parasitics "c"), coupling capacitors taken to ground.
cvbp vbp 0 164.69f
cvbq vbq 0 150.69f
cvbf vbf 0 148.06f

.csparam vsupply = {vdd}
.csparam tpd = {tpd}
.csparam tstop = {tstop}
.csparam final_span = {final_span}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save pd vbp vbq vbf
tran 0.5n $&tstop 0 1n
wrdata bias.dat pd vbp vbq vbf
echo "vdd $&vsupply" > bias.params
print tpd >> bias.params
echo "final_span $&final_span" >> bias.params
rusage time
.endc
.end
