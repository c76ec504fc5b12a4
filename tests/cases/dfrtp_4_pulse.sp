* dfrtp_4 CLK to Q at one grid point: PULSE clock, Q written by wrdata
.option scale=1e-6
.lib "@MODELS@" @SECTION@
.temp 25
@NETLIST@

* supplies, RESET_B held high
VVPWR VPWR 0 @VDD@
VVPB VPB 0 @VDD@
VVGND VGND 0 0
VVNB VNB 0 0
VRESET_B RESET_B 0 DC @VDD@

* The clock rises at 0.2, 3.2 and 6.2 ns. The first edge writes Q low, D rises before the second
* and falls before the third, each with the characterisation's 50 ps side slew.
VCLK CLK 0 PULSE(0 @VDD@ 0.2n @RAMP@ @RAMP@ 1.3n 3n)
VD D 0 PWL(0 0 2.3n 0 2.383333n @VDD@ 5.3n @VDD@ 5.383333n 0)

* device under test and load
XDUT CLK D RESET_B VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfrtp_4
CQ Q 0 @LOAD@

.control
set num_threads=1
tran 1p 7.5n 0 1p
set wr_singlescale
set wr_vecnames
wrdata @OUTPUT@ v(CLK) v(Q)
.endc
.end
