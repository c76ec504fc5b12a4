* dlxtn_1 D to Q with GATE_N held low by a DC source
.option scale=1e-6
.lib "@MODELS@" tt
.temp 25

@NETLIST@

VVPWR VPWR 0 1.8
VVPB VPB 0 1.8
VVGND VGND 0 0
VVNB VNB 0 0
VGATE_N GATE_N 0 DC 0
VD D 0 PWL(0 0 1n 0 @RISE_END@ 1.8 4n 1.8 @FALL_END@ 0)
XDUT D GATE_N VGND VNB VPB VPWR Q sky130_fd_sc_hd__dlxtn_1
CQ Q 0 @LOAD@

.control
set num_threads=1
tran 1p 7n 0 1p
meas tran dq_rise TRIG v(D) VAL=0.9 RISE=1 TARG v(Q) VAL=0.9 RISE=1
meas tran dq_fall TRIG v(D) VAL=0.9 FALL=1 TARG v(Q) VAL=0.9 FALL=1
.endc
.end
