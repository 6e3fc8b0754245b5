* Bench drivers for the trim bits, one kit buf_2 each from the bench supply
Xdrive_trim_1a4 trim_1a4_src 0 0 bench bench trim_1a4 sky130_fd_sc_hd__buf_2
Xdrive_trim_1a3 trim_1a3_src 0 0 bench bench trim_1a3 sky130_fd_sc_hd__buf_2
Xdrive_trim_1a2 trim_1a2_src 0 0 bench bench trim_1a2 sky130_fd_sc_hd__buf_2
Xdrive_trim_1a1 trim_1a1_src 0 0 bench bench trim_1a1 sky130_fd_sc_hd__buf_2
Xdrive_trim_1a0 trim_1a0_src 0 0 bench bench trim_1a0 sky130_fd_sc_hd__buf_2
Xdrive_trim_1b4 trim_1b4_src 0 0 bench bench trim_1b4 sky130_fd_sc_hd__buf_2
Xdrive_trim_1b3 trim_1b3_src 0 0 bench bench trim_1b3 sky130_fd_sc_hd__buf_2
Xdrive_trim_1b2 trim_1b2_src 0 0 bench bench trim_1b2 sky130_fd_sc_hd__buf_2
Xdrive_trim_1b1 trim_1b1_src 0 0 bench bench trim_1b1 sky130_fd_sc_hd__buf_2
Xdrive_trim_1b0 trim_1b0_src 0 0 bench bench trim_1b0 sky130_fd_sc_hd__buf_2
Xdrive_trim_2a4 trim_2a4_src 0 0 bench bench trim_2a4 sky130_fd_sc_hd__buf_2
Xdrive_trim_2a3 trim_2a3_src 0 0 bench bench trim_2a3 sky130_fd_sc_hd__buf_2
Xdrive_trim_2a2 trim_2a2_src 0 0 bench bench trim_2a2 sky130_fd_sc_hd__buf_2
Xdrive_trim_2a1 trim_2a1_src 0 0 bench bench trim_2a1 sky130_fd_sc_hd__buf_2
Xdrive_trim_2a0 trim_2a0_src 0 0 bench bench trim_2a0 sky130_fd_sc_hd__buf_2
Xdrive_trim_2b4 trim_2b4_src 0 0 bench bench trim_2b4 sky130_fd_sc_hd__buf_2
Xdrive_trim_2b3 trim_2b3_src 0 0 bench bench trim_2b3 sky130_fd_sc_hd__buf_2
Xdrive_trim_2b2 trim_2b2_src 0 0 bench bench trim_2b2 sky130_fd_sc_hd__buf_2
Xdrive_trim_2b1 trim_2b1_src 0 0 bench bench trim_2b1 sky130_fd_sc_hd__buf_2
Xdrive_trim_2b0 trim_2b0_src 0 0 bench bench trim_2b0 sky130_fd_sc_hd__buf_2
Xdrive_trim_3a4 trim_3a4_src 0 0 bench bench trim_3a4 sky130_fd_sc_hd__buf_2
Xdrive_trim_3a3 trim_3a3_src 0 0 bench bench trim_3a3 sky130_fd_sc_hd__buf_2
Xdrive_trim_3a2 trim_3a2_src 0 0 bench bench trim_3a2 sky130_fd_sc_hd__buf_2
Xdrive_trim_3a1 trim_3a1_src 0 0 bench bench trim_3a1 sky130_fd_sc_hd__buf_2
Xdrive_trim_3a0 trim_3a0_src 0 0 bench bench trim_3a0 sky130_fd_sc_hd__buf_2
Xdrive_trim_3b4 trim_3b4_src 0 0 bench bench trim_3b4 sky130_fd_sc_hd__buf_2
Xdrive_trim_3b3 trim_3b3_src 0 0 bench bench trim_3b3 sky130_fd_sc_hd__buf_2
Xdrive_trim_3b2 trim_3b2_src 0 0 bench bench trim_3b2 sky130_fd_sc_hd__buf_2
Xdrive_trim_3b1 trim_3b1_src 0 0 bench bench trim_3b1 sky130_fd_sc_hd__buf_2
Xdrive_trim_3b0 trim_3b0_src 0 0 bench bench trim_3b0 sky130_fd_sc_hd__buf_2
