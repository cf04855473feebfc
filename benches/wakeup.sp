Piquad wake-up: element with the chip sequencer in d_cosim, tone at the LO frequency
.include $ROOT/circuits/slice.sp
.include $ROOT/circuits/slice_array.sp
.include $ROOT/circuits/element.sp

* stimulus
* pd falls at 50 ns, on the first control edge that the reset and wake synchronisers allow,
* and the record ends 100 ns after the vector has settled, the span that the post checks.
.param flo=600e6 frf=600e6 prf_dbm=-30
.param tclk=0 treset=2n twake=21n tstop=360n settle_min=150n

* tone at the LO, -30 dBm available from the port
vrf emf 0 dc 0 sin(0 {2*sqrt(2*50*1e-3*pow(10, prf_dbm/10))} {frf})

.include $ROOT/benches/element_port.inc

* control clock, reset and wake
* The control clock starts at time zero because d_cosim holds its outputs at 0 until the
* first input event, and pd must be high from the start.
vclk clk 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
vrst rst_n 0 pwl(0 0 {treset} 0 {treset+0.1n} {vdd})
vwake wake 0 pwl(0 0 {twake} 0 {twake+0.1n} {vdd})

* chip sequencer: element 0 at code 0x00, the others at 0x1b, 0x72 and 0xe4, hold 12
* Their select lines stay in the digital domain, unconnected.
ain [clk rst_n wake 0 vddc] [d_clk d_rst_n d_wake d_low d_high] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* Icarus takes the ports in declaration order, inputs then outputs, each bus MSB first.
actrl [d_clk d_rst_n d_wake d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+ d_high d_high d_low d_high d_high d_low d_high d_high d_high d_low d_low d_high d_low d_high
+ d_high d_high d_low d_low d_high d_low d_low d_low d_high d_high d_low d_low]
+ [d_pd d_lo_run d_sel0_15 d_sel0_14 d_sel0_13 d_sel0_12 d_sel0_11 d_sel0_10 d_sel0_9 d_sel0_8
+ d_sel0_7 d_sel0_6 d_sel0_5 d_sel0_4 d_sel0_3 d_sel0_2 d_sel0_1 d_sel0_0 d_sel1_15 d_sel1_14
+ d_sel1_13 d_sel1_12 d_sel1_11 d_sel1_10 d_sel1_9 d_sel1_8 d_sel1_7 d_sel1_6 d_sel1_5 d_sel1_4
+ d_sel1_3 d_sel1_2 d_sel1_1 d_sel1_0 d_sel2_15 d_sel2_14 d_sel2_13 d_sel2_12 d_sel2_11 d_sel2_10
+ d_sel2_9 d_sel2_8 d_sel2_7 d_sel2_6 d_sel2_5 d_sel2_4 d_sel2_3 d_sel2_2 d_sel2_1 d_sel2_0
+ d_sel3_15 d_sel3_14 d_sel3_13 d_sel3_12 d_sel3_11 d_sel3_10 d_sel3_9 d_sel3_8 d_sel3_7 d_sel3_6
+ d_sel3_5 d_sel3_4 d_sel3_3 d_sel3_2 d_sel3_1 d_sel3_0 d_ready] piquad_ctrl_model
.model piquad_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/piquad_ctrl.vvp"] delay=1p
aout [d_pd d_lo_run d_sel0_15 d_sel0_14 d_sel0_13 d_sel0_12 d_sel0_11 d_sel0_10 d_sel0_9 d_sel0_8
+ d_sel0_7 d_sel0_6 d_sel0_5 d_sel0_4 d_sel0_3 d_sel0_2 d_sel0_1 d_sel0_0]
+ [pd_dac lo_run_dac sel_dac15 sel_dac14 sel_dac13 sel_dac12 sel_dac11 sel_dac10 sel_dac9 sel_dac8
+ sel_dac7 sel_dac6 sel_dac5 sel_dac4 sel_dac3 sel_dac2 sel_dac1 sel_dac0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* two kit inverters on every control line
.subckt ctrl_drive in out vdd vss
x1 in vss vss vdd vdd mid sky130_fd_sc_hd__inv_1
x2 mid vss vss vdd vdd out sky130_fd_sc_hd__inv_4
.ends
xpd pd_dac pd vddc 0 ctrl_drive
xlo_run lo_run_dac lo_run vddc 0 ctrl_drive
xsel0 sel_dac0 sel0 vddc 0 ctrl_drive
xsel1 sel_dac1 sel1 vddc 0 ctrl_drive
xsel2 sel_dac2 sel2 vddc 0 ctrl_drive
xsel3 sel_dac3 sel3 vddc 0 ctrl_drive
xsel4 sel_dac4 sel4 vddc 0 ctrl_drive
xsel5 sel_dac5 sel5 vddc 0 ctrl_drive
xsel6 sel_dac6 sel6 vddc 0 ctrl_drive
xsel7 sel_dac7 sel7 vddc 0 ctrl_drive
xsel8 sel_dac8 sel8 vddc 0 ctrl_drive
xsel9 sel_dac9 sel9 vddc 0 ctrl_drive
xsel10 sel_dac10 sel10 vddc 0 ctrl_drive
xsel11 sel_dac11 sel11 vddc 0 ctrl_drive
xsel12 sel_dac12 sel12 vddc 0 ctrl_drive
xsel13 sel_dac13 sel13 vddc 0 ctrl_drive
xsel14 sel_dac14 sel14 vddc 0 ctrl_drive
xsel15 sel_dac15 sel15 vddc 0 ctrl_drive

.csparam flo = {flo}
.csparam vsupply = {vdd}
.csparam tstop = {tstop}
.csparam settle_min = {settle_min}

.control
save bb_ip bb_qp bb_in bb_qn pd
* ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present, which roughly
* doubles the time points of the whole element. Keep the value of the other benches.
set xtrtol=7
tran 20p $&tstop 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wakeup.dat bb_ip bb_qp bb_in bb_qn pd
echo "f_lo $&flo" > wakeup.params
echo "vdd $&vsupply" >> wakeup.params
echo "t_settle_min $&settle_min" >> wakeup.params
rusage time
.endc
.end
