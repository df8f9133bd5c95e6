.subckt cml_rx ckin_p ckin_n en ib rx_p rx_n ck_ok VDD VSS

* enable
xeni_p enb en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeni_n enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* termination, 2 x 50 ohm (51 tt, 58 high, 44 low) to a 1 pf centre
xrt_p ckin_p ctap sky130_fd_pr__res_generic_po w=4 l=4.15
xrt_n ckin_n ctap sky130_fd_pr__res_generic_po w=4 l=4.15
xtc ctap VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bias input, 50 uA, and a pmos copy; both sources on the enable switch
xib ib ib ibs VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn bp ib ibs VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xibsw ibs en VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbp bp bp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbpoff bp en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* swing reference: tap at 2/9 of vdd; the switch sits at the bottom so tap rises
* to vdd when disabled and turns the replica amplifier's pair off
xrd1 VDD dm1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.5
xrd2 dm1 dm2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.5
xrd3 dm2 dm3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.5
xrd4 dm3 dm4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.5
xrd5 dm4 dm5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.5
xrd6 dm5 dm6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.5
xrd7 dm6 tap VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.5
xrd8 tap dm8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.5
xrd9 dm8 dbot VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.5
xdsw dbot en VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* swing replica: tap's voltage across eight output loads in series sets one tail unit
xot ot bp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo1 om rep ot VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo2 og tap ot VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo3 om om VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo4 og om VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcog og VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xogoff og en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs rep og VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
xrr1 rep xr1 VSS sky130_fd_pr__res_high_po_2p85 l=1.4
xrr2 xr1 xr2 VSS sky130_fd_pr__res_high_po_2p85 l=1.4
xrr3 xr2 xr3 VSS sky130_fd_pr__res_high_po_2p85 l=1.4
xrr4 xr3 xr4 VSS sky130_fd_pr__res_high_po_2p85 l=1.4
xrr5 xr4 xr5 VSS sky130_fd_pr__res_high_po_2p85 l=1.4
xrr6 xr5 xr6 VSS sky130_fd_pr__res_high_po_2p85 l=1.4
xrr7 xr6 xr7 VSS sky130_fd_pr__res_high_po_2p85 l=1.4
xrr8 xr7 VSS VSS sky130_fd_pr__res_high_po_2p85 l=1.4
xrm vt og VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrd vt vt VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* quiet tail gate at 4 ghz
xcvt vt VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xvtoff vt enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 1, 3 tail units, low-vt pair for 0.8 v input common mode
* split tails and a source cap: no dc gain for offset, full gain at 4 ghz
xa1 a1n ckin_p s1p VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xa2 a1p ckin_n s1n VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xat1 s1p vt VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=4.35 as=4.35 pd=30.58 ps=30.58
xat2 s1n vt VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=4.35 as=4.35 pd=30.58 ps=30.58
xas s1p s1n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xal1 VDD a1n VSS sky130_fd_pr__res_high_po_1p41 l=5.5
xal2 VDD a1p VSS sky130_fd_pr__res_high_po_1p41 l=5.5

* stage 2, 3 tail units
xb1 b1n a1p s2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb2 b1p a1n s2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbt s2 vt VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
xbl1 VDD b1n VSS sky130_fd_pr__res_high_po_1p41 l=5.5
xbl2 VDD b1p VSS sky130_fd_pr__res_high_po_1p41 l=5.5

* stage 3, 3 tail units
xc1 c1n b1p s3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc2 c1p b1n s3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xct s3 vt VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcl1 VDD c1n VSS sky130_fd_pr__res_high_po_1p41 l=5.5
xcl2 VDD c1p VSS sky130_fd_pr__res_high_po_1p41 l=5.5

* stage 4, 3 tail units
xe1 e1n c1p s5 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xe2 e1p c1n s5 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xet s5 vt VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
xel1 VDD e1n VSS sky130_fd_pr__res_high_po_1p41 l=5.5
xel2 VDD e1p VSS sky130_fd_pr__res_high_po_1p41 l=5.5

* output stage, 8 tail units for 100 ff a side
* rx common mode vdd - 2/9 vdd / 2: 1.61 v tt, 1.53 v ss, 1.68 v ff
xd1 rx_n e1p s4 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xd2 rx_p e1n s4 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdt s4 vt VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58
xdl1 VDD rx_n VSS sky130_fd_pr__res_high_po_2p85 l=1.4
xdl2 VDD rx_p VSS sky130_fd_pr__res_high_po_2p85 l=1.4

* missing-edge detector: ac-coupled full-wave rectifier, weak inversion, against 1.5x its idle current
xkcp e1p kp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xkcn e1n kn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* 150 ps high-pass lets the detector forget a stopped clock within 1 ns
xkrp kp kb VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.5
xkrn kn kb VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.5
xkref kb bp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkd kb kb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkcb kb VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkp det kp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkn det kn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xksrc det bp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=3 ad=3.48 as=3.48 pd=24.58 ps=24.58

* det high means no clock; ck_ok = not det and en
* first inverter skewed to trip near 0.6 v, so a rising det is seen early
xq1p dq det VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq1n dq det VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2p dqb dq VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2n dqb dq VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq3p nx dqb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq4p ck_ok enb nx VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq3n ck_ok dqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq4n ck_ok enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends cml_rx
