Piquad power: element awake at LO 800 MHz, maximum-amplitude code
.include $ROOT/circuits/slice.sp
.include $ROOT/circuits/slice_array.sp
.include $ROOT/circuits/element.sp

* stimulus
* The element starts biased from the operating point, so the window waits only for the LO
* and the crossbar.
.param flo=800e6 frf={flo-5e6} prf_dbm=-30
.param tpd=0 trun=5n tclk=0 tclose=20n tstart=40n periods=80 tedge=100p
.param tstop={tstart + periods/flo + 1n}

* tone, -30 dBm available from the port
vrf emf 0 dc 0 sin(0 {2*sqrt(2*50*1e-3*pow(10, prf_dbm/10))} {frf})

.include $ROOT/benches/element_port.inc
.include $ROOT/benches/element_control.inc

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
save vdd#branch vsync#branch
tran 20p $&tstop 0 20p
* the element's supply and a quarter of lo_sync's
let i_supply = -i(vdd) - 0.25*i(vsync)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata power.dat i_supply
echo "quantity power" > power.params
echo "vdd $&vsupply" >> power.params
echo "f_lo $&flo" >> power.params
echo "t_start $&tstart" >> power.params
echo "n_periods $&periods" >> power.params
rusage time
.endc
.end
