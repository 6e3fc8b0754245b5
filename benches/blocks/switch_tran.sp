FlexCode switch drivers and pairs, clock to crossing, skew, hold and power

Vdvdd dvdd 0 {vdd}
Vavdd avdd 0 {vdd}
Vbench bench 0 {vdd}

* clock through a kit buffer as in the macro's harness, rising at 5 ns and every 10 ns, falling at
* 10, 20, 30 ns ...
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Xdrive_clk clk_src 0 0 bench bench clk sky130_fd_sc_hd__buf_4

* Selects change 1 ns after a rising edge. Halves 1a, 2a and 8a go high at 16 ns and low
* at 36 ns. From 56 ns every select toggles each cycle, which moves all sixteen halves on the
* falling edges at 60 and 70 ns and gives the power reading.
* Half 1b gets a pulse 0.75 ns after the clock source rises at 25 ns, which must not pass the latch.
Vsel_1a sel_1a 0 pwl(0 0 16n 0 16.1n {vdd} 36n {vdd} 36.1n 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0 96n 0 96.1n {vdd})
Vsel_1b sel_1b 0 pwl(0 0 25.75n 0 25.85n {vdd} 27.75n {vdd} 27.85n 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0 96n 0 96.1n {vdd})
Vsel_2a sel_2a 0 pwl(0 0 16n 0 16.1n {vdd} 36n {vdd} 36.1n 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0 96n 0 96.1n {vdd})
Vsel_2b sel_2b 0 pwl(0 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0 96n 0 96.1n {vdd})
Vsel_3a sel_3a 0 pwl(0 {vdd} 56n {vdd} 56.1n 0 66n 0 66.1n {vdd} 76n {vdd} 76.1n 0 86n 0 86.1n {vdd} 96n {vdd} 96.1n 0)
Vsel_3b sel_3b 0 pwl(0 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0 96n 0 96.1n {vdd})
Vsel_4a sel_4a 0 pwl(0 {vdd} 56n {vdd} 56.1n 0 66n 0 66.1n {vdd} 76n {vdd} 76.1n 0 86n 0 86.1n {vdd} 96n {vdd} 96.1n 0)
Vsel_4b sel_4b 0 pwl(0 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0 96n 0 96.1n {vdd})
Vsel_5a sel_5a 0 pwl(0 {vdd} 56n {vdd} 56.1n 0 66n 0 66.1n {vdd} 76n {vdd} 76.1n 0 86n 0 86.1n {vdd} 96n {vdd} 96.1n 0)
Vsel_5b sel_5b 0 pwl(0 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0 96n 0 96.1n {vdd})
Vsel_6a sel_6a 0 pwl(0 {vdd} 56n {vdd} 56.1n 0 66n 0 66.1n {vdd} 76n {vdd} 76.1n 0 86n 0 86.1n {vdd} 96n {vdd} 96.1n 0)
Vsel_6b sel_6b 0 pwl(0 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0 96n 0 96.1n {vdd})
Vsel_7a sel_7a 0 pwl(0 {vdd} 56n {vdd} 56.1n 0 66n 0 66.1n {vdd} 76n {vdd} 76.1n 0 86n 0 86.1n {vdd} 96n {vdd} 96.1n 0)
Vsel_7b sel_7b 0 pwl(0 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0 96n 0 96.1n {vdd})
Vsel_8a sel_8a 0 pwl(0 0 16n 0 16.1n {vdd} 36n {vdd} 36.1n 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0 96n 0 96.1n {vdd})
Vsel_8b sel_8b 0 pwl(0 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0 96n 0 96.1n {vdd})

* select buffers on their own supply, outside the power reading
Xbuf_1a sel_1a 0 0 bench bench d1a sky130_fd_sc_hd__buf_2
Xbuf_1b sel_1b 0 0 bench bench d1b sky130_fd_sc_hd__buf_2
Xbuf_2a sel_2a 0 0 bench bench d2a sky130_fd_sc_hd__buf_2
Xbuf_2b sel_2b 0 0 bench bench d2b sky130_fd_sc_hd__buf_2
Xbuf_3a sel_3a 0 0 bench bench d3a sky130_fd_sc_hd__buf_2
Xbuf_3b sel_3b 0 0 bench bench d3b sky130_fd_sc_hd__buf_2
Xbuf_4a sel_4a 0 0 bench bench d4a sky130_fd_sc_hd__buf_2
Xbuf_4b sel_4b 0 0 bench bench d4b sky130_fd_sc_hd__buf_2
Xbuf_5a sel_5a 0 0 bench bench d5a sky130_fd_sc_hd__buf_2
Xbuf_5b sel_5b 0 0 bench bench d5b sky130_fd_sc_hd__buf_2
Xbuf_6a sel_6a 0 0 bench bench d6a sky130_fd_sc_hd__buf_2
Xbuf_6b sel_6b 0 0 bench bench d6b sky130_fd_sc_hd__buf_2
Xbuf_7a sel_7a 0 0 bench bench d7a sky130_fd_sc_hd__buf_2
Xbuf_7b sel_7b 0 0 bench bench d7b sky130_fd_sc_hd__buf_2
Xbuf_8a sel_8a 0 0 bench bench d8a sky130_fd_sc_hd__buf_2
Xbuf_8b sel_8b 0 0 bench bench d8b sky130_fd_sc_hd__buf_2

* the switching core's extraction, which signoff supplies
Xcore d1a d1b d2a d2b d3a d3b d4a d4b
+ d5a d5b d6a d6b d7a d7b d8a d8b clk
+ h1a h1b h2a h2b h3a h3b h4a h4b
+ h5a h5b h6a h6b h7a h7b h8a h8b outp outn dvdd 0 switch_core

* Ideal half currents. The array is not in this bench, so each half node carries a stand-in for the
* array's drains and trim DAC (an ac run of the array's extraction at tt with the node at 1.05 V) and
* the macro's bus estimate from the array's edge. The wire from the core's edge to each pair comes
* with the core's extraction.
Ihalf_1a h1a 0 1m
Ihalf_1b h1b 0 1m
Ihalf_2a h2a 0 500u
Ihalf_2b h2b 0 500u
Ihalf_3a h3a 0 250u
Ihalf_3b h3b 0 250u
Ihalf_4a h4a 0 125u
Ihalf_4b h4b 0 125u
Ihalf_5a h5a 0 62.5u
Ihalf_5b h5b 0 62.5u
Ihalf_6a h6a 0 31.25u
Ihalf_6b h6b 0 31.25u
Ihalf_7a h7a 0 15.625u
Ihalf_7b h7b 0 15.625u
Ihalf_8a h8a 0 7.8125u
Ihalf_8b h8b 0 7.8125u
Ch_1a h1a 0 665f
Ch_1b h1b 0 665f
Ch_2a h2a 0 460f
Ch_2b h2b 0 460f
Ch_3a h3a 0 310f
Ch_3b h3b 0 310f
Ch_4a h4a 0 200f
Ch_4b h4b 0 200f
Ch_5a h5a 0 135f
Ch_5b h5b 0 135f
Ch_6a h6a 0 100f
Ch_6b h6b 0 100f
Ch_7a h7a 0 80f
Ch_7b h7b 0 80f
Ch_8a h8a 0 80f
Ch_8b h8b 0 80f

* loads as in flexcode_core, 2 pF of bench and the macro's 50 fF bus estimate on each output
Xload_p1 avdd outp 0 sky130_fd_pr__res_high_po W=5.73 L=2.24
Xload_p2 avdd outp 0 sky130_fd_pr__res_high_po W=5.73 L=2.24
Xload_p3 avdd outp 0 sky130_fd_pr__res_high_po W=5.73 L=2.24
Xload_p4 avdd outp 0 sky130_fd_pr__res_high_po W=5.73 L=2.24
Xload_n1 avdd outn 0 sky130_fd_pr__res_high_po W=5.73 L=2.24
Xload_n2 avdd outn 0 sky130_fd_pr__res_high_po W=5.73 L=2.24
Xload_n3 avdd outn 0 sky130_fd_pr__res_high_po W=5.73 L=2.24
Xload_n4 avdd outn 0 sky130_fd_pr__res_high_po W=5.73 L=2.24
Cload_p outp 0 2.05p
Cload_n outn 0 2.05p

* The crossing sits on the steep top of the rising gate. A 50 ps step read it up to 0.1 of the
* supply low, and 10 ps agrees with 2 ps within 0.001 of the supply and 0.5 ps of skew.
.tran 10p 100n
.save v(clk) v(xcore.clk_drv) v(xcore.xdrv_1a_clkb) v(xcore.xdrv_8a_clkb) i(vdvdd) v(h1a)
.save v(xcore.gp1a) v(xcore.gn1a) v(xcore.gp1b) v(xcore.gn1b) v(xcore.gp2a) v(xcore.gn2a) v(xcore.gp2b) v(xcore.gn2b)
.save v(xcore.gp3a) v(xcore.gn3a) v(xcore.gp3b) v(xcore.gn3b) v(xcore.gp4a) v(xcore.gn4a) v(xcore.gp4b) v(xcore.gn4b)
.save v(xcore.gp5a) v(xcore.gn5a) v(xcore.gp5b) v(xcore.gn5b) v(xcore.gp6a) v(xcore.gn6a) v(xcore.gp6b) v(xcore.gn6b)
.save v(xcore.gp7a) v(xcore.gn7a) v(xcore.gp7b) v(xcore.gn7b) v(xcore.gp8a) v(xcore.gn8a) v(xcore.gp8b) v(xcore.gn8b)

* falling clk at the buffer input, the macro's pin
.meas tran t_up when v(clk)={0.5*vdd} fall=2
.meas tran t_down when v(clk)={0.5*vdd} fall=4
.meas tran t_60 when v(clk)={0.5*vdd} fall=6
.meas tran t_70 when v(clk)={0.5*vdd} fall=7
.meas tran t_drv when v(xcore.clk_drv)={0.5*vdd} fall=2
.meas tran clkbuf_ns param='(t_drv - t_up)*1e9'

* 1a, 2a and 8a alone, select rising then falling
.meas tran x1a_up when v(xcore.gp1a)=v(xcore.gn1a) td=20n cross=1
.meas tran v1a_up find v(xcore.gp1a) when v(xcore.gp1a)=v(xcore.gn1a) td=20n cross=1
.meas tran x1a_down when v(xcore.gp1a)=v(xcore.gn1a) td=40n cross=1
.meas tran v1a_down find v(xcore.gp1a) when v(xcore.gp1a)=v(xcore.gn1a) td=40n cross=1
.meas tran delay_1a_up_ns param='(x1a_up - t_up)*1e9'
.meas tran delay_1a_down_ns param='(x1a_down - t_down)*1e9'
.meas tran x2a_up when v(xcore.gp2a)=v(xcore.gn2a) td=20n cross=1
.meas tran v2a_up find v(xcore.gp2a) when v(xcore.gp2a)=v(xcore.gn2a) td=20n cross=1
.meas tran x2a_down when v(xcore.gp2a)=v(xcore.gn2a) td=40n cross=1
.meas tran v2a_down find v(xcore.gp2a) when v(xcore.gp2a)=v(xcore.gn2a) td=40n cross=1
.meas tran delay_2a_up_ns param='(x2a_up - t_up)*1e9'
.meas tran delay_2a_down_ns param='(x2a_down - t_down)*1e9'
.meas tran x8a_up when v(xcore.gp8a)=v(xcore.gn8a) td=20n cross=1
.meas tran v8a_up find v(xcore.gp8a) when v(xcore.gp8a)=v(xcore.gn8a) td=20n cross=1
.meas tran x8a_down when v(xcore.gp8a)=v(xcore.gn8a) td=40n cross=1
.meas tran v8a_down find v(xcore.gp8a) when v(xcore.gp8a)=v(xcore.gn8a) td=40n cross=1
.meas tran delay_8a_up_ns param='(x8a_up - t_up)*1e9'
.meas tran delay_8a_down_ns param='(x8a_down - t_down)*1e9'

* all sixteen, each moving one way at 60 ns and back at 70 ns
.meas tran x1a_60 when v(xcore.gp1a)=v(xcore.gn1a) td=60n cross=1
.meas tran v1a_60 find v(xcore.gp1a) when v(xcore.gp1a)=v(xcore.gn1a) td=60n cross=1
.meas tran x1a_70 when v(xcore.gp1a)=v(xcore.gn1a) td=70n cross=1
.meas tran v1a_70 find v(xcore.gp1a) when v(xcore.gp1a)=v(xcore.gn1a) td=70n cross=1
.meas tran x1b_60 when v(xcore.gp1b)=v(xcore.gn1b) td=60n cross=1
.meas tran v1b_60 find v(xcore.gp1b) when v(xcore.gp1b)=v(xcore.gn1b) td=60n cross=1
.meas tran x1b_70 when v(xcore.gp1b)=v(xcore.gn1b) td=70n cross=1
.meas tran v1b_70 find v(xcore.gp1b) when v(xcore.gp1b)=v(xcore.gn1b) td=70n cross=1
.meas tran x2a_60 when v(xcore.gp2a)=v(xcore.gn2a) td=60n cross=1
.meas tran v2a_60 find v(xcore.gp2a) when v(xcore.gp2a)=v(xcore.gn2a) td=60n cross=1
.meas tran x2a_70 when v(xcore.gp2a)=v(xcore.gn2a) td=70n cross=1
.meas tran v2a_70 find v(xcore.gp2a) when v(xcore.gp2a)=v(xcore.gn2a) td=70n cross=1
.meas tran x2b_60 when v(xcore.gp2b)=v(xcore.gn2b) td=60n cross=1
.meas tran v2b_60 find v(xcore.gp2b) when v(xcore.gp2b)=v(xcore.gn2b) td=60n cross=1
.meas tran x2b_70 when v(xcore.gp2b)=v(xcore.gn2b) td=70n cross=1
.meas tran v2b_70 find v(xcore.gp2b) when v(xcore.gp2b)=v(xcore.gn2b) td=70n cross=1
.meas tran x3a_60 when v(xcore.gp3a)=v(xcore.gn3a) td=60n cross=1
.meas tran v3a_60 find v(xcore.gp3a) when v(xcore.gp3a)=v(xcore.gn3a) td=60n cross=1
.meas tran x3a_70 when v(xcore.gp3a)=v(xcore.gn3a) td=70n cross=1
.meas tran v3a_70 find v(xcore.gp3a) when v(xcore.gp3a)=v(xcore.gn3a) td=70n cross=1
.meas tran x3b_60 when v(xcore.gp3b)=v(xcore.gn3b) td=60n cross=1
.meas tran v3b_60 find v(xcore.gp3b) when v(xcore.gp3b)=v(xcore.gn3b) td=60n cross=1
.meas tran x3b_70 when v(xcore.gp3b)=v(xcore.gn3b) td=70n cross=1
.meas tran v3b_70 find v(xcore.gp3b) when v(xcore.gp3b)=v(xcore.gn3b) td=70n cross=1
.meas tran x4a_60 when v(xcore.gp4a)=v(xcore.gn4a) td=60n cross=1
.meas tran v4a_60 find v(xcore.gp4a) when v(xcore.gp4a)=v(xcore.gn4a) td=60n cross=1
.meas tran x4a_70 when v(xcore.gp4a)=v(xcore.gn4a) td=70n cross=1
.meas tran v4a_70 find v(xcore.gp4a) when v(xcore.gp4a)=v(xcore.gn4a) td=70n cross=1
.meas tran x4b_60 when v(xcore.gp4b)=v(xcore.gn4b) td=60n cross=1
.meas tran v4b_60 find v(xcore.gp4b) when v(xcore.gp4b)=v(xcore.gn4b) td=60n cross=1
.meas tran x4b_70 when v(xcore.gp4b)=v(xcore.gn4b) td=70n cross=1
.meas tran v4b_70 find v(xcore.gp4b) when v(xcore.gp4b)=v(xcore.gn4b) td=70n cross=1
.meas tran x5a_60 when v(xcore.gp5a)=v(xcore.gn5a) td=60n cross=1
.meas tran v5a_60 find v(xcore.gp5a) when v(xcore.gp5a)=v(xcore.gn5a) td=60n cross=1
.meas tran x5a_70 when v(xcore.gp5a)=v(xcore.gn5a) td=70n cross=1
.meas tran v5a_70 find v(xcore.gp5a) when v(xcore.gp5a)=v(xcore.gn5a) td=70n cross=1
.meas tran x5b_60 when v(xcore.gp5b)=v(xcore.gn5b) td=60n cross=1
.meas tran v5b_60 find v(xcore.gp5b) when v(xcore.gp5b)=v(xcore.gn5b) td=60n cross=1
.meas tran x5b_70 when v(xcore.gp5b)=v(xcore.gn5b) td=70n cross=1
.meas tran v5b_70 find v(xcore.gp5b) when v(xcore.gp5b)=v(xcore.gn5b) td=70n cross=1
.meas tran x6a_60 when v(xcore.gp6a)=v(xcore.gn6a) td=60n cross=1
.meas tran v6a_60 find v(xcore.gp6a) when v(xcore.gp6a)=v(xcore.gn6a) td=60n cross=1
.meas tran x6a_70 when v(xcore.gp6a)=v(xcore.gn6a) td=70n cross=1
.meas tran v6a_70 find v(xcore.gp6a) when v(xcore.gp6a)=v(xcore.gn6a) td=70n cross=1
.meas tran x6b_60 when v(xcore.gp6b)=v(xcore.gn6b) td=60n cross=1
.meas tran v6b_60 find v(xcore.gp6b) when v(xcore.gp6b)=v(xcore.gn6b) td=60n cross=1
.meas tran x6b_70 when v(xcore.gp6b)=v(xcore.gn6b) td=70n cross=1
.meas tran v6b_70 find v(xcore.gp6b) when v(xcore.gp6b)=v(xcore.gn6b) td=70n cross=1
.meas tran x7a_60 when v(xcore.gp7a)=v(xcore.gn7a) td=60n cross=1
.meas tran v7a_60 find v(xcore.gp7a) when v(xcore.gp7a)=v(xcore.gn7a) td=60n cross=1
.meas tran x7a_70 when v(xcore.gp7a)=v(xcore.gn7a) td=70n cross=1
.meas tran v7a_70 find v(xcore.gp7a) when v(xcore.gp7a)=v(xcore.gn7a) td=70n cross=1
.meas tran x7b_60 when v(xcore.gp7b)=v(xcore.gn7b) td=60n cross=1
.meas tran v7b_60 find v(xcore.gp7b) when v(xcore.gp7b)=v(xcore.gn7b) td=60n cross=1
.meas tran x7b_70 when v(xcore.gp7b)=v(xcore.gn7b) td=70n cross=1
.meas tran v7b_70 find v(xcore.gp7b) when v(xcore.gp7b)=v(xcore.gn7b) td=70n cross=1
.meas tran x8a_60 when v(xcore.gp8a)=v(xcore.gn8a) td=60n cross=1
.meas tran v8a_60 find v(xcore.gp8a) when v(xcore.gp8a)=v(xcore.gn8a) td=60n cross=1
.meas tran x8a_70 when v(xcore.gp8a)=v(xcore.gn8a) td=70n cross=1
.meas tran v8a_70 find v(xcore.gp8a) when v(xcore.gp8a)=v(xcore.gn8a) td=70n cross=1
.meas tran x8b_60 when v(xcore.gp8b)=v(xcore.gn8b) td=60n cross=1
.meas tran v8b_60 find v(xcore.gp8b) when v(xcore.gp8b)=v(xcore.gn8b) td=60n cross=1
.meas tran x8b_70 when v(xcore.gp8b)=v(xcore.gn8b) td=70n cross=1
.meas tran v8b_70 find v(xcore.gp8b) when v(xcore.gp8b)=v(xcore.gn8b) td=70n cross=1

* skew over the sixteen at each edge, and the slowest clock to crossing of every edge
.meas tran last_60 param='max(max(max(max(x1a_60, x1b_60), max(x2a_60, x2b_60)), max(max(x3a_60, x3b_60), max(x4a_60, x4b_60))),
+ max(max(max(x5a_60, x5b_60), max(x6a_60, x6b_60)), max(max(x7a_60, x7b_60), max(x8a_60, x8b_60))))'
.meas tran first_60 param='min(min(min(min(x1a_60, x1b_60), min(x2a_60, x2b_60)), min(min(x3a_60, x3b_60), min(x4a_60, x4b_60))),
+ min(min(min(x5a_60, x5b_60), min(x6a_60, x6b_60)), min(min(x7a_60, x7b_60), min(x8a_60, x8b_60))))'
.meas tran skew_60_ps param='(last_60 - first_60)*1e12'
.meas tran last_70 param='max(max(max(max(x1a_70, x1b_70), max(x2a_70, x2b_70)), max(max(x3a_70, x3b_70), max(x4a_70, x4b_70))),
+ max(max(max(x5a_70, x5b_70), max(x6a_70, x6b_70)), max(max(x7a_70, x7b_70), max(x8a_70, x8b_70))))'
.meas tran first_70 param='min(min(min(min(x1a_70, x1b_70), min(x2a_70, x2b_70)), min(min(x3a_70, x3b_70), min(x4a_70, x4b_70))),
+ min(min(min(x5a_70, x5b_70), min(x6a_70, x6b_70)), min(min(x7a_70, x7b_70), min(x8a_70, x8b_70))))'
.meas tran skew_70_ps param='(last_70 - first_70)*1e12'
.meas tran skew_ps param='max(skew_60_ps, skew_70_ps)'
.meas tran delay_max_ns param='max(max(max(delay_1a_up_ns, delay_1a_down_ns), max(delay_2a_up_ns, delay_2a_down_ns)),
+ max(max(delay_8a_up_ns, delay_8a_down_ns), max((last_60 - t_60)*1e9, (last_70 - t_70)*1e9)))'

* gate crossing as a fraction of the supply
.meas tran cross_min_60 param='min(min(min(min(v1a_60, v1b_60), min(v2a_60, v2b_60)), min(min(v3a_60, v3b_60), min(v4a_60, v4b_60))),
+ min(min(min(v5a_60, v5b_60), min(v6a_60, v6b_60)), min(min(v7a_60, v7b_60), min(v8a_60, v8b_60))))'
.meas tran cross_max_60 param='max(max(max(max(v1a_60, v1b_60), max(v2a_60, v2b_60)), max(max(v3a_60, v3b_60), max(v4a_60, v4b_60))),
+ max(max(max(v5a_60, v5b_60), max(v6a_60, v6b_60)), max(max(v7a_60, v7b_60), max(v8a_60, v8b_60))))'
.meas tran cross_min_70 param='min(min(min(min(v1a_70, v1b_70), min(v2a_70, v2b_70)), min(min(v3a_70, v3b_70), min(v4a_70, v4b_70))),
+ min(min(min(v5a_70, v5b_70), min(v6a_70, v6b_70)), min(min(v7a_70, v7b_70), min(v8a_70, v8b_70))))'
.meas tran cross_max_70 param='max(max(max(max(v1a_70, v1b_70), max(v2a_70, v2b_70)), max(max(v3a_70, v3b_70), max(v4a_70, v4b_70))),
+ max(max(max(v5a_70, v5b_70), max(v6a_70, v6b_70)), max(max(v7a_70, v7b_70), max(v8a_70, v8b_70))))'
.meas tran cross_min_frac param='min(min(min(min(v1a_up, v1a_down), min(v2a_up, v2a_down)), min(v8a_up, v8a_down)),
+ min(cross_min_60, cross_min_70))/vdd'
.meas tran cross_max_frac param='max(max(max(max(v1a_up, v1a_down), max(v2a_up, v2a_down)), max(v8a_up, v8a_down)),
+ max(cross_max_60, cross_max_70))/vdd'
.meas tran cross_1a_frac param='min(v1a_up, v1a_down)/vdd'

* common node of half 1a, settled and through both crossings
.meas tran h1a_settled_v avg v(h1a) from=18n to=19.9n
.meas tran h1a_min_up_v min v(h1a) from=20n to=23n
.meas tran h1a_min_down_v min v(h1a) from=40n to=43n
.meas tran h1a_min_v param='min(h1a_min_up_v, h1a_min_down_v)'
.meas tran h1a_dip_v param='h1a_settled_v - h1a_min_v'

* Hold: the selects that changed at 16 and 36 ns must not show before 20 and 40 ns, and
* the pulse on 1b must not pass at all.
.meas tran gp1a_before_up find v(xcore.gp1a) at=19.95n
.meas tran gp1a_before_down find v(xcore.gp1a) at=39.95n
.meas tran gp1b_peak max v(xcore.gp1b) from=25n to=30n
.meas tran gn1b_dip min v(xcore.gn1b) from=25n to=30n
.meas tran latch_holds param='(gp1a_before_up < 0.1*vdd) * (gp1a_before_down > 0.9*vdd)
+ * (gp1b_peak < 0.1*vdd) * (gn1b_dip > 0.9*vdd)'

* A latch closes when its clkb falls. The extraction names that net of driver 1a xdrv_1a_clkb, so
* this bench runs on the drawn core only.
.meas tran t_close_clk when v(clk)={0.5*vdd} rise=3
.meas tran t_close_1a when v(xcore.xdrv_1a_clkb)={0.5*vdd} fall=3
.meas tran t_close_8a when v(xcore.xdrv_8a_clkb)={0.5*vdd} fall=3
.meas tran close_ns param='(max(t_close_1a, t_close_8a) - t_close_clk)*1e9'

* driver and clock supply, clock alone and with all sixteen selects toggling each cycle
.meas tran idd_idle avg i(vdvdd) from=0.1n to=15.1n
.meas tran idd_busy avg i(vdvdd) from=58n to=98n
.meas tran power_idle_mw param='-idd_idle*vdd*1e3'
.meas tran power_mw param='-idd_busy*vdd*1e3'

.end
