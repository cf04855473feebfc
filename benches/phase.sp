Piquad phase: fourteen code segments for superposition, S11 at every segment
.include $ROOT/circuits/slice.sp
.include $ROOT/circuits/slice_array.sp
.include $ROOT/circuits/element.sp

* stimulus
* The 80 ns segment holds 48 LO periods, 46 of the phase tone and 48 of the match tone, so
* every window sees each tone and each of their products at the same phase. The phase tone
* sits two segment rates (25 MHz) below the LO, below the baseband pole at every corner. The
* window is 8 LO periods, a third of a baseband period, and the 64.7 ns of settling before it
* hold the tt readings within 0.03 degree when every window is moved 30 ns earlier. Keep the
* window near a third of a period: at 11.1 MHz (a seventh) the fit of the tone against its
* image amplified a small part of the ff_hot record that the segments do not repeat, and the
* agreement swung by up to 0.8 degree with the window position. The post script fits the
* tone, its image and DC. The match tone at 600 MHz comes out at DC. The phase figures are
* small-signal figures, so both tones are at -40 dBm (make level-sweep).
.param flo=600e6 fmatch=600e6 prf_dbm=-40
* LO periods in a segment and in its window. make phase-band sets them at the ends of the band,
* so that the segment and the window keep their length in time there.
.param nseg=48 nwindow=8
* pd stays low from the operating point on (tpd = 0), so segment 0, the baseline of every
* superposed code, is not read while vbp is still settling.
.param tpd=0 trun=2.76n tclk=0 tseg0=10n topen=2n tedge=100p
.param tseg={nseg/flo} twindow={nwindow/flo} tsettle={tseg-topen-twindow}
.param fphase={flo - 2/tseg}
.func tsg(s) {tseg0 + s*tseg}
.param tstop={tsg(14) + 1n}

* two tones in series, each prf_dbm available from the port
vphase emf tone2 dc 0 sin(0 {2*sqrt(2*50*1e-3*pow(10, prf_dbm/10))} {fphase})
vmatch tone2 0 dc 0 sin(0 {2*sqrt(2*50*1e-3*pow(10, prf_dbm/10))} {fmatch})

.include $ROOT/benches/element_started.inc

* solver tolerance
* At the default reltol of 1e-3 the element with its followers leaves about 0.2% of the tone in
* each window as numerical residue, which moves the agreement by up to 1.5 degrees from one
* window position to the next. At 5e-4 the agreement and the outer ring read 0.012 and 0.021
* degree away from a run at 3e-4, for 0.85 of its time.
.option reltol=5e-4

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
* echo gives six digits, too few for a tone that is not a round number
let f_phase = fphase
set numdgt=12
print f_phase >> phase.params
echo "f_match $&fmatch" >> phase.params
echo "t_window $&twindow" >> phase.params
echo "t_segment $&tseg" >> phase.params
* echo gives six digits, so each window start is printed
let s = 0
while s < 14
  let window_$&s = tstart + s*tseg
  print window_$&s >> phase.params
  let s = s + 1
end
rusage time
.endc

* Select schedule, and the code of each segment appended to phase.params after the run
.include $ROOT/benches/phase_sel.inc
.end
