# Unseen points: slew and load at one third or two thirds of a log-space interval of the kit's index,
# as {slew-interval slew-fraction load-interval load-fraction}, one point in every pair of kit intervals.
# Intervals count from 0; 5 is the last of 7 entries. Refinement simulates grid points and log centres
# (halves, quarters, eighths of an interval), so none of these is ever run there.
points {
    {0 1/3 0 1/3}
    {0 2/3 1 1/3}
    {0 1/3 2 1/3}
    {0 2/3 3 1/3}
    {0 1/3 4 1/3}
    {0 2/3 5 1/3}
    {1 2/3 0 2/3}
    {1 1/3 1 2/3}
    {1 2/3 2 2/3}
    {1 1/3 3 2/3}
    {1 2/3 4 2/3}
    {1 1/3 5 2/3}
    {2 1/3 0 1/3}
    {2 2/3 1 1/3}
    {2 1/3 2 1/3}
    {2 2/3 3 1/3}
    {2 1/3 4 1/3}
    {2 2/3 5 1/3}
    {3 2/3 0 2/3}
    {3 1/3 1 2/3}
    {3 2/3 2 2/3}
    {3 1/3 3 2/3}
    {3 2/3 4 2/3}
    {3 1/3 5 2/3}
    {4 1/3 0 1/3}
    {4 2/3 1 1/3}
    {4 1/3 2 1/3}
    {4 2/3 3 1/3}
    {4 1/3 4 1/3}
    {4 2/3 5 1/3}
    {5 2/3 0 2/3}
    {5 1/3 1 2/3}
    {5 2/3 2 2/3}
    {5 1/3 3 2/3}
    {5 2/3 4 2/3}
    {5 1/3 5 2/3}
}
arcs {
    sky130_fd_sc_hd__dfrtp_4 {CLK-Q RESET_B-Q}
    sky130_fd_sc_hd__edfxtp_1 {CLK-Q}
    sky130_fd_sc_hd__dlxtn_1 {GATE_N-Q D-Q}
    sky130_fd_sc_hd__dlclkp_2 {CLK-GCLK-rise CLK-GCLK-fall}
    sky130_fd_sc_hd__sdfxtp_1 {CLK-Q}
    sky130_fd_sc_hd__dfxbp_1 {CLK-Q CLK-Q_N}
}
