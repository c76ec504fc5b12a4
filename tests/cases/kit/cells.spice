* Small netlist for the kit reader tests

.SUBCKT case_params A B
+ Y VPWR VGND PARAMS: w=1
X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ENDS

.subckt case_open A Y
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
