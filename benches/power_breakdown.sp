Piquad power by block: the element's blocks at the top level, awake at LO 800 MHz, maximum-amplitude code
.include $ROOT/circuits/slice.sp
.include $ROOT/circuits/slice_array.sp

* stimulus
.param flo=800e6 frf=795e6 prf_dbm=-30
.param tpd=5n trun=25n tclk=0 tclose=60n tstart=150n periods=80 tedge=100p
.param tstop={tstart + periods/flo + 1n}

* tone, -30 dBm available from the port
vrf emf 0 dc 0 sin(0 {2*sqrt(2*50*1e-3*pow(10, prf_dbm/10))} {frf})

.include $ROOT/benches/element_bench.inc
.include $ROOT/benches/element_control.inc

* chip-level LO start retiming
xsync clk_p clk_n lo_run pd lo_sync vsync 0 lo_sync

* element, block by block as in the element subcircuit, so each supply pin can be probed
xclk clk_p clk_n lo_sync pd lo0 lo1 lo2 lo3 vdd 0 clock_gen
clow0 lo0 0 0.5f
clow1 lo1 0 0.5f
clow2 lo2 0 0.5f
clow3 lo3 0 0.5f
xbias pd vbp vbq vbf vdd 0 lna_bias
xarray rf_in lo0 lo1 lo2 lo3 pd vbp vbq vbf grp1_0 grp1_1 grp1_2 grp1_3 grp2_0 grp2_1 grp2_2 grp2_3 grp4_0 grp4_1 grp4_2 grp4_3 grp8_0 grp8_1 grp8_2 grp8_3 vdd 0 slice_array
xfilter grp1_0 grp1_1 grp1_2 grp1_3 grp2_0 grp2_1 grp2_2 grp2_3 grp4_0 grp4_1 grp4_2 grp4_3 grp8_0 grp8_1 grp8_2 grp8_3 flt1_0 flt1_1 flt1_2 flt1_3 flt2_0 flt2_1 flt2_2 flt2_3 flt4_0 flt4_1 flt4_2 flt4_3 flt8_0 flt8_1 flt8_2 flt8_3 0 group_filter
xrot1 flt1_0 flt1_1 flt1_2 flt1_3 sel0 sel1 sel2 sel3 bb_ip bb_qp bb_in bb_qn vdd 0 crossbar weight=1
xrot2 flt2_0 flt2_1 flt2_2 flt2_3 sel4 sel5 sel6 sel7 bb_ip bb_qp bb_in bb_qn vdd 0 crossbar weight=2
xrot4 flt4_0 flt4_1 flt4_2 flt4_3 sel8 sel9 sel10 sel11 bb_ip bb_qp bb_in bb_qn vdd 0 crossbar weight=4
xrot8 flt8_0 flt8_1 flt8_2 flt8_3 sel12 sel13 sel14 sel15 bb_ip bb_qp bb_in bb_qn vdd 0 crossbar weight=8
xbank bb_ip bb_qp bb_in bb_qn vdd 0 bb_bank
cbbw0 bb_ip 0 30f
cbbw1 bb_qp 0 30f
cbbw2 bb_in 0 30f
cbbw3 bb_qn 0 30f

* supply pins, by position in each instance line
.probe I(xclk:9) I(xbias:5) I(xarray:26) I(xrot1:13) I(xrot2:13) I(xrot4:13) I(xrot8:13) I(xbank:5)

* crossbar selects
vclose nclose 0 pwl(0 {vdd} {tclose} {vdd} {tclose+tedge} 0)
vopen nopen 0 {vdd}
xsel0 nclose 0 0 vddc vddc sel0 sky130_fd_sc_hd__inv_2
xsel1 nopen 0 0 vddc vddc sel1 sky130_fd_sc_hd__inv_2
xsel2 nopen 0 0 vddc vddc sel2 sky130_fd_sc_hd__inv_2
xsel3 nopen 0 0 vddc vddc sel3 sky130_fd_sc_hd__inv_2
xsel4 nclose 0 0 vddc vddc sel4 sky130_fd_sc_hd__inv_2
xsel5 nopen 0 0 vddc vddc sel5 sky130_fd_sc_hd__inv_2
xsel6 nopen 0 0 vddc vddc sel6 sky130_fd_sc_hd__inv_2
xsel7 nopen 0 0 vddc vddc sel7 sky130_fd_sc_hd__inv_2
xsel8 nclose 0 0 vddc vddc sel8 sky130_fd_sc_hd__inv_2
xsel9 nopen 0 0 vddc vddc sel9 sky130_fd_sc_hd__inv_2
xsel10 nopen 0 0 vddc vddc sel10 sky130_fd_sc_hd__inv_2
xsel11 nopen 0 0 vddc vddc sel11 sky130_fd_sc_hd__inv_2
xsel12 nclose 0 0 vddc vddc sel12 sky130_fd_sc_hd__inv_2
xsel13 nopen 0 0 vddc vddc sel13 sky130_fd_sc_hd__inv_2
xsel14 nopen 0 0 vddc vddc sel14 sky130_fd_sc_hd__inv_2
xsel15 nopen 0 0 vddc vddc sel15 sky130_fd_sc_hd__inv_2

.csparam flo = {flo}
.csparam vsupply = {vdd}
.csparam tstart = {tstart}
.csparam periods = {periods}
.csparam tstop = {tstop}

.control
save vdd#branch vsync#branch xclk:vdd#branch xbias:vdd#branch xarray:vdd#branch xrot1:vdd#branch xrot2:vdd#branch xrot4:vdd#branch xrot8:vdd#branch xbank:vdd#branch
tran 20p $&tstop 0 20p
let i_clock_gen = i(xclk:vdd)
let i_lna_bias = i(xbias:vdd)
let i_slice_array = i(xarray:vdd)
let i_crossbar = i(xrot1:vdd) + i(xrot2:vdd) + i(xrot4:vdd) + i(xrot8:vdd)
let i_bb_bank = i(xbank:vdd)
let i_lo_sync = -0.25*i(vsync)
let i_supply = -i(vdd) - 0.25*i(vsync)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata power.dat i_supply i_clock_gen i_lna_bias i_slice_array i_crossbar i_bb_bank i_lo_sync
echo "quantity breakdown" > power.params
echo "blocks clock_gen,lna_bias,slice_array,crossbar,bb_bank,lo_sync" >> power.params
echo "vdd $&vsupply" >> power.params
echo "f_lo $&flo" >> power.params
echo "t_start $&tstart" >> power.params
echo "n_periods $&periods" >> power.params
rusage time
.endc
.end
