* pd and lo_run from the bench through kit inverters, released at tpd and trun
* tpd = 0 holds pd low from the operating point on, so the element starts biased.
vpd npd 0 pwl(0 {tpd > 0 ? 0 : vdd} {tpd > 0 ? tpd : 1n} {tpd > 0 ? 0 : vdd} {(tpd > 0 ? tpd : 1n) + tedge} {vdd})
xpd npd 0 0 vddc vddc pd sky130_fd_sc_hd__inv_2
vrun nrun 0 pwl(0 {vdd} {trun} {vdd} {trun+tedge} 0)
xrun nrun 0 0 vddc vddc lo_run sky130_fd_sc_hd__inv_2
