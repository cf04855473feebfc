* Fifteen slices with joined inputs, interleaved 8 4 8 2 8 4 8 1 8 4 8 2 8 4 8
.subckt slice_array rf_in lo0 lo1 lo2 lo3 pd vbp vbq vbf grp1_0 grp1_1 grp1_2 grp1_3 grp2_0 grp2_1 grp2_2 grp2_3 grp4_0 grp4_1 grp4_2 grp4_3 grp8_0 grp8_1 grp8_2 grp8_3 vdd vss

* slices in placement order
xs0 rf_in lo0 lo1 lo2 lo3 grp8_0 grp8_1 grp8_2 grp8_3 pd vbp vbq vbf vdd vss slice
xs1 rf_in lo0 lo1 lo2 lo3 grp4_0 grp4_1 grp4_2 grp4_3 pd vbp vbq vbf vdd vss slice
xs2 rf_in lo0 lo1 lo2 lo3 grp8_0 grp8_1 grp8_2 grp8_3 pd vbp vbq vbf vdd vss slice
xs3 rf_in lo0 lo1 lo2 lo3 grp2_0 grp2_1 grp2_2 grp2_3 pd vbp vbq vbf vdd vss slice
xs4 rf_in lo0 lo1 lo2 lo3 grp8_0 grp8_1 grp8_2 grp8_3 pd vbp vbq vbf vdd vss slice
xs5 rf_in lo0 lo1 lo2 lo3 grp4_0 grp4_1 grp4_2 grp4_3 pd vbp vbq vbf vdd vss slice
xs6 rf_in lo0 lo1 lo2 lo3 grp8_0 grp8_1 grp8_2 grp8_3 pd vbp vbq vbf vdd vss slice
xs7 rf_in lo0 lo1 lo2 lo3 grp1_0 grp1_1 grp1_2 grp1_3 pd vbp vbq vbf vdd vss slice
xs8 rf_in lo0 lo1 lo2 lo3 grp8_0 grp8_1 grp8_2 grp8_3 pd vbp vbq vbf vdd vss slice
xs9 rf_in lo0 lo1 lo2 lo3 grp4_0 grp4_1 grp4_2 grp4_3 pd vbp vbq vbf vdd vss slice
xs10 rf_in lo0 lo1 lo2 lo3 grp8_0 grp8_1 grp8_2 grp8_3 pd vbp vbq vbf vdd vss slice
xs11 rf_in lo0 lo1 lo2 lo3 grp2_0 grp2_1 grp2_2 grp2_3 pd vbp vbq vbf vdd vss slice
xs12 rf_in lo0 lo1 lo2 lo3 grp8_0 grp8_1 grp8_2 grp8_3 pd vbp vbq vbf vdd vss slice
xs13 rf_in lo0 lo1 lo2 lo3 grp4_0 grp4_1 grp4_2 grp4_3 pd vbp vbq vbf vdd vss slice
xs14 rf_in lo0 lo1 lo2 lo3 grp8_0 grp8_1 grp8_2 grp8_3 pd vbp vbq vbf vdd vss slice

.ends slice_array
