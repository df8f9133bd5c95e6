.subckt spd rx_p rx_n d_a g_a d_b g_b swap en ib vs_p vs_n VDD VSS
* one bias for the three cml stages, so the slicer and the replica delays match
xmb ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input bias of the ac-coupled stages, 0.56 of supply: vgs plus 0.25 V for the tail
xrb1 VDD vb VSS sky130_fd_pr__res_xhigh_po_0p35 l=53
xrb2 vb VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=67
xcb vb VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* replica stage on rx and the slicer on both cores: one cell. The slicer adds 0.28 of core a to core
* b, which lags a by 90 deg, so it crosses 74 deg of output (148 deg of input) after a: there the
* sample crosses zero at the middle of the lock range of the direct-injection core at tt. The
* replica's second input is idle but loads it alike
xrep rx_p rx_n VSS VSS rep_p rep_n vb ib VSS VDD VDD VSS spd_cml
xsl d_a g_a d_b g_b sa_p sa_n vb ib swap swapb VDD VSS spd_cml wc1=1.63 ws1=5.18
* core a's nodes see 9 fF less through the smaller coupling cap; made up here
xda d_a VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xga g_a VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
* core b may lock 90 deg ahead of a; swap (the logic's swap_q) then takes -b, so the slicer
* always crosses between a and the core that lags it
xisw swap swapb VDD VSS spd_inv wn=0.42 wp=0.84
* slicer outputs carry about the replica's track-and-hold load
xcla sa_p VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xclb sa_n VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* sampling clock: ck high while the sum of the cores is positive
xck sa_p sa_n ck ckb VDD VSS spd_clock
* second stage tracks while ck is high and en is high
xien en enb VDD VSS spd_inv wn=0.42 wp=0.84
xnor2 ckb enb n2 VDD VSS spd_nor
xinv2 n2 p2 VDD VSS spd_inv wn=0.84 wp=1.68

* first stage: tracks while ck is low, holds from the sum's rising crossing
xs1p rep_p ck ckb h_p VDD VSS spd_switch wn=1 wp=2
xs1n rep_n ck ckb h_n VDD VSS spd_switch wn=1 wp=2
* 9 fF hold: kT/C 0.7 mV, small load on the replica
xch1p h_p VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xch1n h_n VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* second stage: a steady sample for the pump, frozen while en is low
* its window overlaps the first stage's next track by a gate delay: harmless, rx is then a full cycle on
xs2p h_p p2 n2 vs_p VDD VSS spd_switch wn=0.5 wp=1
xs2n h_n p2 n2 vs_n VDD VSS spd_switch wn=0.5 wp=1
xch2p vs_p VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xch2n vs_n VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends spd

.subckt spd_cml in_p in_n in2_p in2_n out_p out_n vb ib swap swapb VDD VSS wc1=3.1 ws1=4.5
* 19 fF coupling onto 40 fF and the gate: a third of the tank's swing, so the pairs limit softly and
* the sum keeps a clean crossing; about 14 fF on a tank node. The first input's pair of caps
* (wc1, ws1) sets its weight in the sum
xcp in_p gp sky130_fd_pr__cap_mim_m3_1 w={wc1} l={wc1}
xcn in_n gn sky130_fd_pr__cap_mim_m3_1 w={wc1} l={wc1}
xcp2 in2_p gp2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcn2 in2_n gn2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xap gp VSS sky130_fd_pr__cap_mim_m3_1 w={ws1} l={ws1}
xan gn VSS sky130_fd_pr__cap_mim_m3_1 w={ws1} l={ws1}
xap2 gp2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xan2 gn2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* 300k bias: high-pass near 5 MHz
xrp gp vb VSS sky130_fd_pr__res_xhigh_po_0p35 l=40
xrn gn vb VSS sky130_fd_pr__res_xhigh_po_0p35 l=40
xrp2 gp2 vb VSS sky130_fd_pr__res_xhigh_po_0p35 l=40
xrn2 gn2 vb VSS sky130_fd_pr__res_xhigh_po_0p35 l=40
* second input through a crossbar, first through a matching pair of gates held on
xt1p gp VSS VDD hp VDD VSS spd_switch wn=1 wp=2
xt1n gn VSS VDD hn VDD VSS spd_switch wn=1 wp=2
xt2a gp2 swap swapb hp2 VDD VSS spd_switch wn=1 wp=2
xt2b gn2 swap swapb hn2 VDD VSS spd_switch wn=1 wp=2
xt2c gp2 swapb swap hn2 VDD VSS spd_switch wn=1 wp=2
xt2d gn2 swapb swap hp2 VDD VSS spd_switch wn=1 wp=2
* two low-threshold pairs into one load, 125 uA each
xm1 out_n hp tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.31 pd=6.58 ps=9.87
xm2 out_p hn tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.31 pd=6.58 ps=9.87
xm3 out_n hp2 tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.31 pd=6.58 ps=9.87
xm4 out_p hn2 tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.31 pd=6.58 ps=9.87
* tails 125 uA each, two and a half times the bias diode
xmt tail ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=1.8 pd=10.6 ps=13.2
xmt2 tail2 ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=1.8 pd=10.6 ps=13.2
* 2.4k loads: 0.6 V swing a side with both pairs steered, enough to drive the clock inverters
xr1 VDD out_n VSS sky130_fd_pr__res_high_po_0p69 l=4.2
xr2 VDD out_p VSS sky130_fd_pr__res_high_po_0p69 l=4.2
.ends spd_cml

.subckt spd_clock in_p in_n ck ckb VDD VSS
* ac coupled into self-biased inverters, so each side slices at its own trip point
xcp in_p xp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn in_n xn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xrp xp yp VSS sky130_fd_pr__res_xhigh_po_0p35 l=60
xrn xn yn VSS sky130_fd_pr__res_xhigh_po_0p35 l=60
xi1p xp yp VDD VSS spd_ninv wn=0.6 wp=1.2
xi1n xn yn VDD VSS spd_ninv wn=0.6 wp=1.2
xi2p yp ck VDD VSS spd_ninv wn=1 wp=2
xi2n yn ckb VDD VSS spd_ninv wn=1 wp=2
* weak cross-coupled pair pulls the two edges together
xx1 ck ckb VDD VSS spd_inv wn=0.42 wp=0.42
xx2 ckb ck VDD VSS spd_inv wn=0.42 wp=0.42
.ends spd_clock

.subckt spd_switch a pg ng b VDD VSS wn=1 wp=2
xmn a ng b VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp a pg b VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends spd_switch

.subckt spd_inv a y VDD VSS wn=0.5 wp=1
xmn y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends spd_inv

.subckt spd_nor a b y VDD VSS
xmna y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnb y b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpa m a VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
xmpb y b m VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
.ends spd_nor
.subckt spd_ninv a y VDD VSS wn=0.6 wp=1.2
* low-threshold nmos: the trip point sits lower and the stage is faster
xmn y a VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends spd_ninv
