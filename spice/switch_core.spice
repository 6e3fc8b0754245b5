* FlexCode switching core: clock buffer, latch drivers and switch pairs

.subckt switch_core d1a d1b d2a d2b d3a d3b d4a d4b
+ d5a d5b d6a d6b d7a d7b d8a d8b clk
+ h1a h1b h2a h2b h3a h3b h4a h4b
+ h5a h5b h6a h6b h7a h7b h8a h8b outp outn dvdd vss

* four clock buffers in parallel, into the balanced tree to the sixteen latches
Xbuf_clk1 clk vss vss dvdd dvdd clk_drv sky130_fd_sc_hd__buf_16
Xbuf_clk2 clk vss vss dvdd dvdd clk_drv sky130_fd_sc_hd__buf_16
Xbuf_clk3 clk vss vss dvdd dvdd clk_drv sky130_fd_sc_hd__buf_16
Xbuf_clk4 clk vss vss dvdd dvdd clk_drv sky130_fd_sc_hd__buf_16

* latches, the large one for stage 1
Xdrv_1a d1a clk_drv gp1a gn1a dvdd vss switch_driver_large
Xdrv_1b d1b clk_drv gp1b gn1b dvdd vss switch_driver_large
Xdrv_2a d2a clk_drv gp2a gn2a dvdd vss switch_driver_small
Xdrv_2b d2b clk_drv gp2b gn2b dvdd vss switch_driver_small
Xdrv_3a d3a clk_drv gp3a gn3a dvdd vss switch_driver_small
Xdrv_3b d3b clk_drv gp3b gn3b dvdd vss switch_driver_small
Xdrv_4a d4a clk_drv gp4a gn4a dvdd vss switch_driver_small
Xdrv_4b d4b clk_drv gp4b gn4b dvdd vss switch_driver_small
Xdrv_5a d5a clk_drv gp5a gn5a dvdd vss switch_driver_small
Xdrv_5b d5b clk_drv gp5b gn5b dvdd vss switch_driver_small
Xdrv_6a d6a clk_drv gp6a gn6a dvdd vss switch_driver_small
Xdrv_6b d6b clk_drv gp6b gn6b dvdd vss switch_driver_small
Xdrv_7a d7a clk_drv gp7a gn7a dvdd vss switch_driver_small
Xdrv_7b d7b clk_drv gp7b gn7b dvdd vss switch_driver_small
Xdrv_8a d8a clk_drv gp8a gn8a dvdd vss switch_driver_small
Xdrv_8b d8b clk_drv gp8b gn8b dvdd vss switch_driver_small

* switch pairs
Xsw_1a gp1a gn1a h1a outp outn vss switch_pair_1
Xsw_1b gp1b gn1b h1b outp outn vss switch_pair_1
Xsw_2a gp2a gn2a h2a outp outn vss switch_pair_2
Xsw_2b gp2b gn2b h2b outp outn vss switch_pair_2
Xsw_3a gp3a gn3a h3a outp outn vss switch_pair_3
Xsw_3b gp3b gn3b h3b outp outn vss switch_pair_3
Xsw_4a gp4a gn4a h4a outp outn vss switch_pair_4
Xsw_4b gp4b gn4b h4b outp outn vss switch_pair_4
Xsw_5a gp5a gn5a h5a outp outn vss switch_pair_5
Xsw_5b gp5b gn5b h5b outp outn vss switch_pair_5
Xsw_6a gp6a gn6a h6a outp outn vss switch_pair_6
Xsw_6b gp6b gn6b h6b outp outn vss switch_pair_6
Xsw_7a gp7a gn7a h7a outp outn vss switch_pair_7
Xsw_7b gp7b gn7b h7b outp outn vss switch_pair_7
Xsw_8a gp8a gn8a h8a outp outn vss switch_pair_8
Xsw_8b gp8b gn8b h8b outp outn vss switch_pair_8

.ends switch_core
