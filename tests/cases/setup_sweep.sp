* dfrtp_4 D rise setup swept in 1 ps steps, a second simulation for the bisection test
.option scale=1e-6
.lib "@MODELS@" @SECTION@
.include "@KITSPICE@"
.temp 25

* D rises s before the second clock edge; both edges take 1/60 ns (0.01 ns, 20 to 80 %)
.param s=1n
VVGND VGND 0 0
VVNB VNB 0 0
VVPB VPB 0 1.8
VVPWR VPWR 0 1.8
VRESET_B RESET_B 0 1.8
VCLK CLK 0 PWL(0 0 0.2n 0 0.2167n 1.8 1.2n 1.8 1.2167n 0 4.9917n 0 5.0083n 1.8)
VD D 0 PWL(0 0 {5n-s-8.333p} 0 {5n-s+8.333p} 1.8)
XDUT CLK D RESET_B VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfrtp_4
CQ Q 0 0.5f

.control
set num_threads=1
* the first run is relaxed (D 1 ns early), then @COUNT@ offsets from @FIRST@ up in 1 ps steps
let n = -1
while n lt @COUNT@
  if n lt 0
    let s_now = 1e-9
  else
    let s_now = @FIRST@ + n * 1e-12
  end
  alterparam s = $&s_now
  reset
  tran 1p 7n 0 1p
  meas tran q_end FIND v(q) AT=6.99n
  let clk_q = -1
  if q_end gt 1.62
    meas tran clk_q TRIG v(clk) VAL=0.9 RISE=2 TARG v(q) VAL=0.9 RISE=LAST
  end
  echo sweep $&s_now $&q_end $&clk_q
  destroy all
  let n = n + 1
end
.endc
.end
