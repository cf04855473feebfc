Piquad LNA stability: rf_in to one slice's LNA output, the other fourteen slices in place
.include $ROOT/circuits/slice.sp

* supplies
vdd vdd 0 {vdd}
vpd pd 0 0

* LO held low, so every mixer is open and the LNAs see their lightest load
vlo lo 0 0

* transconductors
xbias pd vbp vbq vbf vdd 0 lna_bias
xs0 rf_in lo lo lo lo 0 0 0 0 pd vbp vbq vbf vdd 0 slice
xs1 rf_in lo lo lo lo 0 0 0 0 pd vbp vbq vbf vdd 0 slice
xs2 rf_in lo lo lo lo 0 0 0 0 pd vbp vbq vbf vdd 0 slice
xs3 rf_in lo lo lo lo 0 0 0 0 pd vbp vbq vbf vdd 0 slice
xs4 rf_in lo lo lo lo 0 0 0 0 pd vbp vbq vbf vdd 0 slice
xs5 rf_in lo lo lo lo 0 0 0 0 pd vbp vbq vbf vdd 0 slice
xs6 rf_in lo lo lo lo 0 0 0 0 pd vbp vbq vbf vdd 0 slice
xs8 rf_in lo lo lo lo 0 0 0 0 pd vbp vbq vbf vdd 0 slice
xs9 rf_in lo lo lo lo 0 0 0 0 pd vbp vbq vbf vdd 0 slice
xs10 rf_in lo lo lo lo 0 0 0 0 pd vbp vbq vbf vdd 0 slice
xs11 rf_in lo lo lo lo 0 0 0 0 pd vbp vbq vbf vdd 0 slice
xs12 rf_in lo lo lo lo 0 0 0 0 pd vbp vbq vbf vdd 0 slice
xs13 rf_in lo lo lo lo 0 0 0 0 pd vbp vbq vbf vdd 0 slice
xs14 rf_in lo lo lo lo 0 0 0 0 pd vbp vbq vbf vdd 0 slice
crfbus rf_in 0 120f

* slice under test, opened at its LNA output
xlna rf_in lna_out pd vbp vdd 0 lna
xbuf lna_out buf vbf pd vbq vdd 0 lna_buffer
xcout mix buf sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrbias mix 0 0 sky130_fd_pr__res_high_po w=0.35 l=20
xmix mix lo lo lo lo 0 0 0 0 vdd 0 mixer

* ports through bench DC blocks
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cb1 p1 rf_in 1u
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
cb2 p2 lna_out 1u

.control
op
let port2_dc = i(vp2)
echo "port2_dc_a $&port2_dc" > stability.params
sp dec 20 1e6 20e9
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s12_re = real(s_1_2)
let s12_im = imag(s_1_2)
let s22_re = real(s_2_2)
let s22_im = imag(s_2_2)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata stability.dat s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im
rusage time
.endc
.end
