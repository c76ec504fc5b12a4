# Fixed sample of the finer-bisection check: constraint, table and grid point (related slew,
# constrained slew, ns) per cell. One setup and one hold per cell, plus recovery and removal.
sky130_fd_sc_hd__dfrtp_4 {
    {D-setup rise_constraint 0.5 0.5}
    {D-hold fall_constraint 0.5 0.5}
    {RESET_B-recovery rise_constraint 0.5 0.5}
    {RESET_B-removal rise_constraint 0.5 0.5}
}
sky130_fd_sc_hd__edfxtp_1 {
    {D-setup fall_constraint 0.5 0.01}
    {D-hold rise_constraint 0.01 0.5}
}
