.subckt cp vs_p vs_n en ib out VDD VSS
* out = +gm (vs_p - vs_n) into the filter; swap vs_p and vs_n at the top to flip the loop's sign
xmb ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.18 pd=10.58 ps=16.87
* followers move the sample's 1.4-1.6 V common mode down to the pair
xfp VDD vs_p fp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn VDD vs_n fn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xifp fp ib VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xifn fn ib VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* degenerated pair: 2 x 30 uA tails, gm about 200 uS, linear over +-0.2 V of sample
xm1 dp fp sp VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87
xm2 dn fn sn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87
xrd sp sn VSS sky130_fd_pr__res_high_po_0p35 l=3
xtp sp ib VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtn sn ib VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 2 um mirrors at low overdrive: output resistance and 0.3 V of headroom at both vtune ends
* pump-up path: m1's current mirrored straight to out
xpp dp dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=6.5 pd=41.5 ps=46.4
xpo up dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=6.5 pd=41.5 ps=46.4
* pump-down path: m2's current folded through an nmos mirror
xpn dn dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=6.5 pd=41.5 ps=46.4
xpf fo dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=6.5 pd=41.5 ps=46.4
xnf fo fo VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=2.9 pd=17.2 ps=21.5
xno dw fo VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=2.9 pd=17.2 ps=21.5
* en low opens both output switches: no current, out frozen on the filter
xie en enb VDD VSS cp_inv
xsu up enb out VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd dw en out VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cp

.subckt cp_inv a y VDD VSS
xmn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cp_inv
