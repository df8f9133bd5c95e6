tspc_div32 division ratio at 2.0 and 2.4 ghz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/tspc_div32.spice

.param vdd=1.8 fclk=2g

vdd VDD 0 {vdd}
* the inverter gets its own supply so the divider's current is measured alone
vddi VDDI 0 {vdd}
ven en 0 {vdd}

* cmos clock with real edges: an ideal pulse through an inverter
vck ckin 0 pulse(0 {vdd} 0 20p 20p {0.5/fclk-20p} {1/fclk})
xip clk ckin VDDI VDDI sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin clk ckin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdiv clk en div VDD 0 tspc_div32

* counter input, estimated wire load
cdiv div 0 10f

.options method=trap
.control
set num_threads=1
set failed = 0
foreach f 2e9 2.4e9
  alterparam fclk = $f
  reset
  tran 2p 90n 0 2p
  let half = v(VDD)[0]/2
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(div)=$&half rise=2
  meas tran t2 when v(div)=$&half rise=5
  meas tran idd avg i(vdd) from=$&t1 to=$&t2
  if t1 < 0 | t2 <= t1
    set failed = 1
  end
  let fdiv = 3/(t2 - t1)
  let ratio = $f/fdiv
  let mhz = fdiv/1e6
  let uw = -idd*v(VDD)[0]*1e6
  let fin = $f/1e6
  echo "div_mhz_$&fin = $&mhz"
  echo "div_ratio_$&fin = $&ratio"
  echo "div_uw_$&fin = $&uw"
end
echo "div_ratio = $&ratio"
echo "div_sim_failed = $failed"
.endc
.end
