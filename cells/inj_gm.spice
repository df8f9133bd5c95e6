.subckt inj_gm in d g en VDD VSS

* enable
xenp enb en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tank mean, about 12.5 kohm from each side, under 2% of the tank's loss
xrmd d tm VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xrmg g tm VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xctm tm VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* replica current, about 15 ua at tt from a kit resistor. the range follows this current as about
* i^0.65 at ff 125 c but only i^0.2 at ss 125 c, and the resistor's current is 1.7x larger at ff,
* so a low current takes more off ff than off ss
xpr pr pr VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrr pr VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=6
* wide so the copy stays saturated with vb 0.3 v below vdd at ss
xpm vb pr VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* the same current is drawn back out of tm, so the sense resistors carry only the mismatch and tm
* stays at the tank's mean
xpn nd pr VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xnd nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xns tm nd VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* replica: one finger of the switch, diode-connected on the tank mean, so the gate sits at the
* switch's own threshold, body effect included, plus the same overdrive at every corner
xrep vb vb tm VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcvb vb VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* rx common mode is near vdd: 510 ff coupling, both sides of the series switch held at vb
xcin in x1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xr1 x1 vb VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
* injection off opens the drive path only, so the gate keeps vb and the tank sees the same switch;
* about 100 ohm on, 0.2% of the drive gets through off
xser x1 enb x VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=51.48 ps=51.48
xr2 x vb VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5

* switch across the tank, carries no dc since d and g share dc through the coil; twelve fingers
* give back at ss what the lower replica current takes
xsw d x g VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=12 ad=20.88 as=20.88 pd=150.96 ps=150.96

.ends inj_gm
