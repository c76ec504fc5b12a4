* dlclkp_2 CLK to GCLK with GATE held high by a DC source
.option scale=1e-6
.lib "@MODELS@" tt
.temp 25

@NETLIST@

VVPWR VPWR 0 1.8
VVPB VPB 0 1.8
VVGND VGND 0 0
VVNB VNB 0 0
VGATE GATE 0 DC 1.8
VCLK CLK 0 PWL(0 0 1n 0 @RISE_END@ 1.8 4n 1.8 @FALL_END@ 0)
XDUT CLK GATE VGND VNB VPB VPWR GCLK sky130_fd_sc_hd__dlclkp_2
CGCLK GCLK 0 @LOAD@

.control
set num_threads=1
tran 1p 7n 0 1p
meas tran cg_rise TRIG v(CLK) VAL=0.9 RISE=1 TARG v(GCLK) VAL=0.9 RISE=1
meas tran cg_fall TRIG v(CLK) VAL=0.9 FALL=1 TARG v(GCLK) VAL=0.9 FALL=1
.endc
.end
