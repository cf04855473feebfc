* Crossbar selects of code 0x00, every group at rotation 0, closed at tseg0 + topen
vclose nclose 0 pwl(0 {vdd} {tseg0+topen} {vdd} {tseg0+topen+tedge} 0)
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
