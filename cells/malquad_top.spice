* malquad_top: every block of malquad with the two tank coils; included by the decks, not listed in sign-off
.subckt malquad_top ckin_p ckin_n en inj_en preset b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6
+ di0 di1 di2 di3 dq0 dq1 dq2 dq3 swap_q chop s0 s1 s2 cmpclk
+ i ib q qb div order valid ck_ok cmp vtune VDD VSS

* references
xbias en ib_rx ib_cora ib_corb ib_spd ib_ord ib_cp ib_c2ci ib_c2cq vd_rep VDD VSS bias

* forwarded clock in
xrx ckin_p ckin_n en ib_rx rx_p rx_n ck_ok VDD VSS cml_rx

* the two cores; coils stay outside the drawn ilfd
xilfd rx_p rx_n inj_en vtune vq_p vq_n b0 b1 b2 b3 ib_cora ib_corb d_a g_a d_b g_b VDD VSS ilfd
xla d_a g_a VSS coil_pi
xlb d_b g_b VSS coil_pi

* tracking loop: b's sign from the order latch, the pump frozen unless ck_ok and valid
xspd rx_p rx_n d_a g_a d_b g_b ord_p ord_n ck_ok ib_spd vs_p vs_n VDD VSS spd
xcp vs_p vs_n ck_ok valid chop ib_cp pump VDD VSS cp
xlpf pump preset vd_rep vtune VDD VSS lpf

* order of the cores
xord d_a g_a d_b g_b en ib_ord order valid ord_p ord_n VDD VSS order

* quadrature trim
xdac t0 t1 t2 t3 t4 t5 t6 vq_p vq_n VDD VSS qtrim_dac

* phases; the I copy has swap tied low so both paths match
xbi d_a g_a VSS di0 di1 di2 di3 ib_c2ci i ib VDD VSS cml2cmos
xbq d_b g_b swap_q dq0 dq1 dq2 dq3 ib_c2cq q qb VDD VSS cml2cmos

* detector and prescaler
xqd i ib q qb vtune cmpclk chop s0 s1 s2 cmp VDD VSS qdet
xdiv q en div VDD VSS tspc_div32

* the prescaler's nand input on q, copied on the other three phases
xdli i VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xdlib ib VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xdlqb qb VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* estimated wire loads, phases to samplers and detector
cwi i VSS 10f
cwib ib VSS 10f
cwq q VSS 10f
cwqb qb VSS 10f
.ends malquad_top
