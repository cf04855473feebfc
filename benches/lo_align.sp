Piquad LO start alignment: four clock_gen instances on the chip's lo_sync, lo_run stepped over a sampling period

* stimulus
* lo_sync samples lo_run on the half-rate clock xsync.ckh, so its sampling period is two
* bench periods. Each step starts lo_run an even number of bench periods and 50 ps after
* the one before, so the 25 steps move its edge once over a sampling period in phase order.
* lo_run stays high for five bench periods at mid-supply, which puts its fall half a
* sampling period off its rise, and long enough for every divider to leave reset and give
* its first edges. The step is long enough for all of them to stop again, up to an LO
* period later than lo_sync's fall because clock_gen's flop clocks then restart. The search
* of lo_run's phase is the bench lo_align_search.
.param flo=800e6 tbench={0.5/flo} tshift=50p steps=25
.param tpd=1n tfirst=30n tperiod={18*tbench + tshift} tedge=100p ton={5*tbench - tedge}
.param tstop={tfirst + steps*tperiod}
.param tclk=0

* four elements, lo_sync, the bench clock and the lines
.include $ROOT/benches/lo_align_bench.inc

* pd and lo_run before their inverters
* pd must still be high at the operating point, or the operating point fails and leaves the
* flops at random levels.
vpd npd 0 pwl(0 0 {tpd} 0 {tpd+tedge} {vdd})
vrun nrun 0 pulse({vdd} 0 {tfirst} {tedge} {tedge} {ton} {tperiod})

.csparam vsupply = {vdd}
.csparam tfirst = {tfirst}
.csparam tperiod = {tperiod}
.csparam tbench = {tbench}
.csparam steps = {steps}
.csparam tstop = {tstop}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save lo_run clk_p xsync.ck xsync.ckh lo_sync sync0 sync1 sync2 sync3 lo0_0 lo0_1 lo0_2 lo0_3
tran 20p $&tstop 0 20p
wrdata lo_align.dat lo_run clk_p xsync.ck xsync.ckh lo_sync sync0 sync1 sync2 sync3 lo0_0 lo0_1 lo0_2 lo0_3
echo "vdd $&vsupply" > lo_align.params
echo "t_first $&tfirst" >> lo_align.params
echo "t_period $&tperiod" >> lo_align.params
echo "t_bench $&tbench" >> lo_align.params
echo "n_steps $&steps" >> lo_align.params
rusage time
.endc
.end
