* Shunt-feedback inverter LNA with a mirrored pfet current
.subckt lna in out pd vbp vdd vss

* power-down inverse
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* supply cuts
xhead vdi pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ L=0.18 for low leakage at ff_hot; its 0.17 V drop at tt is harmless above a current source
xfoot vsi pdb vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 48 ohm at tt, an eighth of the nfet's 1/gm

* pfet gate coupling and bias
xcg gp in sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, ten times the pfet gate
xrg vbp gp vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kohm, 5 ns with the coupling cap

* inverter
xp out gp vdi vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 ad=2.78 as=2.78 pd=19.78 ps=19.78 $ 0.8 of 16 times the bias pfet, 0.39 mA at tt
xn out in vsi vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.15 ad=1.86 as=1.86 pd=13.58 ps=13.58 $ self-biased through rf, the pfet ratio kept

* feedback
xrf in out vss sky130_fd_pr__res_high_po w=1 l=7.5 $ 2.82 kohm; the follower leaves R_in (38 ohm for fifteen) and gain to rf alone; longer lowers the stability row's mu
.ends lna
