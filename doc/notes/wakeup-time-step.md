# Wake-up bench time step

The wake-up bench runs the chip sequencer in d_cosim and passes its outputs to the element through dac_bridge models and kit inverters. Its record used to cost about twice as much per simulated nanosecond as the other whole-element benches, with the time step near 7.5 ps against about 15 ps.

Symptom: over the first 200 ns at tt, the bench took 710 s of CPU for 19,596 time points. The same deck with the controller outputs replaced by PWL sources at the same edge times (pd falling at 90.39 ns against 90.40 ns, lo_run rising at 130.19 ns against 130.20 ns) took 344 s for 13,146 points. The extra points were spread evenly over the record, in power-down as much as after release, and not gathered at the control clock edges. These runs used the one-element sequencer that the chip sequencer replaced, which gives the element the same edges.

Cause: ngspice lowers the transient truncation tolerance trtol from its default of 7 to 1 as soon as the circuit holds any XSPICE device, and says so in the log ("Reducing trtol to 1 for xspice 'A' devices"). The digital side does not need it, but the whole element then runs at a seven times tighter local truncation error. Two scratch runs separate the parts: with d_cosim and both bridges left in but their outputs unconnected, and with the bridges alone and no d_cosim, the first 60 ns gave 5,215 and 5,259 points against 5,209 with the controller connected and 3,783 from PWL sources.

Fix: the deck sets `set xtrtol=7` before `tran`, which ngspice reads in place of its lowered value, so the element is integrated with the tolerance of every other bench. The same 200 ns then take 371 s for 13,223 points, within 8% of the PWL run. d_cosim and the bridges are unchanged, and so are the edges that reach the element. The whole wake-up record with the chip sequencer (440 ns) takes 525 s at tt for 29,363 points and reads 178.02 ns, against 1,029 s and 178.00 ns for the same deck at ngspice's trtol of 1.

| Run, first 200 ns at tt | Time points | CPU time |
|---|---|---|
| d_cosim, ngspice's trtol of 1 | 19,596 | 710 s |
| PWL sources in place of d_cosim | 13,146 | 344 s |
| d_cosim with xtrtol=7 | 13,223 | 371 s |
