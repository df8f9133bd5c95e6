.subckt order d_a g_a d_b g_b en ib order valid ord_p ord_n VDD VSS
xmb ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb1 VDD vb VSS sky130_fd_pr__res_xhigh_po_0p35 l=53
xrb2 vb VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=67
xcb vb VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* latch tails from their own reference: VDD less a vgs across the loads' resistor kind, so the cml
* swing is a resistor ratio. ib moves from 40 to 62 uA over corners and the loads 14% each way,
* and ib times the load could not hold the 0.4 V the spd's sign pair needs
xien en enb VDD VSS order_inv
* off with en; wide, so it drops a few mV
xsw rs enb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 27 uA at tt, 25 uA at ss 125 C
xrr rs il VSS sky130_fd_pr__res_high_po_0p35 l=38
* 4 um fingers, as the tails
xml il il VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* one slicer a tank, alike, so the four tank nodes carry equal loads
xsla d_a g_a a_p a_n vb ib VDD VSS order_slicer
xslb d_b g_b b_p b_n vb ib VDD VSS order_slicer
* the clock pairs sit under the data pairs: followers move core a's levels down 0.64 V.
* body on the source (isolated p-well in deep n-well): with it on VSS the latch tails lose 40 to
* 60 mV of their headroom at ss 125 C
xfap VDD a_p ca_p ca_p sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfan VDD a_n ca_n ca_n sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 32 uA each: four clock gates to slew at 2 GHz
xifap ca_p ib VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 nf=2 ad=0.46 as=0.93 pd=3.78 ps=7.56
xifan ca_n ib VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 nf=2 ad=0.46 as=0.93 pd=3.78 ps=7.56
* rise: core b sampled at core a's rising crossing (master open while a is low)
xmr b_p b_n ca_n ca_p mr_p mr_n il VDD VSS order_latch
xsr mr_p mr_n ca_p ca_n r_p r_n il VDD VSS order_latch
* fall: core b sampled at core a's falling crossing; its cml pair (ord_p high: i leads q) also sets
* the sign of b in the spd's slicer, so a relock that flips one core is followed within a few cycles
xmf b_p b_n ca_p ca_n mf_p mf_n il VDD VSS order_latch
xsf mf_p mf_n ca_n ca_p ord_p ord_n il VDD VSS order_latch
* static cmos levels
xor r_p r_n ib r rb VDD VSS order_tocmos
xof ord_p ord_n ib f fb VDD VSS order_tocmos
* i leading q: b low at a's rise, high at a's fall
xbo fb order VDD VSS order_inv
* valid: the two edges disagree about b, and the clock is there
xn1 f rb x1 VDD VSS order_nand
xn2 fb r x2 VDD VSS order_nand
xn3 x1 x2 x VDD VSS order_nand
xn4 x en vb2 VDD VSS order_nand
xbv vb2 valid VDD VSS order_inv
.ends order

.subckt order_slicer in_p in_n out_p out_n vb ib VDD VSS
* 34 fF coupling in series with the gate: about 8 fF on a tank node
xcp in_p gp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn in_n gn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrp gp vb VSS sky130_fd_pr__res_xhigh_po_0p35 l=40
xrn gn vb VSS sky130_fd_pr__res_xhigh_po_0p35 l=40
xm1 out_n gp tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.31 pd=6.58 ps=9.87
xm2 out_p gn tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.31 pd=6.58 ps=9.87
* 80 uA tail, 7k loads: 0.55 V swing a side
xmt tail ib VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 nf=2 ad=0.93 as=1.39 pd=7.0 ps=10.5
xr1 VDD out_n VSS sky130_fd_pr__res_high_po_0p35 l=6
xr2 VDD out_p VSS sky130_fd_pr__res_high_po_0p35 l=6
.ends order_slicer

.subckt order_latch d_p d_n ck_p ck_n q_p q_n il VDD VSS
* open while ck_p is high, regenerates while it is low
* twice the reference, 50 uA at tt; wide, for a vdsat of 0.14 V at ss 125 C
xmt tail il VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* one finger: w=4 nf=2 stops the run at ff -40 C (pclm below zero in its model bin)
xc1 a ck_p tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2 b ck_n tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1 q_n d_p a VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 q_p d_n a VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx1 q_n q_p b VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx2 q_p q_n b VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 11k loads: 0.56 V swing at tt, 0.45 V at ss -40 C, the lowest; the spd's sign pair needs 0.4 V
xr1 VDD q_n VSS sky130_fd_pr__res_high_po_0p35 l=10
xr2 VDD q_p VSS sky130_fd_pr__res_high_po_0p35 l=10
.ends order_latch

.subckt order_tocmos in_p in_n ib y yb VDD VSS
* followers, then a 10 uA comparator with a mirror load; the levels are static in lock
xfp VDD in_p sp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn VDD in_n sn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip sp ib VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xin sn ib VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xt t ib VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xm1 m sn t VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 o sp t VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm m m VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo o m VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* o is low when in_p is high
xi1 o y VDD VSS order_inv
xi2 y yb VDD VSS order_inv
.ends order_tocmos

.subckt order_inv a y VDD VSS
xmn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends order_inv

.subckt order_nand a b y VDD VSS
xna y a m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb m b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends order_nand
