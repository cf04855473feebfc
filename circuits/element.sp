* Piquad receive element
.subckt element rf_in clk_p clk_n pd lo_sync sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 bb_ip bb_qp bb_in bb_qn vdd vss

* LO generation
xclk clk_p clk_n lo_sync pd lo0 lo1 lo2 lo3 vdd vss clock_gen
clo0 lo0 vss 0.5f $ clock_gen's LO pins meet the array's feeds at its top edge, a few um of metal4 between the two blocks
clo1 lo1 vss 0.5f
clo2 lo2 vss 0.5f
clo3 lo3 vss 0.5f

* transconductors
xbias pd vbp vbq vbf vdd vss lna_bias
xarray rf_in lo0 lo1 lo2 lo3 pd vbp vbq vbf grp1_0 grp1_1 grp1_2 grp1_3 grp2_0 grp2_1 grp2_2 grp2_3 grp4_0 grp4_1 grp4_2 grp4_3 grp8_0 grp8_1 grp8_2 grp8_3 vdd vss slice_array

* group-line filters
xfilter grp1_0 grp1_1 grp1_2 grp1_3 grp2_0 grp2_1 grp2_2 grp2_3 grp4_0 grp4_1 grp4_2 grp4_3 grp8_0 grp8_1 grp8_2 grp8_3 flt1_0 flt1_1 flt1_2 flt1_3 flt2_0 flt2_1 flt2_2 flt2_3 flt4_0 flt4_1 flt4_2 flt4_3 flt8_0 flt8_1 flt8_2 flt8_3 vss group_filter

* rotation onto I+ Q+ I- Q-
xrot1 flt1_0 flt1_1 flt1_2 flt1_3 sel0 sel1 sel2 sel3 bb_ip bb_qp bb_in bb_qn vdd vss crossbar weight=1
xrot2 flt2_0 flt2_1 flt2_2 flt2_3 sel4 sel5 sel6 sel7 bb_ip bb_qp bb_in bb_qn vdd vss crossbar weight=2
xrot4 flt4_0 flt4_1 flt4_2 flt4_3 sel8 sel9 sel10 sel11 bb_ip bb_qp bb_in bb_qn vdd vss crossbar weight=4
xrot8 flt8_0 flt8_1 flt8_2 flt8_3 sel12 sel13 sel14 sel15 bb_ip bb_qp bb_in bb_qn vdd vss crossbar weight=8

* baseband
xbank bb_ip bb_qp bb_in bb_qn vdd vss bb_bank
cbb0 bb_ip vss 30f $ 0.2 mm from the crossbars to the bank
cbb1 bb_qp vss 30f
cbb2 bb_in vss 30f
cbb3 bb_qn vss 30f
.ends element
