Piquad noise estimate: slice array with the mixer as a loading resistance
.include $ROOT/circuits/slice.sp
.include $ROOT/circuits/slice_array.sp

* conditions
* Phase 0 is held on, so every mixer is a resistance into one baseband node. The baseband
* load seen through a 25% mixer near the LO is 0.2 times the node impedance (5 kohm || 105 kohm).
.param flo=600e6 rmix=955 temp_k=300.15

* supplies
vdd vdd 0 {vdd}
vpd pd 0 0

* RF port: 50 ohm and the pad's DC block
vsrc src 0 dc 0 ac 1
rsrc src port 50
xdcblock port rf_in sky130_fd_pr__cap_mim_m3_1 w=173 l=173

* static LO, phase 0 on
vlo0 lo0 0 {vdd}
vlo1 lo1 0 0
vlo2 lo2 0 0
vlo3 lo3 0 0

* transconductors
xbias pd vbp vbq vbf vdd 0 lna_bias
xarray rf_in lo0 lo1 lo2 lo3 pd vbp vbq vbf grp1_0 grp1_1 grp1_2 grp1_3 grp2_0 grp2_1 grp2_2 grp2_3 grp4_0 grp4_1 grp4_2 grp4_3 grp8_0 grp8_1 grp8_2 grp8_3 vdd 0 slice_array

* group-line filters as the mixer passes them on
* Near the LO the filter capacitors are open, and each series resistor reaches the LNA
* through the 25% mixer at 0.2 of its value, as rmix stands for the node impedance. The
* crossbar below is at its full value, so the estimate errs high.
xnf1 grp1_0 flt1_0 0 sky130_fd_pr__res_high_po w=5 l=4.8
xnf2 grp2_0 flt2_0 0 sky130_fd_pr__res_high_po w=10 l=4.8
xnf4 grp4_0 flt4_0 0 sky130_fd_pr__res_high_po w=20 l=4.8
xnf8 grp8_0 flt8_0 0 sky130_fd_pr__res_high_po w=40 l=4.8

* crossbars at rotation 0 onto the summing node
vclose close 0 {vdd}
xrot1 flt1_0 grp1_1 grp1_2 grp1_3 close 0 0 0 sum bb1 bb2 bb3 vdd 0 crossbar weight=1
xrot2 flt2_0 grp2_1 grp2_2 grp2_3 close 0 0 0 sum bb1 bb2 bb3 vdd 0 crossbar weight=2
xrot4 flt4_0 grp4_1 grp4_2 grp4_3 close 0 0 0 sum bb1 bb2 bb3 vdd 0 crossbar weight=4
xrot8 flt8_0 grp8_1 grp8_2 grp8_3 close 0 0 0 sum bb1 bb2 bb3 vdd 0 crossbar weight=8
rmix sum 0 {rmix}
rq1 bb1 0 {rmix}
rq2 bb2 0 {rmix}
rq3 bb3 0 {rmix}

.csparam flo = {flo}
.csparam temp_k = {temp_k}

.control
echo "frequency onoise inoise" > noise.dat
foreach n 1 3 5 7 9 11 13 15
  let f = $n * flo
  noise v(sum) vsrc lin 1 $&f $&f
  let on = onoise_spectrum
  let inp = inoise_spectrum
  echo "$&f $&on $&inp" >> noise.dat
  destroy all
end
echo "f_lo $&flo" > noise.params
echo "r_source 50" >> noise.params
echo "temp_k $&temp_k" >> noise.params
rusage time
.endc
.end
