Piquad power-down: pd high, lo_sync low, bench clock stopped
.include $ROOT/circuits/slice.sp
.include $ROOT/circuits/slice_array.sp
.include $ROOT/circuits/element.sp

* stimulus
.param flo=800e6 tstart=100n periods=80 tedge=100p
* pd is never released and the bench clock never starts
.param tpd=1 trun=1 tclk=1
.param tstop={tstart + periods/flo + 1n}

* RF port quiet
vrf emf 0 dc 0

.include $ROOT/benches/element_port.inc
.include $ROOT/benches/element_control.inc

* crossbar selects
vquiet nquiet 0 {vdd}
xsel0 nquiet 0 0 vddc vddc sel0 sky130_fd_sc_hd__inv_2
xsel1 nquiet 0 0 vddc vddc sel1 sky130_fd_sc_hd__inv_2
xsel2 nquiet 0 0 vddc vddc sel2 sky130_fd_sc_hd__inv_2
xsel3 nquiet 0 0 vddc vddc sel3 sky130_fd_sc_hd__inv_2
xsel4 nquiet 0 0 vddc vddc sel4 sky130_fd_sc_hd__inv_2
xsel5 nquiet 0 0 vddc vddc sel5 sky130_fd_sc_hd__inv_2
xsel6 nquiet 0 0 vddc vddc sel6 sky130_fd_sc_hd__inv_2
xsel7 nquiet 0 0 vddc vddc sel7 sky130_fd_sc_hd__inv_2
xsel8 nquiet 0 0 vddc vddc sel8 sky130_fd_sc_hd__inv_2
xsel9 nquiet 0 0 vddc vddc sel9 sky130_fd_sc_hd__inv_2
xsel10 nquiet 0 0 vddc vddc sel10 sky130_fd_sc_hd__inv_2
xsel11 nquiet 0 0 vddc vddc sel11 sky130_fd_sc_hd__inv_2
xsel12 nquiet 0 0 vddc vddc sel12 sky130_fd_sc_hd__inv_2
xsel13 nquiet 0 0 vddc vddc sel13 sky130_fd_sc_hd__inv_2
xsel14 nquiet 0 0 vddc vddc sel14 sky130_fd_sc_hd__inv_2
xsel15 nquiet 0 0 vddc vddc sel15 sky130_fd_sc_hd__inv_2

.csparam flo = {flo}
.csparam vsupply = {vdd}
.csparam tstart = {tstart}
.csparam periods = {periods}
.csparam tstop = {tstop}

.control
save vdd#branch vsync#branch
tran 100p $&tstop
* the element's supply and a quarter of lo_sync's
let i_supply = -i(vdd) - 0.25*i(vsync)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata power.dat i_supply
echo "quantity idd" > power.params
echo "vdd $&vsupply" >> power.params
echo "f_lo $&flo" >> power.params
echo "t_start $&tstart" >> power.params
echo "n_periods $&periods" >> power.params
rusage time
.endc
.end
