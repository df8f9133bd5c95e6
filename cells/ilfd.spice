.subckt ilfd rx_p rx_n inj_en vtune vq_p vq_n b0 b1 b2 b3 ib_cora ib_corb d_a g_a d_b g_b VDD VSS

* the coils sit outside the drawn block, one across d and g of each core

* core a, injected in phase with rx
xcorea d_a g_a vtune vq_p b0 b1 b2 b3 ib_cora VDD VSS pierce_core
xinja rx_p d_a g_a inj_en VDD VSS inj_gm

* core b, injected in antiphase, so it settles 90 deg from a
xcoreb d_b g_b vtune vq_n b0 b1 b2 b3 ib_corb VDD VSS pierce_core
xinjb rx_n d_b g_b inj_en VDD VSS inj_gm

.ends ilfd
