.subckt cp vs_p vs_n en valid chop ib out VDD VSS
* out = +gm (vs_p - vs_n) into the filter in either chop state; swap vs_p and vs_n at the top to flip the loop's sign
xmb ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.18 pd=10.58 ps=16.87

* pumps only while the clock is there and the order latch is valid
xna en valid onb VDD VSS cp_nand
xion onb on VDD VSS cp_inv
xich chop chopb VDD VSS cp_inv

* chop: input pair and its drains exchanged together, so the pair's offset changes sign and the gain does not
xc1 vs_p chopb chop ip VDD VSS cp_gate
xc2 vs_n chopb chop in VDD VSS cp_gate
xc3 vs_p chop chopb in VDD VSS cp_gate
xc4 vs_n chop chopb ip VDD VSS cp_gate

* pair at the gain stage's 0.85-1.0 V common mode: 2 x 30 uA with light degeneration, linear over
* +-0.18 V about the null. 16 um of gate keeps the gain stage's output pole near 30 MHz; 32 um gave
* 6% more gm and put it at 18 MHz
xm1 x1 ip sp VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.9 pd=17.2 ps=21.5
xm2 x2 in sn VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.9 pd=17.2 ps=21.5
xrd sp sn VSS sky130_fd_pr__res_high_po_0p35 l=0.35
xtp sp ib VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtn sn ib VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

xc5 x1 chopb chop dp VDD VSS cp_gate
xc6 x2 chopb chop dn VDD VSS cp_gate
xc7 x1 chop chopb dn VDD VSS cp_gate
xc8 x2 chop chopb dp VDD VSS cp_gate

* 2 um mirrors at low overdrive: output resistance and 0.3 V of headroom at both ends of the window.
* The outputs are 1:3.25: the loop integrates on c1 and about 24 pF of the cores' tuning slices, the
* detector's sample at ss is about half of tt's, and the replica's added load (spd) costs a fifth of
* it. At 1:3.5 the model's fit read 1.28 MHz of tracking bandwidth at ss (the far end band at the
* upper tap) and 4.006 MHz at ff (the near end band, upper tap), over the 4 allowed; this ratio scales
* both by 0.93
* pump-up path: dp's current mirrored straight to out
xpp dp dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=6.5 pd=41.5 ps=46.4
xpo up dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=130 l=2 nf=26 ad=18.85 as=19.55 pd=135.2 ps=140.2
* pump-down path: dn's current folded through an nmos mirror
xpn dn dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=6.5 pd=41.5 ps=46.4
xpf fo dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=130 l=2 nf=26 ad=18.85 as=19.55 pd=135.2 ps=140.2
xnf fo fo VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.22 pd=34.3 ps=38.6
xno dw fo VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.22 pd=34.3 ps=38.6

* disabled, both output switches open: no current, out frozen on the filter. At 1:3.5 about 105 uA ran
* through each; at 2 and 1 um the drop took the mirrors' headroom at the taps, and ss read 548 uS and a
* -41.7 mV offset at the upper tap (benches/cp.sp), against 674 uS and -22.9 mV at these widths (638 uS
* and -21.7 mV at 1:3.25). Wider
* switches once moved the loop deck onto a false root of the xhigh resistor model, before its .ic on
* vd_rep and vtune
xsu up onb out VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsd dw on out VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends cp

.subckt cp_gate a on onb b VDD VSS
xmn a on b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp a onb b VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cp_gate

.subckt cp_nand a b y VDD VSS
xna y a m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb m b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cp_nand

.subckt cp_inv a y VDD VSS
xmn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cp_inv
