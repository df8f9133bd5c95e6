.subckt cml2cmos in_p in_n swap du0 du1 du2 du3 ib out out_b VDD VSS

* bias, 50 uA in
xbias ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pin near 0.8 V
xmirror pref ib VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpref pref pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first cml stage, ac-coupled
* the tank's mean reaches 0.83 V at ss -40 c, where a pair fed from it left no headroom for its tail,
* so the gates sit at 0.6 vdd from a divider and the tail keeps at least 0.2 V
xcinp in_p gate_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5  ; in series with the gate, 12 to 13 fF on a tank node
xcinn in_n gate_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xgatep gate_p gate_bias VSS sky130_fd_pr__res_xhigh_po_0p35 l=17  ; 100 kohm, corner near 15 MHz, light on the tank
xgaten gate_n gate_bias VSS sky130_fd_pr__res_xhigh_po_0p35 l=17
xdivtop VDD gate_bias VSS sky130_fd_pr__res_xhigh_po_0p35 l=20  ; 6 uA divider, 0.6 vdd
xdivbot gate_bias VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
xdivcap gate_bias VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xtail tail ib VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10 ad=23.2 as=23.2 pd=165.8 ps=165.8  ; 8 pins, 0.4 mA
xinp load_n gate_p tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; lvt for the tail's headroom
xinn load_p gate_n tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadp VDD load_p VSS sky130_fd_pr__res_high_po w=1 l=6  ; 2.2 kohm
xloadn VDD load_n VSS sky130_fd_pr__res_high_po w=1 l=6

* second cml stage
* at this tank load one stage gives about 3 at 2 ghz, short of the 0.45 vpp the slicers need at ss
* -40 c to turn the gain stage's latch; with two, 50 mv of peak tank swing switches at every corner
xtail2 tail2 ib VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10 ad=23.2 as=23.2 pd=165.8 ps=165.8  ; 0.4 mA
xamp2p amp_p load_n tail2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xamp2n amp_n load_p tail2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2p VDD amp_p VSS sky130_fd_pr__res_high_po w=1 l=6
xload2n VDD amp_n VSS sky130_fd_pr__res_high_po w=1 l=6

* ac coupling into self-biased slicers
xcoupp amp_p slice_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcoupn amp_n slice_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* the feedback resistor is split and its middle bypassed, so the dac switches see no 2 GHz
xfeedp1 slice_p bias_p VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3
xfeedp2 bias_p first_n VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3
xbypassp bias_p VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xfeedn1 slice_n bias_n VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3
xfeedn2 bias_n first_p VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3
xbypassn bias_n VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* slicers
xslicepn first_n slice_p VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; p/n near 2.5 puts the trip at mid-supply
xslicepp first_n slice_p VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xslicenn first_p slice_n VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xslicenp first_p slice_n VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58

* gain stage, cross-coupled
xgainpn second_p first_n VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgainpp second_p first_n VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xgainnn second_n first_p VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgainnp second_n first_p VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xlatchpn second_p second_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; half strength, pulls both halves to one crossing
xlatchpp second_p second_n VDD VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xlatchnn second_n second_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatchnp second_n second_p VDD VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

* polarity swap, the same in both copies
* with swap low out follows in_p
xswapinvn swap_b swap VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswapinvp swap_b swap VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xstraightpn second_p swap_b mux_p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstraightpp second_p swap mux_p VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstraightnn second_n swap_b mux_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstraightnp second_n swap mux_n VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcrosspn second_n swap mux_p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrosspp second_n swap_b mux_p VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcrossnn second_p swap mux_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrossnp second_p swap_b mux_n VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* predrivers
xpredrivepn third_n mux_p VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpredrivepp third_n mux_p VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpredrivenn third_p mux_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpredrivenp third_p mux_n VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output drivers, cross-coupled
xdrivepn out third_n VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 50 fF plus the next stage
xdrivepp out third_n VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdrivenn out_b third_p VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrivenp out_b third_p VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xholdpn out_b out VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xholdpp out_b out VDD VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xholdnn out out_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xholdnp out out_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

* duty dac, unit sinks steered between the two bias points
* code 1000 sinks seven units from bias_p and nine from bias_n, and a higher code lengthens out's
* high time. The one-step offset at mid is deliberate: in_p is the core's drain, whose 2f and larger
* swing against the gate shorten the drain half's high time by about one step
xdacref dac_gate pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; about 1 uA
xdacdiode dac_gate dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit0invn du0_b du0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit0invp du0_b du0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xunit0a sink0 dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit about 0.28 uA, 0.25% duty a step
xsteer0n bias_n du0 sink0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer0p bias_p du0_b sink0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1invn du1_b du1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1invp du1_b du1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xunit1a sink1 dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit1b sink1 dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer1n bias_n du1 sink1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer1p bias_p du1_b sink1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2invn du2_b du2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2invp du2_b du2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xunit2a sink2 dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit2b sink2 dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit2c sink2 dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit2d sink2 dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer2n bias_n du2 sink2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer2p bias_p du2_b sink2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit3invn du3_b du3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit3invp du3_b du3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xunit3a sink3 dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit3b sink3 dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit3c sink3 dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit3d sink3 dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit3e sink3 dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit3f sink3 dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit3g sink3 dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit3h sink3 dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer3n bias_n du3 sink3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer3p bias_p du3_b sink3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunitfixed bias_n dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; on bias_n, the drain half's one-step offset

* mid-code return
* the eight units sunk on each side at mid would drop about 50 mV across the second feedback
* resistor and pull both outputs' duty down by 1.1% at ss, so each bias point gets back about 2.5
* times the reference current (9.1 units at ss, 8.5 at tt, 8.2 at ff) from copies of xdacref
xcmp1 bias_p pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; xdacref's size, about 1 uA
xcmp2 bias_p pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmp3 bias_p pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; half a copy, sets ss near 50.2% and tt, ff near 49%
xcmn1 bias_n pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmn2 bias_n pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmn3 bias_n pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cml2cmos
