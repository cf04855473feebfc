Piquad LO generator alone: four 25% phases at LO 400 and 800 MHz on the drawn array's LO-line load

* stimulus
* pd is released at tpd and lo_sync rises at tsync, half a bench period after a rising clock edge.
* The receivers' coupling caps recharge within 15 ns of release at ss_cold, and the window
* starts tsettle after lo_sync. A 20 ns window holds whole LO periods at every 50 MHz step.
.param flo=400e6 tclk=0 tpd=1n tedge=100p tlead=20n
.param tsync={tlead + 0.25/flo} tsettle=5n twindow=20n

.include $ROOT/benches/clock_alone.inc

.csparam vsupply = {vdd}
.csparam tlead = {tlead}
.csparam tsettle = {tsettle}
.csparam twindow = {twindow}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save lo0 lo1 lo2 lo3
echo "vdd $&vsupply" > clock.params
echo "t_window $&twindow" >> clock.params
echo "runs 2" >> clock.params

* LO 400 MHz
alterparam flo = 400e6
reset
let tstop = tlead + 0.25 / 400e6 + tsettle + twindow + 100p
tran 5p $&tstop 0 10p
let f_lo_0 = 400e6
let window_0 = tlead + 0.25 / f_lo_0 + tsettle
wrdata clock_0.dat lo0 lo1 lo2 lo3
print f_lo_0 >> clock.params
print window_0 >> clock.params
rusage time

* LO 800 MHz
alterparam flo = 800e6
reset
let tstop = tlead + 0.25 / 800e6 + tsettle + twindow + 100p
tran 5p $&tstop 0 10p
let f_lo_1 = 800e6
let window_1 = tlead + 0.25 / f_lo_1 + tsettle
wrdata clock_1.dat lo0 lo1 lo2 lo3
print f_lo_1 >> clock.params
print window_1 >> clock.params
rusage time
.endc
.end
