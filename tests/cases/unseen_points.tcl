# Unseen points: slew and load at one third or two thirds of a log-space interval of the kit's index,
# as {slew-interval slew-fraction load-interval load-fraction}. Intervals count from 0; 5 is the last of 7 entries.
# Characterisation simulates grid points and log centres only, so none of these is ever run there.
points {
    {0 1/3 0 2/3}
    {1 2/3 2 1/3}
    {2 1/3 4 2/3}
    {3 2/3 5 1/3}
    {4 1/3 1 2/3}
    {5 2/3 3 1/3}
    {5 2/3 5 2/3}
    {5 1/3 5 1/3}
    {0 2/3 5 2/3}
    {5 1/3 0 1/3}
    {2 2/3 3 2/3}
    {4 2/3 4 1/3}
}
arcs {
    sky130_fd_sc_hd__dfrtp_4 {CLK-Q RESET_B-Q}
    sky130_fd_sc_hd__edfxtp_1 {CLK-Q}
}
