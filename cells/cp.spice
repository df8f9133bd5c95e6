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

* pair at the gain stage's 0.85-1.0 V common mode: 2 x 30 uA with light degeneration. With the bleed
* below, the pump's gm halves at +-0.10 V about the null (tt; 0.13 V ss, 0.084 V ff). 16 um of gate keeps the gain stage's output pole near 30 MHz; 32 um gave
* 6% more gm and put it at 18 MHz
xm1 x1 ip sp VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.9 pd=17.2 ps=21.5
xm2 x2 in sn VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.9 pd=17.2 ps=21.5
xrd sp sn VSS sky130_fd_pr__res_high_po_0p35 l=0.35
xtp sp ib VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtn sn ib VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bleed: half of each tail's current is supplied at the pair's drains, so the mirrors carry half the
* standing current for the same gm. The taps' offset comes from the output devices' standing current
* as they leave saturation (0.19 V across the up mirror at the upper tap at ss), so it halves, and the
* smaller drop across the output switches keeps more headroom. Ahead of the chop switches, so their
* mismatch is chopped with the pair's
xbn pb ib VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbd pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87
* 15 uA each, half of xbd's
xb1 x1 pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2 x2 pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xc5 x1 chopb chop dp VDD VSS cp_gate
xc6 x2 chopb chop dn VDD VSS cp_gate
xc7 x1 chop chopb dn VDD VSS cp_gate
xc8 x2 chop chopb dp VDD VSS cp_gate

* 2 um mirrors at the current density they had before the bleed, on the same 5 um fingers, so their
* widths are half of those. The outputs are 1:3.4: the loop integrates on c1 and about 24 pF of the cores' tuning
* slices, the detector's sample at ss is about half of tt's, and the replica's added load (spd) costs a
* fifth of it. On the extracted ilfd at 1:3.25 the model's fit read 1.165 MHz of tracking bandwidth at
* ss (code 15's band, upper tap) and 3.368 MHz at ff (code 0's band, upper tap); 1:3.4 moves both by
* 4.6% to about 1.22 and 3.52 MHz, inside the loop's aim of 1.2 to 3.6 (at 1:3.5 the schematic's
* cores read 4.006 MHz at ff)
* pump-up path: dp's current mirrored straight to out
xpp dp dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=3.6 pd=20.8 ps=23.2
xpo up dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=68 l=2 nf=13 ad=9.86 as=10.23 pd=70.7 ps=75.9
* pump-down path: dn's current folded through an nmos mirror
xpn dn dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=3.6 pd=20.8 ps=23.2
xpf fo dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=68 l=2 nf=13 ad=9.86 as=10.23 pd=70.7 ps=75.9
* 16 um for half of the 32 um mirror's current, on the same 4 um fingers
xnf fo fo VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=2.9 pd=17.2 ps=21.5
xno dw fo VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=2.9 pd=17.2 ps=21.5

* disabled, both output switches open: no current, out frozen on the filter. Each carries about
* 50 uA. Wider switches once moved the loop deck onto a false root of the xhigh resistor model, before
* its .ic on vd_rep and vtune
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
