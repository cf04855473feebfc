Piquad LO start alignment: four clock_gen instances on the chip's lo_sync, lo_run stepped over a bench period

* stimulus
* Each step starts lo_run thirteen bench periods and 25 ps after the one before, so the 25
* steps move its edge once over a bench period against the clock. lo_run stays high long
* enough for every divider to leave reset and give its first edges, and low long enough for
* all of them to stop again.
.param flo=800e6 tbench={0.5/flo} tshift=25p steps=25
.param tpd=5n tfirst=30n tperiod={13*tbench + tshift} ton={6*tbench} tedge=100p
.param tstop={tfirst + steps*tperiod}

* solver
.option klu

* supplies
vdd vdd 0 {vdd}
vsync vsync 0 {vdd}
vddc vddc 0 {vdd}

* bench clock at twice the LO, 50 ohm, 30 ps edges, one line to all five receivers
vclkp clkp_src 0 pulse({vdd/2-0.3} {vdd/2+0.3} 0 30p 30p {0.5*tbench-30p} {tbench})
vclkn clkn_src 0 pulse({vdd/2+0.3} {vdd/2-0.3} 0 30p 30p {0.5*tbench-30p} {tbench})
rclkp clkp_src clk_p 50
rclkn clkn_src clk_n 50
cclkp clk_p 0 60f $ bench-clock line to the four elements
cclkn clk_n 0 60f

* control lines through kit inverters
vpd npd 0 pwl(0 0 {tpd} 0 {tpd+tedge} {vdd})
xpd npd 0 0 vddc vddc pd sky130_fd_sc_hd__inv_2
vrun nrun 0 pulse({vdd} 0 {tfirst} {tedge} {tedge} {ton} {tperiod})
xrun nrun 0 0 vddc vddc lo_run sky130_fd_sc_hd__inv_2

* chip-level LO start retiming
xsync clk_p clk_n lo_run pd lo_sync vsync 0 lo_sync

* lo_sync line
* A trunk and one branch to each element, about 0.3 pF in all. The branch resistances
* are set for 20 ps more delay at each element in turn.
cline lo_sync 0 60f
rbranch0 lo_sync sync0 50
rbranch1 lo_sync sync1 370
rbranch2 lo_sync sync2 700
rbranch3 lo_sync sync3 1060
cbranch0 sync0 0 60f
cbranch1 sync1 0 60f
cbranch2 sync2 0 60f
cbranch3 sync3 0 60f

* LO line of one phase: fifteen mixer gates and 0.12 pF of wire
* The fifteen gates are lumped in one device because they are a load, not a matched set.
.subckt lo_line lo
xgates 0 lo 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ fifteen 1 um mixer switches
cwire lo 0 0.12p
.ends lo_line

* four elements
xclk0 clk_p clk_n sync0 pd lo0_0 lo1_0 lo2_0 lo3_0 vdd 0 clock_gen
xclk1 clk_p clk_n sync1 pd lo0_1 lo1_1 lo2_1 lo3_1 vdd 0 clock_gen
xclk2 clk_p clk_n sync2 pd lo0_2 lo1_2 lo2_2 lo3_2 vdd 0 clock_gen
xclk3 clk_p clk_n sync3 pd lo0_3 lo1_3 lo2_3 lo3_3 vdd 0 clock_gen
xload00 lo0_0 lo_line
xload10 lo1_0 lo_line
xload20 lo2_0 lo_line
xload30 lo3_0 lo_line
xload01 lo0_1 lo_line
xload11 lo1_1 lo_line
xload21 lo2_1 lo_line
xload31 lo3_1 lo_line
xload02 lo0_2 lo_line
xload12 lo1_2 lo_line
xload22 lo2_2 lo_line
xload32 lo3_2 lo_line
xload03 lo0_3 lo_line
xload13 lo1_3 lo_line
xload23 lo2_3 lo_line
xload33 lo3_3 lo_line

.csparam vsupply = {vdd}
.csparam tfirst = {tfirst}
.csparam tperiod = {tperiod}
.csparam steps = {steps}
.csparam tstop = {tstop}

.control
save lo_run sync0 sync1 sync2 sync3 lo0_0 lo0_1 lo0_2 lo0_3
tran 20p $&tstop 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lo_align.dat lo_run sync0 sync1 sync2 sync3 lo0_0 lo0_1 lo0_2 lo0_3
echo "vdd $&vsupply" > lo_align.params
echo "t_first $&tfirst" >> lo_align.params
echo "t_period $&tperiod" >> lo_align.params
echo "n_steps $&steps" >> lo_align.params
rusage time
.endc
.end
