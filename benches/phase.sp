Piquad phase: fourteen code segments for superposition, S11 at every segment
.include $ROOT/circuits/slice.sp
.include $ROOT/circuits/slice_array.sp
.include $ROOT/circuits/element.sp

* stimulus
* The 80 ns segment holds 48 LO periods, 47 of the phase tone and 48 of the match tone, so
* every window sees each tone and each of their products at the same phase. The phase tone
* sits 12.5 MHz below the LO, inside the baseband passband, and a 20 ns window of whole LO
* periods holds a quarter of its baseband period; the post script fits the tone, its image
* and DC. The match tone at 600 MHz comes out at DC.
.param flo=600e6 fphase=587.5e6 fmatch=600e6 prf_dbm=-30
* pd stays low from the operating point on (tpd = 0), so segment 0, the baseline of every
* superposed code, is not read while vbp is still settling.
.param tpd=0 trun=5n tclk=0 tseg0=30n topen=2n tsettle=58n twindow=20n tedge=100p
.param tseg={topen+tsettle+twindow}
.func tsg(s) {tseg0 + s*tseg}
.param tstop={tsg(14)}

* two tones in series, each -30 dBm available from the port
vphase emf tone2 dc 0 sin(0 {2*sqrt(2*50*1e-3*pow(10, prf_dbm/10))} {fphase})
vmatch tone2 0 dc 0 sin(0 {2*sqrt(2*50*1e-3*pow(10, prf_dbm/10))} {fmatch})

.include $ROOT/benches/element_port.inc

* solver tolerance
* At the default reltol of 1e-3 the element with its followers leaves about 0.2% of the tone in
* each window as numerical residue, which moves the agreement by up to 1.5 degrees from one
* window position to the next. At 3e-4 the residue is near the first cut's, for 1.6 times the
* run time.
.option reltol=3e-4

.include $ROOT/benches/element_control.inc

.csparam flo = {flo}
.csparam fphase = {fphase}
.csparam fmatch = {fmatch}
.csparam twindow = {twindow}
.csparam tstart = {tseg0+topen+tsettle}
.csparam tseg = {tseg}
.csparam tstop = {tstop}

.control
save bb_ip bb_qp bb_in bb_qn rf_in emf vport#branch
tran 20p $&tstop 0 20p
let i_port = i(vport)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata phase.dat bb_ip bb_qp bb_in bb_qn rf_in emf i_port
echo "f_lo $&flo" > phase.params
echo "f_phase $&fphase" >> phase.params
echo "f_match $&fmatch" >> phase.params
echo "t_window $&twindow" >> phase.params
echo "t_segment $&tseg" >> phase.params
let s = 0
while s < 14
  let start = tstart + s*tseg
  echo "window_$&s $&start" >> phase.params
  let s = s + 1
end
rusage time
.endc

* Select schedule, and the code of each segment appended to phase.params after the run
.include $ROOT/benches/phase_sel.inc
.end
