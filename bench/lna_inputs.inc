* lna logic inputs: 50 MHz clock, rst_n and en from t_en, and buffers for the gain_lo source that each deck sets
.param t_edge=0.5n

* the bench drivers have a supply of their own, so that vdd carries the macro alone
Vdd_drive vdd_drive 0 {vdd}

* The clock is five pulse sources in series, each a fifth of the swing with a fifth of the
* edge, and each a fifth of an edge later than the one below it: together the 50 MHz clock,
* rising at 5 ns with edges of t_edge, but with a breakpoint at every fifth of each edge. The
* rst_n and en ramps are drawn in five segments for the same reason. No time step then spans
* more than a fifth of an edge while the kit buffers switch (Design failures, Revision 4:
* whole-channel runs stopping at clock edges).
.param t_seg={t_edge/5}
Vclk_src1 clk_src1 0 pulse(0 {vdd/5} 5n {t_seg} {t_seg} {10n-t_seg} 20n)
Vclk_src2 clk_src2 clk_src1 pulse(0 {vdd/5} {5n+1*t_seg} {t_seg} {t_seg} {10n-t_seg} 20n)
Vclk_src3 clk_src3 clk_src2 pulse(0 {vdd/5} {5n+2*t_seg} {t_seg} {t_seg} {10n-t_seg} 20n)
Vclk_src4 clk_src4 clk_src3 pulse(0 {vdd/5} {5n+3*t_seg} {t_seg} {t_seg} {10n-t_seg} 20n)
Vclk_src5 clk_src clk_src4 pulse(0 {vdd/5} {5n+4*t_seg} {t_seg} {t_seg} {10n-t_seg} 20n)
Vrst_n_src rst_n_src 0 pwl(0 0 0.1u 0 {0.1u+0.2*t_edge} {0.2*vdd} {0.1u+0.4*t_edge} {0.4*vdd} {0.1u+0.6*t_edge} {0.6*vdd} {0.1u+0.8*t_edge} {0.8*vdd} {0.1u+t_edge} {vdd})
Ven_src en_src 0 pwl(0 0 {t_en} 0 {t_en+0.2*t_edge} {0.2*vdd} {t_en+0.4*t_edge} {0.4*vdd} {t_en+0.6*t_edge} {0.6*vdd} {t_en+0.8*t_edge} {0.8*vdd} {t_en+t_edge} {vdd})
Rclk_src clk_src clk_in 1k
Rrst_n_src rst_n_src rst_n_in 1k
Ren_src en_src en_in 1k
Rgain_lo_src gain_lo_src gain_lo_in 1k

* wiring at the driver inputs
Cwire_clk clk_in 0 10f
Cwire_rst_n rst_n_in 0 10f
Cwire_en en_in 0 10f
Cwire_gain_lo gain_lo_in 0 10f

Xbuf_clk clk_drive clk_in vdd_drive 0 sg13g2_buf_1

* clock pin current, for the charge that the pin draws from its driver
Vclk_pin clk_drive clk 0
Xbuf_rst_n rst_n rst_n_in vdd_drive 0 sg13g2_buf_1
Xbuf_en en en_in vdd_drive 0 sg13g2_buf_1
Xbuf_gain_lo gain_lo gain_lo_in vdd_drive 0 sg13g2_buf_1

* whole-channel integration
* Gear with reltol 3e-4: with 1e-3, two to four of six wake runs stopped on "timestep too
* small" at clock edges, and 1e-4 doubles the run time. With the routed sequencer the ff_hot
* wake at gain_lo 1 stopped so at clk_in 2.335 us into the run, also with reltol 2e-4; a node
* tolerance of 10 uV in place of 1 uV took it past that edge in the same time.
.options method=gear reltol=3e-4 vntol=1e-5
