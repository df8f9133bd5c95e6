.subckt pierce_core d g vtune vq b0 b1 b2 b3 ib VDD VSS

* bias, 50 ua in, 100 ua through the pmos diode
xnd ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xnm pb ib VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
xpd pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
* 40x source, 4 ma into the drain, lvt for headroom at the swing top
xps d pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=40 ad=58 as=58 pd=423 ps=423
* gate low-pass, keeps 2 ghz off the mirror
xcpb pb VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* m1, 160 um for gm near 35 ms at 4 ma
xm1 d g VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=80 ad=46.4 as=46.4 pd=366 ps=366

* fixed pierce capacitors, equal so the tank stays symmetric
* 31 um, cut for the drawn tank's wiring and the product's loads: code 0 of the loaded, extracted
* cores clears 2.05 ghz at ss with the preset on vtune
xcd d VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* as xcd
xcg g VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

xbank d g b0 b1 b2 b3 VDD VSS cap_bank

* bias ladder for the varactor wells, 15 ua
xl0 VDD t11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.7
xl1 t11 t10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.7
xl2 t10 t9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.7
xl3 t9 t8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.7
xl4 t8 t7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.7
xl5 t7 t6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.7
xl6 t6 t5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.7
xl7 t5 t4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.7
xl8 t4 t3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.7
xl9 t3 t2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.7
xl10 t2 t1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.7
xl11 t1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.7
* the wells are the slices' middle nodes, held at ac ground
xct2 t2 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xct4 t4 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xct6 t6 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xct8 t8 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vtune entry, 5 kohm and 2 pf stop 2 ghz passing between the cores
xrt vtune vt VSS sky130_fd_pr__res_high_po_0p35 l=5.5
xctv vt VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* tuning slices: gates ac-coupled and fed from vt, wells on vss and the taps at 0.3 0.6 0.9 1.2 v,
* so the five c-v steps sit vdd/6 apart and centred on the preset
xcs1d d s1d sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcs1g g s1g sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrs1d s1d vt VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xrs1g s1g vt VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
* each varactor is a row of 2 um gate fingers: w is the row's total, which lvs compares, and wc and vm
* give the kit's model the finger and the count. vm scales the mismatch draw to the row's area, where m
* would repeat one draw over every finger
* short fingers, q near 11 at worst; the end slices are larger since each has
* a neighbour on one side only, which holds kv at the span's ends
xv1d s1d VSS VSS sky130_fd_pr__cap_var_lvt w=100 l=0.25 wc=2 vm=50
xv1g s1g VSS VSS sky130_fd_pr__cap_var_lvt w=100 l=0.25 wc=2 vm=50

xcs2d d s2d sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcs2g g s2g sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrs2d s2d vt VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xrs2g s2g vt VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xv2d s2d t2 VSS sky130_fd_pr__cap_var_lvt w=70 l=0.25 wc=2 vm=35
xv2g s2g t2 VSS sky130_fd_pr__cap_var_lvt w=70 l=0.25 wc=2 vm=35

xcs3d d s3d sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcs3g g s3g sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrs3d s3d vt VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xrs3g s3g vt VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xv3d s3d t4 VSS sky130_fd_pr__cap_var_lvt w=70 l=0.25 wc=2 vm=35
xv3g s3g t4 VSS sky130_fd_pr__cap_var_lvt w=70 l=0.25 wc=2 vm=35

xcs4d d s4d sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcs4g g s4g sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrs4d s4d vt VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xrs4g s4g vt VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xv4d s4d t6 VSS sky130_fd_pr__cap_var_lvt w=70 l=0.25 wc=2 vm=35
xv4g s4g t6 VSS sky130_fd_pr__cap_var_lvt w=70 l=0.25 wc=2 vm=35

xcs5d d s5d sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcs5g g s5g sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrs5d s5d vt VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xrs5g s5g vt VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xv5d s5d t8 VSS sky130_fd_pr__cap_var_lvt w=112 l=0.25 wc=2 vm=56
xv5g s5g t8 VSS sky130_fd_pr__cap_var_lvt w=112 l=0.25 wc=2 vm=56

* quadrature trim: four slices whose c-v steps sit at vq near 0.35, 0.65, 1.25 and 1.55 v, either
* side of the dac's 0.45 to 1.35 v, so the step is finest about mid-scale, where a trim lands at the
* least lock range, and coarser toward the ends, which only the larger lock ranges need
* 5 kohm and 0.8 pf keep 2 ghz off the dac
xrq vq vqf VSS sky130_fd_pr__res_high_po_0p35 l=5.5
xcqv vqf VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 0.4 pf couplings, three to five times a slice's cmax, so the varactor sees most of the swing
xcq0d d q0d sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcq0g g q0g sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcq1d d q1d sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcq1g g q1g sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcq2d d q2d sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcq2g g q2g sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcq3d d q3d sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcq3g g q3g sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 20 kohm feeds, far above a slice's reactance at 2 ghz
xrq0d q0d vqf VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xrq0g q0g vqf VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xrq1d q1d vqf VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xrq1g q1g vqf VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xrq2d q2d vqf VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xrq2g q2g vqf VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xrq3d q3d vqf VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xrq3g q3g vqf VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
* half-micron fingers: cmax/cmin 4.4 against 3.1 at 0.25, so less fixed capacitance for the span,
* at a q that still costs the tank under 2% of its swing
* well on vss, step 0.55 v below mid; the largest, since the ss shift carries it to the span's end
xvq0d q0d VSS VSS sky130_fd_pr__cap_var_lvt w=28 l=0.5 wc=2 vm=14
xvq0g q0g VSS VSS sky130_fd_pr__cap_var_lvt w=28 l=0.5 wc=2 vm=14
* well on 0.3 v, step 0.25 v below mid
xvq1d q1d t2 VSS sky130_fd_pr__cap_var_lvt w=22 l=0.5 wc=2 vm=11
xvq1g q1g t2 VSS sky130_fd_pr__cap_var_lvt w=22 l=0.5 wc=2 vm=11
* well on 0.9 v, step 0.35 v above mid; smaller, since the ff shift brings it toward mid
xvq2d q2d t6 VSS sky130_fd_pr__cap_var_lvt w=18 l=0.5 wc=2 vm=9
xvq2g q2g t6 VSS sky130_fd_pr__cap_var_lvt w=18 l=0.5 wc=2 vm=9
* well on 1.2 v, step 0.65 v above mid
xvq3d q3d t8 VSS sky130_fd_pr__cap_var_lvt w=22 l=0.5 wc=2 vm=11
xvq3g q3g t8 VSS sky130_fd_pr__cap_var_lvt w=22 l=0.5 wc=2 vm=11

.ends pierce_core
