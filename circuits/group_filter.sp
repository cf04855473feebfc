* Group-line filters between the slice array and the crossbars, one share a slice
.subckt group_filter grp1_0 grp1_1 grp1_2 grp1_3 grp2_0 grp2_1 grp2_2 grp2_3 grp4_0 grp4_1 grp4_2 grp4_3 grp8_0 grp8_1 grp8_2 grp8_3 out1_0 out1_1 out1_2 out1_3 out2_0 out2_1 out2_2 out2_3 out4_0 out4_1 out4_2 out4_3 out8_0 out8_1 out8_2 out8_3 vss

* shares by group
xg1 grp1_0 grp1_1 grp1_2 grp1_3 out1_0 out1_1 out1_2 out1_3 vss group_filter_share
xg2a grp2_0 grp2_1 grp2_2 grp2_3 out2_0 out2_1 out2_2 out2_3 vss group_filter_share
xg2b grp2_0 grp2_1 grp2_2 grp2_3 out2_0 out2_1 out2_2 out2_3 vss group_filter_share
xg4a grp4_0 grp4_1 grp4_2 grp4_3 out4_0 out4_1 out4_2 out4_3 vss group_filter_share
xg4b grp4_0 grp4_1 grp4_2 grp4_3 out4_0 out4_1 out4_2 out4_3 vss group_filter_share
xg4c grp4_0 grp4_1 grp4_2 grp4_3 out4_0 out4_1 out4_2 out4_3 vss group_filter_share
xg4d grp4_0 grp4_1 grp4_2 grp4_3 out4_0 out4_1 out4_2 out4_3 vss group_filter_share
xg8a grp8_0 grp8_1 grp8_2 grp8_3 out8_0 out8_1 out8_2 out8_3 vss group_filter_share
xg8b grp8_0 grp8_1 grp8_2 grp8_3 out8_0 out8_1 out8_2 out8_3 vss group_filter_share
xg8c grp8_0 grp8_1 grp8_2 grp8_3 out8_0 out8_1 out8_2 out8_3 vss group_filter_share
xg8d grp8_0 grp8_1 grp8_2 grp8_3 out8_0 out8_1 out8_2 out8_3 vss group_filter_share
xg8e grp8_0 grp8_1 grp8_2 grp8_3 out8_0 out8_1 out8_2 out8_3 vss group_filter_share
xg8f grp8_0 grp8_1 grp8_2 grp8_3 out8_0 out8_1 out8_2 out8_3 vss group_filter_share
xg8g grp8_0 grp8_1 grp8_2 grp8_3 out8_0 out8_1 out8_2 out8_3 vss group_filter_share
xg8h grp8_0 grp8_1 grp8_2 grp8_3 out8_0 out8_1 out8_2 out8_3 vss group_filter_share
.ends group_filter

* One slice's share: a capacitor on each phase line and a resistor towards the crossbar
* Each group's mixers charge their own capacitors at the LO rate, and the resistor keeps
* the other groups' ripple on the bank from reaching them, so a group's gain does not
* depend on the others' rotations. At baseband the capacitors join the bank.
.subckt group_filter_share in0 in1 in2 in3 out0 out1 out2 out3 vss
xc0 in0 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.51 pF, half of a slice's share of the baseband capacitance
xc1 in1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc2 in2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc3 in3 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xr0 in0 out0 vss sky130_fd_pr__res_high_po w=1 l=4.8 $ 1.94 kohm, 1 ns with the capacitor; much less lets the ripple through, more costs noise
xr1 in1 out1 vss sky130_fd_pr__res_high_po w=1 l=4.8
xr2 in2 out2 vss sky130_fd_pr__res_high_po w=1 l=4.8
xr3 in3 out3 vss sky130_fd_pr__res_high_po w=1 l=4.8
.ends group_filter_share
