Piquad array S11: extracted slice array at 600 MHz, mixers clocked, groups loaded as in the element
.include $ROOT/circuits/slice.sp
.include $ROOT/circuits/slice_array.sp
.include $ROOT/circuits/lna_bias.sp
.include $ROOT/circuits/group_filter.sp
.include $ROOT/circuits/crossbar.sp
.include $ROOT/circuits/bb_bank.sp

* stimulus
* The mixers kick a 600 MHz part back into rf_in that is as coherent with the LO as the tone,
* about 4% of the tone's voltage. The tone therefore starts at ttone, and the post script takes
* the window before it from the window after. Each window holds whole LO periods, and the
* later one starts once the port and the baseband have settled to within 0.02 dB.
.param flo=600e6 ftone=600e6 prf_dbm=-30 tedge=30p
.param toff=10n ttone=40n ton=60n twindow=30n
.param tstop={ton+twindow}

* solver
.option klu

* supplies and bias
vdd vdd 0 {vdd}
vpd pd 0 0
xbias pd vbp vbq vbf vdd 0 lna_bias

* RF port: 50 ohm and the pad's DC block, metered at rf_in
vtone emf 0 dc 0 sin(0 {2*sqrt(2*50*1e-3*pow(10, prf_dbm/10))} {ftone} {ttone})
rsrc emf port 50
xdcblock port rf_pad sky130_fd_pr__cap_mim_m3_1 w=173 l=173
vport rf_pad rf_in dc 0

* four 25% LO phases: each source is low for its quarter, and a kit inverter drives the line
* Each is a tanh of a cosine with the slope of a tedge ramp at its crossings, which fall where
* the midpoints of PULSE ramps would. A PULSE corner is a breakpoint, which restarts the time
* step at every edge. Phase 3 holds vdd for its first quarter period, where the cosine would
* give it the end of a pulse before 0.
.func lo_phase(k) {vdd/2 - vdd/2*tanh((cos(2*pi*flo*(time - (k/4 + 1/8)/flo - tedge/2)) - cos(pi/4))
+ / (pi*flo*tedge*sin(pi/4)))}
bph0 nlo0 0 v = lo_phase(0)
bph1 nlo1 0 v = lo_phase(1)
bph2 nlo2 0 v = lo_phase(2)
bph3 nlo3 0 v = time < 0.25/flo ? vdd : lo_phase(3)
xinv0 nlo0 0 0 vdd vdd lo0 sky130_fd_sc_hd__inv_16
xinv1 nlo1 0 0 vdd vdd lo1 sky130_fd_sc_hd__inv_16
xinv2 nlo2 0 0 vdd vdd lo2 sky130_fd_sc_hd__inv_16
xinv3 nlo3 0 0 vdd vdd lo3 sky130_fd_sc_hd__inv_16

* array
xarray rf_in lo0 lo1 lo2 lo3 pd vbp vbq vbf grp1_0 grp1_1 grp1_2 grp1_3 grp2_0 grp2_1 grp2_2 grp2_3 grp4_0 grp4_1 grp4_2 grp4_3 grp8_0 grp8_1 grp8_2 grp8_3 vdd 0 slice_array

* group-line filters, crossbars at rotation 0, the bank and the baseband amplifier load
vsel0 sel0 0 {vdd}
xfilter grp1_0 grp1_1 grp1_2 grp1_3 grp2_0 grp2_1 grp2_2 grp2_3 grp4_0 grp4_1 grp4_2 grp4_3 grp8_0 grp8_1 grp8_2 grp8_3 flt1_0 flt1_1 flt1_2 flt1_3 flt2_0 flt2_1 flt2_2 flt2_3 flt4_0 flt4_1 flt4_2 flt4_3 flt8_0 flt8_1 flt8_2 flt8_3 0 group_filter
xrot1 flt1_0 flt1_1 flt1_2 flt1_3 sel0 0 0 0 bb_ip bb_qp bb_in bb_qn vdd 0 crossbar weight=1
xrot2 flt2_0 flt2_1 flt2_2 flt2_3 sel0 0 0 0 bb_ip bb_qp bb_in bb_qn vdd 0 crossbar weight=2
xrot4 flt4_0 flt4_1 flt4_2 flt4_3 sel0 0 0 0 bb_ip bb_qp bb_in bb_qn vdd 0 crossbar weight=4
xrot8 flt8_0 flt8_1 flt8_2 flt8_3 sel0 0 0 0 bb_ip bb_qp bb_in bb_qn vdd 0 crossbar weight=8
xbank bb_ip bb_qp bb_in bb_qn vdd 0 bb_bank
cbb0 bb_ip 0 0.5p
cbb1 bb_qp 0 0.5p
cbb2 bb_in 0 0.5p
cbb3 bb_qn 0 0.5p
rbbi bb_ip bb_in 10k
rbbq bb_qp bb_qn 10k

.csparam flo = {flo}
.csparam ftone = {ftone}
.csparam toff = {toff}
.csparam ttone = {ttone}
.csparam ton = {ton}
.csparam twindow = {twindow}
.csparam tstop = {tstop}

.control
save rf_in vport#branch
tran 20p $&tstop 0 20p
let i_port = i(vport)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata array_s11.dat rf_in i_port
echo "f_lo $&flo" > array_s11.params
echo "f_tone $&ftone" >> array_s11.params
echo "t_tone $&ttone" >> array_s11.params
echo "t_off $&toff" >> array_s11.params
echo "t_on $&ton" >> array_s11.params
echo "t_window $&twindow" >> array_s11.params
rusage time
.endc
.end
