Piquad LO start alignment: four clock_gen instances on the chip's lo_sync, worst lo_run phase searched and lo_run stepped over a bench period

* stimulus
* Each step starts lo_run thirteen bench periods and 25 ps after the one before, so the 25
* steps move its edge once over a bench period against the clock. lo_run stays high long
* enough for every divider to leave reset and give its first edges, and low long enough for
* all of them to stop again. The search probes start lo_run once, tsearch plus tphase after
* time zero, and bisect tphase down to the resolution.
.param flo=800e6 tbench={0.5/flo} tshift=25p steps=25
.param tpd=5n tfirst=30n tperiod={13*tbench + tshift} ton={6*tbench} tedge=100p
.param tstop={tfirst + steps*tperiod}
.param tsearch=15n tphase=0 tprobe={8*tbench} resolution=0.05p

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

* LO line of one phase: fifteen mixer gates and the drawn wire
* The fifteen gates are lumped in one device because they are a load, not a matched set.
.subckt lo_line lo
xgates 0 lo 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ fifteen 1 um mixer switches
cwire lo 0 244.4f $ lo2 of the extracted slice array, the heaviest of the four lines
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
option numdgt=12
save lo_run clk_p xsync.ck lo_sync sync0 sync1 sync2 sync3 lo0_0 lo0_1 lo0_2 lo0_3
let half = vsupply / 2
set half = "$&half"

* steps over one bench period
tran 20p $&tstop 0 20p
wrdata lo_align.dat lo_run clk_p xsync.ck lo_sync sync0 sync1 sync2 sync3 lo0_0 lo0_1 lo0_2 lo0_3
rusage time
echo "vdd $&vsupply" > lo_align.params
echo "t_first $&tfirst" >> lo_align.params
echo "t_period $&tperiod" >> lo_align.params
echo "t_bench $&tbench" >> lo_align.params
echo "n_steps $&steps" >> lo_align.params

* bracket of the search
* lo_sync's delay from the start of a step falls by tshift a step and jumps up by about a bench
* period where the capture moves to the next clock edge. The two steps around that jump
* bracket the search.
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
  if delay[k] - delay[k - 1] > tbench / 2
    if jump eq steps
      let jump = k
    end
  end
  let k = k + 1
end
let low = (jump - 1) * tshift
let high = jump * tshift
let threshold = tsearch + (jump - 1) * tshift + delay[jump - 1] + tbench / 2
set low = "$&low"
set high = "$&high"
set threshold = "$&threshold"
set probes = 0

* probes
* The probes release pd at 1 ns, which saves 4 ns a probe. pd must still be high at the
* operating point, or the operating point fails and leaves the flops at random levels. Each
* probe runs on to the first LO edges and is kept, since the elements can split at a phase
* short of the worst one. Shell variables carry the state because every tran makes a new
* current plot.
alterparam tpd = 1n
alterparam tfirst = $&tsearch

* reference probe, half a bench period clear of the capture edge
let reference = (jump - 1) * tshift - tbench / 2
set middle = "$&reference"
alterparam tphase = $middle
reset
let stop = tsearch + $middle + tprobe
tran 20p $&stop 0 20p
wrdata lo_align_probe_$probes lo_run clk_p xsync.ck lo_sync sync0 sync1 sync2 sync3 lo0_0 lo0_1 lo0_2 lo0_3
meas tran tprobe_first when v(lo0_0)=$half rise=1 td=$&tsearch
meas tran tprobe_last when v(lo0_3)=$half rise=1 td=$&tsearch
set reference = "$middle"
set reference_first = "$&tprobe_first"
set reference_last = "$&tprobe_last"
echo "probe_phase_$probes $middle" >> lo_align.params
echo "probe_early_$probes 1" >> lo_align.params
let probes = $probes + 1
set probes = "$&probes"
rusage time

* ends of the bracket
* The probes start the receivers from another state than the steps do, which can move the
* jump, so each end is probed first and moved out by a step until it lies on its own side.
* A probe that gives lo_sync before threshold was captured on the early edge.
repeat 6
  set middle = "$low"
  alterparam tphase = $middle
  reset
  let stop = tsearch + $middle + tprobe
  tran 20p $&stop 0 20p
  wrdata lo_align_probe_$probes lo_run clk_p xsync.ck lo_sync sync0 sync1 sync2 sync3 lo0_0 lo0_1 lo0_2 lo0_3
  meas tran tprobe_sync when v(lo_sync)=$half rise=1 td=$&tsearch
  meas tran tprobe_last when v(lo0_3)=$half rise=1 td=$&tsearch
  rusage time
  if tprobe_sync < $threshold
    set early = 1
    set worst_last = "$&tprobe_last"
  else
    set early = 0
    set high = "$low"
    let low = $low - tshift
    set low = "$&low"
  end
  echo "probe_phase_$probes $middle" >> lo_align.params
  echo "probe_early_$probes $early" >> lo_align.params
  let probes = $probes + 1
  set probes = "$&probes"
  if $early eq 1
    break
  end
end
repeat 6
  set middle = "$high"
  alterparam tphase = $middle
  reset
  let stop = tsearch + $middle + tprobe
  tran 20p $&stop 0 20p
  wrdata lo_align_probe_$probes lo_run clk_p xsync.ck lo_sync sync0 sync1 sync2 sync3 lo0_0 lo0_1 lo0_2 lo0_3
  meas tran tprobe_sync when v(lo_sync)=$half rise=1 td=$&tsearch
  meas tran tprobe_last when v(lo0_3)=$half rise=1 td=$&tsearch
  rusage time
  if tprobe_sync < $threshold
    set early = 1
    set worst_last = "$&tprobe_last"
    set low = "$high"
    let high = $high + tshift
    set high = "$&high"
  else
    set early = 0
  end
  echo "probe_phase_$probes $middle" >> lo_align.params
  echo "probe_early_$probes $early" >> lo_align.params
  let probes = $probes + 1
  set probes = "$&probes"
  if $early eq 0
    break
  end
end

* bisection on the capture edge of lo_sync
* The last probe on the early side is the worst delay found.
let width = $high - $low
while width > resolution
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam tphase = $middle
  reset
  let stop = tsearch + $middle + tprobe
  tran 20p $&stop 0 20p
  wrdata lo_align_probe_$probes lo_run clk_p xsync.ck lo_sync sync0 sync1 sync2 sync3 lo0_0 lo0_1 lo0_2 lo0_3
  meas tran tprobe_sync when v(lo_sync)=$half rise=1 td=$&tsearch
  meas tran tprobe_last when v(lo0_3)=$half rise=1 td=$&tsearch
  rusage time
  if tprobe_sync < $threshold
    set low = "$middle"
    set worst_last = "$&tprobe_last"
    set early = 1
  else
    set high = "$middle"
    set early = 0
  end
  echo "probe_phase_$probes $middle" >> lo_align.params
  echo "probe_early_$probes $early" >> lo_align.params
  let probes = $probes + 1
  set probes = "$&probes"
  let width = $high - $low
end

* search for a split
* A late lo_sync that moves the farthest element's capture to the next edge has, on its way,
* passed a phase where the nearer elements still capture on time. When the worst probe shows
* the move, we bisect between it and the reference on the farthest element until a probe
* splits the four or the interval closes.
set side = "$reference"
set worst = "$low"
let moved = $worst_last - $reference_last
if moved > tbench / 2
  let width = $worst - $side
  while width > resolution
    let middle = ($side + $worst) / 2
    set middle = "$&middle"
    alterparam tphase = $middle
    reset
    let stop = tsearch + $middle + tprobe
    tran 20p $&stop 0 20p
    wrdata lo_align_probe_$probes lo_run clk_p xsync.ck lo_sync sync0 sync1 sync2 sync3 lo0_0 lo0_1 lo0_2 lo0_3
    meas tran tprobe_first when v(lo0_0)=$half rise=1 td=$&tsearch
    meas tran tprobe_last when v(lo0_3)=$half rise=1 td=$&tsearch
    echo "probe_phase_$probes $middle" >> lo_align.params
    echo "probe_early_$probes 1" >> lo_align.params
    let probes = $probes + 1
    set probes = "$&probes"
    rusage time
    let moved_last = tprobe_last - $reference_last
    let moved_first = tprobe_first - $reference_first
    if moved_last > tbench / 2
      if moved_first < tbench / 2
        break
      end
      set worst = "$middle"
    else
      set side = "$middle"
    end
    let width = $worst - $side
  end
end

echo "t_search $&tsearch" >> lo_align.params
echo "t_probe $&tprobe" >> lo_align.params
echo "n_probes $probes" >> lo_align.params
.endc
.end
