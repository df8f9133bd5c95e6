.subckt bias en ib_rx ib_cora ib_corb ib_spd ib_ord ib_cp ib_c2ci ib_c2cq vd_rep VDD VSS

* enable
xeni_p enb en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeni_n enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta multiplier, 25 ua a leg; 4x pair and 4 kohm set gm near 1/r
xn1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2a pg nb ns VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2b pg nb ns VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2c pg nb ns VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2d pg nb ns VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs ns VSS VSS sky130_fd_pr__res_high_po_1p41 l=15.6
xp1 nb pg VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcpg pg VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* start-up: st stays high until nb rises, pulling pg down through xsu
xsp st VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn st nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu pg st sux VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsue sux en VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* off: pg to vdd, nb to vss
xoffp pg en VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffn nb enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 50 ua outputs, long l holds the current for pins 0.4 to 1.0 v
xo1 ib_rx pg VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xo4 ib_cora pg VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xo5 ib_corb pg VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xo6 ib_spd pg VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xo7 ib_ord pg VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xo8 ib_cp pg VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xo9 ib_c2ci pg VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xo10 ib_c2cq pg VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* vtune preset at half of vdd, the centre of the common varactors' span. the tuning
* varactors are ac-coupled and their wells sit on the core's xhigh ladder of vdd, so the
* span's centre follows vdd, not m1's vgs: a divider of the same resistor, not an m1 replica
xpon pt enb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpt1 pt pt1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.7
xpt2 pt1 vd_rep VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.7
xpb1 vd_rep pb1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.7
xpb2 pb1 pbot VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.7
* matches the top switch, so the halves stay equal
xpen pbot en VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xroff vd_rep enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
