Piquad LO generator alone at one LO frequency, for the LO generator's frequency sweep

* stimulus
* flo comes from the sweep (signoff sim --at flo=...). Timing as in the clock bench.
.param tclk=0 tpd=1n tedge=100p tlead=20n
.param tsync={tlead + 0.25/flo} tsettle=5n twindow=20n
.param tstart={tsync + tsettle} tstop={tstart + twindow + 100p}

.include $ROOT/benches/clock_alone.inc

.csparam vsupply = {vdd}
.csparam f_lo_0 = {flo}
.csparam window_0 = {tstart}
.csparam tstop = {tstop}
.csparam twindow = {twindow}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save lo0 lo1 lo2 lo3
tran 5p $&tstop 0 10p
wrdata clock_0.dat lo0 lo1 lo2 lo3
echo "vdd $&vsupply" > clock.params
echo "t_window $&twindow" >> clock.params
echo "runs 1" >> clock.params
print f_lo_0 >> clock.params
print window_0 >> clock.params
rusage time
.endc
.end
