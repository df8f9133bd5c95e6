.subckt qtrim_dac t0 t1 t2 t3 t4 t5 t6 vq_p vq_n VDD VSS

* bit drivers, whose rails are the ladder's references
xinv0n t0_b t0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  ; on-resistance under 1% of a 20 kohm 2R leg, so the msb step holds its size
xinv0p t0_b t0 VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=4 ad=3.625 as=5.44 pd=13.66 ps=20.49
xbuf0n t0_d t0_b VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xbuf0p t0_d t0_b VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=4 ad=3.625 as=5.44 pd=13.66 ps=20.49
xinv1n t1_b t1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xinv1p t1_b t1 VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=4 ad=3.625 as=5.44 pd=13.66 ps=20.49
xbuf1n t1_d t1_b VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xbuf1p t1_d t1_b VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=4 ad=3.625 as=5.44 pd=13.66 ps=20.49
xinv2n t2_b t2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xinv2p t2_b t2 VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=4 ad=3.625 as=5.44 pd=13.66 ps=20.49
xbuf2n t2_d t2_b VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xbuf2p t2_d t2_b VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=4 ad=3.625 as=5.44 pd=13.66 ps=20.49
xinv3n t3_b t3 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xinv3p t3_b t3 VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=4 ad=3.625 as=5.44 pd=13.66 ps=20.49
xbuf3n t3_d t3_b VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xbuf3p t3_d t3_b VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=4 ad=3.625 as=5.44 pd=13.66 ps=20.49
xinv4n t4_b t4 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xinv4p t4_b t4 VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=4 ad=3.625 as=5.44 pd=13.66 ps=20.49
xbuf4n t4_d t4_b VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xbuf4p t4_d t4_b VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=4 ad=3.625 as=5.44 pd=13.66 ps=20.49
xinv5n t5_b t5 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xinv5p t5_b t5 VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=4 ad=3.625 as=5.44 pd=13.66 ps=20.49
xbuf5n t5_d t5_b VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xbuf5p t5_d t5_b VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=4 ad=3.625 as=5.44 pd=13.66 ps=20.49
xinv6n t6_b t6 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xinv6p t6_b t6 VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=4 ad=3.625 as=5.44 pd=13.66 ps=20.49
xbuf6n t6_d t6_b VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xbuf6p t6_d t6_b VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=4 ad=3.625 as=5.44 pd=13.66 ps=20.49

* r-2r ladder, code/128 of the supply
* unit resistor about 10 kohm, so the output's 5 kohm charges the trim slices (about 5 pf a core) in
* tens of ns; 5.73 um wide units, 163 um2 each, for matching
* every 2R is two units in series for matching
xtermpa p0 termp VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xtermpb termp VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegp0a p0 legp0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegp0b legp0 t0_d VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xseriesp0 p0 p1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegp1a p1 legp1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegp1b legp1 t1_d VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xseriesp1 p1 p2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegp2a p2 legp2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegp2b legp2 t2_d VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xseriesp2 p2 p3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegp3a p3 legp3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegp3b legp3 t3_d VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xseriesp3 p3 p4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegp4a p4 legp4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegp4b legp4 t4_d VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xseriesp4 p4 p5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegp5a p5 legp5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegp5b legp5 t5_d VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xseriesp5 p5 vq_p VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegp6a vq_p legp6 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegp6b legp6 t6_d VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
* 2R to each rail halves the ladder's swing about mid-supply, 7 bits over +-0.45 V
xtoppa vq_p topp VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xtoppb topp VDD VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xbottompa vq_p bottomp VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xbottompb bottomp VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4

* r-2r ladder, (128 - code)/128 of the supply
* inverted legs, and the termination to VDD adds one step
* unit resistor about 10 kohm, and every 2R is two units in series for matching
xtermna n0 termn VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xtermnb termn VDD VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegn0a n0 legn0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegn0b legn0 t0_b VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xseriesn0 n0 n1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegn1a n1 legn1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegn1b legn1 t1_b VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xseriesn1 n1 n2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegn2a n2 legn2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegn2b legn2 t2_b VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xseriesn2 n2 n3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegn3a n3 legn3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegn3b legn3 t3_b VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xseriesn3 n3 n4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegn4a n4 legn4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegn4b legn4 t4_b VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xseriesn4 n4 n5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegn5a n5 legn5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegn5b legn5 t5_b VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xseriesn5 n5 vq_n VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegn6a vq_n legn6 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xlegn6b legn6 t6_b VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
* 2R to each rail halves the ladder's swing about mid-supply, 7 bits over +-0.45 V
xtopna vq_n topn VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xtopnb topn VDD VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xbottomna vq_n bottomn VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
xbottomnb bottomn VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.4
.ends qtrim_dac
