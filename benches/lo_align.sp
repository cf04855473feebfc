Piquad LO start alignment: four clock_gen instances on the chip's lo_sync, worst lo_run phase searched and lo_run stepped over a sampling period

* stimulus
* lo_sync samples lo_run on the half-rate clock xsync.ckh, so its sampling period is two
* bench periods. Each step starts lo_run an even number of bench periods and 50 ps after
* the one before, so the 25 steps move its edge once over a sampling period in phase order.
* lo_run stays high for five bench periods at mid-supply, which puts its fall half a
* sampling period off its rise, and long enough for every divider to leave reset and give
* its first edges. The step is long enough for all of them to stop again, up to an LO
* period later than lo_sync's fall because clock_gen's flop clocks then restart. The search
* probes start lo_run once, tsearch plus the phase after time zero, and bisect the phase
* down to the resolution. A probe runs on a bench period past the first lo0 edges of the
* latest phase at ss_cold, so an element that captures a period late is still measured.
.param flo=800e6 tbench={0.5/flo} tshift=50p steps=25
.param tpd=1n tfirst=30n tperiod={18*tbench + tshift} tedge=100p ton={5*tbench - tedge}
.param tstop={tfirst + steps*tperiod}
.param tsearch=15n tprobe={13*tbench} resolution=1e-18

* The phase is set in whole picoseconds and attoseconds, because ngspice substitutes a
* vector into a command with six digits only.
.param phase_ps=0 phase_as=0 tphase={phase_ps*1e-12 + phase_as*1e-18}

* solver
.option klu

* supplies
vdd vdd 0 {vdd}
vsync vsync 0 {vdd}
vddc vddc 0 {vdd}

* bench clock at twice the LO, 50 ohm, 30 ps edges, one line to all five receivers
* The smooth clock of the element benches, which crosses where the former PULSE source did
* (15 ps into each bench period) with the same slope. PULSE corners are breakpoints, which
* restart the time step at every edge: whole runs take 14 to 23% less CPU time on this clock
* (design note on the bench clock and the time step, lo_align on the smooth clock).
.param tclk=0
.include $ROOT/benches/bench_clock.inc
cclkp clk_p 0 60f $ bench-clock line to the four elements
cclkn clk_n 0 60f

* control lines through kit inverters
* The steps and the probes release pd at the same time, so that xsync.ckh starts on the
* same bench-clock edge in both, and tfirst and tsearch are whole sampling periods, so the
* phases of the steps hold in the probes. pd must still be high at the operating point, or
* the operating point fails and leaves the flops at random levels.
vpd npd 0 pwl(0 0 {tpd} 0 {tpd+tedge} {vdd})
xpd npd 0 0 vddc vddc pd sky130_fd_sc_hd__inv_2
vrun nrun 0 pulse({vdd} 0 {tfirst + tphase} {tedge} {tedge} {ton} {tperiod})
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

* LO lines of the drawn array
.include $ROOT/benches/lo_line.inc

* four elements
xclk0 clk_p clk_n sync0 pd lo0_0 lo1_0 lo2_0 lo3_0 vdd 0 clock_gen
xclk1 clk_p clk_n sync1 pd lo0_1 lo1_1 lo2_1 lo3_1 vdd 0 clock_gen
xclk2 clk_p clk_n sync2 pd lo0_2 lo1_2 lo2_2 lo3_2 vdd 0 clock_gen
xclk3 clk_p clk_n sync3 pd lo0_3 lo1_3 lo2_3 lo3_3 vdd 0 clock_gen
xload0 lo0_0 lo1_0 lo2_0 lo3_0 lo_lines
xload1 lo0_1 lo1_1 lo2_1 lo3_1 lo_lines
xload2 lo0_2 lo1_2 lo2_2 lo3_2 lo_lines
xload3 lo0_3 lo1_3 lo2_3 lo3_3 lo_lines

.csparam vsupply = {vdd}
.csparam tfirst = {tfirst}
.csparam tperiod = {tperiod}
.csparam tbench = {tbench}
.csparam tshift = {tshift}
.csparam steps = {steps}
.csparam tstop = {tstop}
.csparam tsearch = {tsearch}
.csparam tprobe = {tprobe}
.csparam resolution = {resolution}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save lo_run clk_p xsync.ck xsync.ckh lo_sync sync0 sync1 sync2 sync3 lo0_0 lo0_1 lo0_2 lo0_3
let half = vsupply / 2
set half = "$&half"

* steps over one sampling period
tran 20p $&tstop 0 20p
wrdata lo_align.dat lo_run clk_p xsync.ck xsync.ckh lo_sync sync0 sync1 sync2 sync3 lo0_0 lo0_1 lo0_2 lo0_3
rusage time
echo "vdd $&vsupply" > lo_align.params
echo "t_first $&tfirst" >> lo_align.params
echo "t_period $&tperiod" >> lo_align.params
echo "t_bench $&tbench" >> lo_align.params
echo "n_steps $&steps" >> lo_align.params

* The search keeps its state as vectors in the plot of the steps, because a string variable
* holds six digits only. Each probe returns to that plot once its own plot has been read and
* destroyed. Phases are counted in whole attoseconds, so the bisection closes on whole numbers.
set state = "$curplot"

* bracket of the search
* lo_sync's delay from the start of a step falls by tshift a step and jumps up by about a
* sampling period where the capture moves to the next edge of xsync.ckh. The two steps
* around that jump bracket the search. Without a jump inside the steps, the bracket is the
* last step and the first one a sampling period later.
let delay = vector(steps)
let k = 0
while k < steps
  let rise = k + 1
  meas tran tstep when v(lo_sync)=$half rise=$&rise
  let delay[k] = tstep - tfirst - k * tperiod
  let k = k + 1
end
let jump = steps
let k = 1
while k < steps
  if delay[k] - delay[k - 1] > tbench
    if jump eq steps
      let jump = k
    end
  end
  let k = k + 1
end
let step_as = nint(tshift / resolution)
let bench_as = nint(tbench / resolution)
let low = (jump - 1) * step_as
let high = jump * step_as
let threshold = tsearch + (jump - 1) * tshift + delay[jump - 1] + tbench
let probes = 0
let worst_last = 0

* probes
* Each probe runs on to the first LO edges and is kept, since the elements can split at a
* phase short of the worst one. A probe that gives lo_sync before threshold was captured on
* the early edge.
alterparam tfirst = $&tsearch

* reference probe, half a sampling period clear of the boundary
let middle = low - bench_as
let phase_ps = floor(middle / 1e6)
let phase_as = middle - phase_ps * 1e6
alterparam phase_ps = $&phase_ps
alterparam phase_as = $&phase_as
reset
let stop = tsearch + middle * resolution + tprobe
set count = "$&probes"
tran 20p $&stop 0 20p
set probe = "$curplot"
wrdata lo_align_probe_$count lo_run clk_p xsync.ck xsync.ckh lo_sync sync0 sync1 sync2 sync3 lo0_0 lo0_1 lo0_2 lo0_3
meas tran tprobe_sync when v(lo_sync)=$half rise=1 td=$&tsearch
meas tran tprobe_first when v(lo0_0)=$half rise=1 td=$&tsearch
meas tran tprobe_last when v(lo0_3)=$half rise=1 td=$&tsearch
rusage time
setplot $state
let early = {$probe}.tprobe_sync lt threshold
let reference = middle
let reference_first = {$probe}.tprobe_first
let reference_last = {$probe}.tprobe_last
destroy $probe
let probe_phase_$count = middle * resolution
print probe_phase_$count >> lo_align.params
echo "probe_early_$count $&early" >> lo_align.params
let probes = probes + 1

* ends of the bracket
* The probes start the receivers from another state than the steps do, which can move the
* jump, so each end is probed first and moved out by a step until it lies on its own side.
let tries = 0
let moved = 0
while tries < 6
  let middle = low
  let phase_ps = floor(middle / 1e6)
  let phase_as = middle - phase_ps * 1e6
  alterparam phase_ps = $&phase_ps
  alterparam phase_as = $&phase_as
  reset
  let stop = tsearch + middle * resolution + tprobe
  set count = "$&probes"
  tran 20p $&stop 0 20p
  set probe = "$curplot"
  wrdata lo_align_probe_$count lo_run clk_p xsync.ck xsync.ckh lo_sync sync0 sync1 sync2 sync3 lo0_0 lo0_1 lo0_2 lo0_3
  meas tran tprobe_sync when v(lo_sync)=$half rise=1 td=$&tsearch
  meas tran tprobe_last when v(lo0_3)=$half rise=1 td=$&tsearch
  rusage time
  setplot $state
  let early = {$probe}.tprobe_sync lt threshold
  if early
    let worst_last = {$probe}.tprobe_last
  else
    let high = low
    let low = low - step_as
    let moved = 1
  end
  destroy $probe
  let probe_phase_$count = middle * resolution
  print probe_phase_$count >> lo_align.params
  echo "probe_early_$count $&early" >> lo_align.params
  let probes = probes + 1
  let tries = tries + 1
  if early
    break
  end
end

* A low end that moved leaves a high end already probed on the late side.
let tries = 6 * moved
while tries < 6
  let middle = high
  let phase_ps = floor(middle / 1e6)
  let phase_as = middle - phase_ps * 1e6
  alterparam phase_ps = $&phase_ps
  alterparam phase_as = $&phase_as
  reset
  let stop = tsearch + middle * resolution + tprobe
  set count = "$&probes"
  tran 20p $&stop 0 20p
  set probe = "$curplot"
  wrdata lo_align_probe_$count lo_run clk_p xsync.ck xsync.ckh lo_sync sync0 sync1 sync2 sync3 lo0_0 lo0_1 lo0_2 lo0_3
  meas tran tprobe_sync when v(lo_sync)=$half rise=1 td=$&tsearch
  meas tran tprobe_last when v(lo0_3)=$half rise=1 td=$&tsearch
  rusage time
  setplot $state
  let early = {$probe}.tprobe_sync lt threshold
  if early
    let worst_last = {$probe}.tprobe_last
    let low = high
    let high = high + step_as
  end
  destroy $probe
  let probe_phase_$count = middle * resolution
  print probe_phase_$count >> lo_align.params
  echo "probe_early_$count $&early" >> lo_align.params
  let probes = probes + 1
  let tries = tries + 1
  if not early
    break
  end
end

* bisection on the capture edge of lo_sync
* The last probe on the early side is the worst delay found.
while high - low > 1
  let middle = floor((low + high) / 2)
  let phase_ps = floor(middle / 1e6)
  let phase_as = middle - phase_ps * 1e6
  alterparam phase_ps = $&phase_ps
  alterparam phase_as = $&phase_as
  reset
  let stop = tsearch + middle * resolution + tprobe
  set count = "$&probes"
  tran 20p $&stop 0 20p
  set probe = "$curplot"
  wrdata lo_align_probe_$count lo_run clk_p xsync.ck xsync.ckh lo_sync sync0 sync1 sync2 sync3 lo0_0 lo0_1 lo0_2 lo0_3
  meas tran tprobe_sync when v(lo_sync)=$half rise=1 td=$&tsearch
  meas tran tprobe_last when v(lo0_3)=$half rise=1 td=$&tsearch
  rusage time
  setplot $state
  let early = {$probe}.tprobe_sync lt threshold
  if early
    let low = middle
    let worst_last = {$probe}.tprobe_last
  else
    let high = middle
  end
  destroy $probe
  let probe_phase_$count = middle * resolution
  print probe_phase_$count >> lo_align.params
  echo "probe_early_$count $&early" >> lo_align.params
  let probes = probes + 1
end

* search for a split
* A late lo_sync that moves the farthest element's capture to the next edge has, on its way,
* passed a phase where the nearer elements still capture on time. When the worst probe shows
* the move, we bisect between it and the reference on the farthest element until a probe
* splits the four or the interval closes.
let side = reference
let worst = low
if worst_last - reference_last > tbench / 2
  while worst - side > 1
    let middle = floor((side + worst) / 2)
    let phase_ps = floor(middle / 1e6)
    let phase_as = middle - phase_ps * 1e6
    alterparam phase_ps = $&phase_ps
    alterparam phase_as = $&phase_as
    reset
    let stop = tsearch + middle * resolution + tprobe
    set count = "$&probes"
    tran 20p $&stop 0 20p
    set probe = "$curplot"
    wrdata lo_align_probe_$count lo_run clk_p xsync.ck xsync.ckh lo_sync sync0 sync1 sync2 sync3 lo0_0 lo0_1 lo0_2 lo0_3
    meas tran tprobe_sync when v(lo_sync)=$half rise=1 td=$&tsearch
    meas tran tprobe_first when v(lo0_0)=$half rise=1 td=$&tsearch
    meas tran tprobe_last when v(lo0_3)=$half rise=1 td=$&tsearch
    rusage time
    setplot $state
    let early = {$probe}.tprobe_sync lt threshold
    let moved_first = {$probe}.tprobe_first - reference_first
    let moved_last = {$probe}.tprobe_last - reference_last
    destroy $probe
    let probe_phase_$count = middle * resolution
    print probe_phase_$count >> lo_align.params
    echo "probe_early_$count $&early" >> lo_align.params
    let probes = probes + 1
    if moved_last > tbench / 2
      if moved_first < tbench / 2
        break
      end
      let worst = middle
    else
      let side = middle
    end
  end
end

echo "t_search $&tsearch" >> lo_align.params
echo "t_probe $&tprobe" >> lo_align.params
echo "n_probes $&probes" >> lo_align.params
.endc
.end
