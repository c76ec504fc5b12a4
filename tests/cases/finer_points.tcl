# Fixed sample of the finer-bisection check: constraint, table and point (related slew,
# constrained slew, ns) per cell. One setup and one hold per cell, plus recovery and removal, on
# the kit's grid points; and one setup per cell between grid points, at one third and two thirds
# of the kit's log-space intervals, where the written value is a bilinear lookup (review C2).
# dfrtp_4 D hold rise at 0.136 ns sits where the two axes' curvatures cancel at the kit cell's
# centre and its edges were 8 to 11 ps off (review K6).
sky130_fd_sc_hd__dfrtp_4 {
    {D-setup rise_constraint 0.5 0.5}
    {D-hold fall_constraint 0.5 0.5}
    {RESET_B-recovery rise_constraint 0.5 0.5}
    {RESET_B-removal rise_constraint 0.5 0.5}
    {D-setup fall_constraint 0.1357209 0.7211248}
    {D-hold rise_constraint 0.1357209 0.01}
}
sky130_fd_sc_hd__edfxtp_1 {
    {D-setup fall_constraint 0.5 0.01}
    {D-hold rise_constraint 0.01 0.5}
    {D-setup rise_constraint 0.7211248 0.03684031}
}
sky130_fd_sc_hd__dlxtn_1 {
    {D-setup rise_constraint 0.5 0.5}
    {D-hold fall_constraint 0.5 0.01}
    {D-setup fall_constraint 0.1357209 0.7211248}
}
sky130_fd_sc_hd__dlclkp_2 {
    {GATE-setup rise_constraint 0.5 0.5}
    {GATE-hold fall_constraint 0.5 0.01}
    {GATE-setup fall_constraint 0.1357209 0.7211248}
}
sky130_fd_sc_hd__sdfxtp_1 {
    {D-setup rise_constraint 0.5 0.5}
    {SCD-hold fall_constraint 0.5 0.01}
    {SCD-setup fall_constraint 0.1357209 0.7211248}
}
sky130_fd_sc_hd__dfxbp_1 {
    {D-setup fall_constraint 0.5 0.5}
    {D-hold rise_constraint 0.01 0.5}
    {D-setup rise_constraint 0.7211248 0.03684031}
}
