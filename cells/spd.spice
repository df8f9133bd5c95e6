.subckt spd rx_p rx_n d_a g_a d_b g_b ord_p ord_n en ib vs_p vs_n VDD VSS
* one bias for every cml stage, so the slicer and replica delays match
xmb ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input bias of the ac-coupled pairs, 0.56 of supply
xrb1 VDD vb VSS sky130_fd_pr__res_xhigh_po_0p35 l=53
xrb2 vb VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=67
xcb vb VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* slicer: core b plus about half of core a, b's sign from the order latch's cml pair. a's divider shunt
* (ws1) places the null: in the model's fit at tt, 3.3 put the lock point 9.2 deg of output from the
* lock range's middle, 2.0 put it 1.3 deg and 1.4 put it -1.8 deg
xsl d_a g_a d_b g_b sa_p sa_n vb ib ord_p ord_n VDD VSS spd_cml wc1=2.78 ws1=1.8 ws2=0.5
* core b's nodes see 6 fF less through the unloaded divider
xdb d_b VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xgb g_b VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
* replica: rx through the slicer's b path, sign fixed, the other input idle
xrep VSS VSS rx_p rx_n rep_p rep_n vb ib VDD vb VDD VSS spd_cml ws2=0.5
* more load on the replica's outputs than on the slicer's: the data lags the clock by more at ss, where
* the injection's phase moves the lock range's middle 26 deg of output and the detector's clock only 20.
* On the clock side 8 fF moved the null the wrong way, and a pass gate in the replica's input moved tt
* and ss alike. Each fF moves the null about 0.8 ps at tt and 0.9 at ss (make spd-null at 0, 5.5 and
* 11 fF), and the two corners stay 10 to 12 ps apart, so the load is set where tt's and ss's worst ends
* are equal and opposite. 1.73 um is 7.1 fF in the kit's model, 2 fF/um2 on each side grown by 0.15 um
xdr1 rep_p VSS sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73
xdr2 rep_n VSS sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73

* clock: the slicer's pair through the same gate resistor and follower as the data
xfcp sa_p ckd_p ib VDD VSS spd_follower
xfcn sa_n ckd_n ib VDD VSS spd_follower
* each clock follower drives two clock-pair gates, about the data follower's hold load
xtrp rep_p ckd_p ckd_n h_p ib VDD VSS spd_hold
xtrn rep_n ckd_p ckd_n h_n ib VDD VSS spd_hold

* average over the 2 GHz cycle: the track half spans one rx period and adds nothing at the null.
* 40k on 25 fF lets the held value droop 11% toward the mean, in proportion to the sample. The gain
* stage's 65 fF of gate sits on mp and mn as well, so 150k here made a 12 MHz pole that took 40 ns to
* settle after the clock started
xrap h_p ap VSS sky130_fd_pr__res_xhigh_po_0p35 l=7
xran h_n an VSS sky130_fd_pr__res_xhigh_po_0p35 l=7
* en low opens the path, so the mean holds through a clock gap
xien en enb VDD VSS spd_inv wn=0.42 wp=0.84
xgap ap enb en mp VDD VSS spd_switch wn=0.42 wp=0.84
xgan an enb en mn VDD VSS spd_switch wn=0.42 wp=0.84
* with the gain stage's gates, a 45 MHz pole, twenty times the loop's crossover
xcmp mp VSS sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xcmn mn VSS sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3

* gain of about 5 ahead of the pump
xgain mp mn vs_p vs_n ib VDD VSS spd_gain
.ends spd

.subckt spd_cml in_p in_n in2_p in2_n out_p out_n vb ib sel_p sel_n VDD VSS wc1=3.1 ws1=4.5 ws2=4.5
* the second input's divider is left nearly unloaded (ws2), so the tank drives its pair through the
* whole swing and the crossing is sharp; the first input's caps (wc1, ws1) set its weight in the sum
xcp in_p gp sky130_fd_pr__cap_mim_m3_1 w={wc1} l={wc1}
xcn in_n gn sky130_fd_pr__cap_mim_m3_1 w={wc1} l={wc1}
xcp2 in2_p gp2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcn2 in2_n gn2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xap gp VSS sky130_fd_pr__cap_mim_m3_1 w={ws1} l={ws1}
xan gn VSS sky130_fd_pr__cap_mim_m3_1 w={ws1} l={ws1}
xap2 gp2 VSS sky130_fd_pr__cap_mim_m3_1 w={ws2} l={ws2}
xan2 gn2 VSS sky130_fd_pr__cap_mim_m3_1 w={ws2} l={ws2}
* 300k bias: high-pass under 20 MHz
xrp gp vb VSS sky130_fd_pr__res_xhigh_po_0p35 l=40
xrn gn vb VSS sky130_fd_pr__res_xhigh_po_0p35 l=40
xrp2 gp2 vb VSS sky130_fd_pr__res_xhigh_po_0p35 l=40
xrn2 gn2 vb VSS sky130_fd_pr__res_xhigh_po_0p35 l=40

* first pair under a cascode held on, so both inputs see the same stack
xm1 c1n gp tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.31 pd=6.58 ps=9.87
xm2 c1p gn tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.31 pd=6.58 ps=9.87
xk1 out_n VDD c1n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2 out_p VDD c1p VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second pair: sel_p high passes it straight, sel_n high crossed; 0.4 V of sel steers it whole
xm3 c2n gp2 tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.31 pd=6.58 ps=9.87
xm4 c2p gn2 tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.31 pd=6.58 ps=9.87
xs1 out_n sel_p c2n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2 out_p sel_p c2p VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3 out_p sel_n c2n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4 out_n sel_n c2p VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* first tail 125 uA, second 200 uA: the second pair carries the crossing and switches the whole swing
xmt tail ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=1.8 pd=10.6 ps=13.2
xmt2 tail2 ib VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=2.9 pd=16.6 ps=20.6
* 2.2k loads: 0.45 V a side from the second pair, so the hold's clock pairs switch whole
xr1 VDD out_n VSS sky130_fd_pr__res_high_po_0p69 l=3.3
xr2 VDD out_p VSS sky130_fd_pr__res_high_po_0p69 l=3.3
.ends spd_cml

.subckt spd_follower in out ib VDD VSS
* 1.5k and the gate: the same pole as the data side's hold pull-down resistor
xrs in g VSS sky130_fd_pr__res_high_po_0p35 l=1.5
* body on the source (isolated p-well in deep n-well): no body effect, so ckd stays above the pair's tail
xmf VDD g out out sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 200 uA, the data follower's track current
xmi out ib VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=2.9 pd=16.6 ps=20.6
.ends spd_follower

.subckt spd_hold in ck_p ck_n h ib VDD VSS
* switched follower: ck_n high, its 200 uA biases the follower and h tracks; ck_p high, the same
* current pulls the gate 0.75 V down through the resistor and the cml load, and the follower cuts off
xrs in g VSS sky130_fd_pr__res_high_po_0p35 l=1.5
* body on the source, as the clock's follower; its well cap adds to the hold cap
xmf VDD g h h sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmtr h ck_n t VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmho g ck_p t VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmi t ib VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=2.9 pd=16.6 ps=20.6
* 25 fF against the follower's off-state gate cap of about 3 fF
xch h VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
.ends spd_hold

.subckt spd_gain in_p in_n out_p out_n ib VDD VSS
* pmos pair: the averaged hold sits at 0.65 to 0.8 V once clocked, too low for an nmos pair's tails
* tail reference from a resistor of the loads' own kind: pb sits at 0.59 to 0.63 V over corners, so the
* outputs stay at 0.78 to 0.87 V. Mirrored from ib they rose to 1.02 V at ss, 0.28 V under the pair's
* sources, where the pair's output resistance cut the gain to 2.9 against 4.3 at tt
xbp pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 14.5k: 40 uA a side
xrb pb pr VSS sky130_fd_pr__res_high_po_0p35 l=15.8
* ib turns the reference off with the bias cell
xsw pr ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xt1 s1 pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2 s2 pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 20 um, so the gain reaches 5 with little degeneration; its gate is counted in the averaging pole
xm1 out_n in_p s1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm2 out_p in_n s2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 0.46k of degeneration: a gain of 4.9 at tt, 4.4 at ss and 5.3 at ff. The pair's gm still carries
* most of it and falls when hot, so the stage cannot make up what the sample loses ahead of it
xrd s1 s2 VSS sky130_fd_pr__res_high_po_0p35 l=0.5
* 22k loads to ground: the pump's input range
xr1 out_n VSS VSS sky130_fd_pr__res_high_po_0p35 l=24
xr2 out_p VSS VSS sky130_fd_pr__res_high_po_0p35 l=24
* 0.1 pF and the pump's gates: a second ripple pole near 35 MHz
xc1 out_p VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc2 out_n VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends spd_gain

.subckt spd_switch a pg ng b VDD VSS wn=1 wp=2
xmn a ng b VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp a pg b VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends spd_switch

.subckt spd_inv a y VDD VSS wn=0.5 wp=1
xmn y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends spd_inv
