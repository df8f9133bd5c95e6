.subckt inj_gm in d g en VDD VSS

* enable
xenp enb en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate bias 14/18 of vdd, 1.40 v at tt, 8 ua
* the switch conducts only near the swing's peaks, so the lock range moves steeply with this ratio
* the pmos switch, about 0.5 kohm, is 1% of the top leg
xbon top enb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbt1 top bt1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xbt2 bt1 bt2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xbt3 bt2 bt3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xbt4 bt3 vb VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xbb1 vb bb1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xbb2 bb1 bb2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xbb3 bb2 bb3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xbb4 bb3 bb4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xbb5 bb4 bb5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xbb6 bb5 bb6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xbb7 bb6 bb7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xbb8 bb7 bb8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xbb9 bb8 bb9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xbb10 bb9 bb10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xbb11 bb10 bb11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xbb12 bb11 bb12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xbb13 bb12 bb13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xbb14 bb13 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xcvb vb VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* off: the switch's gate goes to vss
xboff vb enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rx common mode is near vdd: 510 ff coupling, 20 kohm bias, corner near 16 mhz;
* rx sees about 56 ff at 4 ghz
xcin in x sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrx x vb VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5

* switch across the tank, carries no dc since d and g share dc through the coil
xsw d x g VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10 ad=17.4 as=17.4 pd=125.8 ps=125.8

.ends inj_gm
