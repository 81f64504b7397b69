* ==============================================================================
* blocks.spice        Bench-only behavioural stand-ins of the lane's blocks
* ==============================================================================
* Used only to close the lane bench before the transistor blocks exist. Never
* part of the IP: each subcircuit has the ports of the block it stands for.

.model menip_adc  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model menip_dac  dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.model menip_dff  d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model menip_and  d_and(rise_delay=15p fall_delay=15p)
.model menip_or   d_or(rise_delay=15p fall_delay=15p)
.model menip_inv  d_inverter(rise_delay=10p fall_delay=10p)

* ------------------------------------------------------------------------------
* Transmitter
* ------------------------------------------------------------------------------

.subckt tx_retimer d0 d1 d2 d3 d4 d5 d6 d7 clk200 p0 p1 p2 p3 q0 q1 q2 q3 vdd vss
a_in [d0 d1 d2 d3 d4 d5 d6 d7 clk200 p0 p1 p2] [x0 x1 x2 x3 x4 x5 x6 x7 xclk xp0 xp1 xp2] menip_adc
a_r0 x0 xclk nul nul r0 nr0 menip_dff
a_r1 x1 xclk nul nul r1 nr1 menip_dff
a_r2 x2 xclk nul nul r2 nr2 menip_dff
a_r3 x3 xclk nul nul r3 nr3 menip_dff
a_r4 x4 xclk nul nul r4 nr4 menip_dff
a_r5 x5 xclk nul nul r5 nr5 menip_dff
a_r6 x6 xclk nul nul r6 nr6 menip_dff
a_r7 x7 xclk nul nul r7 nr7 menip_dff
a_half xclk xp1 nul nul half nhalf menip_dff
a_m0a [r0 half] m0a menip_and
a_m0b [r4 nhalf] m0b menip_and
a_m0 [m0a m0b] m0 menip_or
a_m1a [r1 half] m1a menip_and
a_m1b [r5 nhalf] m1b menip_and
a_m1 [m1a m1b] m1 menip_or
a_m2a [r2 half] m2a menip_and
a_m2b [r6 nhalf] m2b menip_and
a_m2 [m2a m2b] m2 menip_or
a_m3a [r3 half] m3a menip_and
a_m3b [r7 nhalf] m3b menip_and
a_m3 [m3a m3b] m3 menip_or
a_q0 m0 xp2 nul nul y0 ny0 menip_dff
a_q1 m1 xp2 nul nul y1 ny1 menip_dff
a_s2 m2 xp2 nul nul s2 ns2 menip_dff
a_s3 m3 xp2 nul nul s3 ns3 menip_dff
a_q2 s2 xp0 nul nul y2 ny2 menip_dff
a_q3 s3 xp0 nul nul y3 ny3 menip_dff
a_out [y0 y1 y2 y3] [q0 q1 q2 q3] menip_dac
.ends tx_retimer

.subckt tx_serializer d0 d1 d2 d3 p0 p1 p2 p3 out vdd vss
a_in [d0 d1 d2 d3 p0 p1 p2 p3] [x0 x1 x2 x3 xp0 xp1 xp2 xp3] menip_adc
a_w0 [x0 xp0 xp3] w0 menip_and
a_w1 [x1 xp1 xp0] w1 menip_and
a_w2 [x2 xp2 xp1] w2 menip_and
a_w3 [x3 xp3 xp2] w3 menip_and
a_or [w0 w1 w2 w3] y menip_or
a_out [y] [out] menip_dac
.ends tx_serializer

.subckt tx_driver din zp0 zp1 zp2 zp3 zp4 zp5 zn0 zn1 zn2 zn3 zn4 zn5 mid pad vdd vss
b_src src vss v = v(mid,vss) > v(vdd,vss)/2 ? v(vdd,vss)/2 : v(vdd,vss)*0.5*(1+tanh((v(din,vss)-v(vdd,vss)/2)/0.1))
r_out src pad 50
.ends tx_driver

.subckt tx_decap vdd vss
c_bulk vdd mid 1n
r_damp mid vss 0.6
.ends tx_decap

* ------------------------------------------------------------------------------
* Receiver
* ------------------------------------------------------------------------------

.subckt rx_term pad tap zn0 zn1 zn2 zn3 zn4 zn5 vdd vss
r_leg pad vss 50
r_tap pad tap 1
.ends rx_term

.subckt rx_summer inp inn outp outn bias vdd vss
b_p np vss v = 0.45 + 0.115*v(inp,inn)
b_n nn vss v = 0.45 - 0.115*v(inp,inn)
r_p np outp 1k
r_n nn outn 1k
c_p outp vss 80f
c_n outn vss 80f
.ends rx_summer

.subckt rx_bias bias vdd vss
r_top vdd bias 10k
r_bottom bias vss 10k
.ends rx_bias

.subckt rx_slicer inp inn clk t0 t1 t2 t3 t4 t5 q vdd vss
b_cmp cmp vss v = v(inp,inn) > 0.08 ? v(vdd,vss) : 0
a_in [cmp clk] [xcmp xclk] menip_adc
a_ff xcmp xclk nul nul y ny menip_dff
a_out [y] [q] menip_dac
.ends rx_slicer

.subckt rx_retimer h0 h1 h2 h3 l0 l1 l2 l3 p0 p1 p2 p3 clk200 dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 vdd vss
a_in [h0 h1 h2 h3 l0 l1 l2 l3 p0 p2 clk200] [xh0 xh1 xh2 xh3 xl0 xl1 xl2 xl3 xp0 xp2 xclk] menip_adc
a_bh0 xh0 xp2 nul nul bh0 nbh0 menip_dff
a_bh1 xh1 xp2 nul nul bh1 nbh1 menip_dff
a_bl0 xl0 xp2 nul nul bl0 nbl0 menip_dff
a_bl1 xl1 xp2 nul nul bl1 nbl1 menip_dff
a_ch0 bh0 xp0 nul nul ch0 nch0 menip_dff
a_ch1 bh1 xp0 nul nul ch1 nch1 menip_dff
a_ch2 xh2 xp0 nul nul ch2 nch2 menip_dff
a_ch3 xh3 xp0 nul nul ch3 nch3 menip_dff
a_cl0 bl0 xp0 nul nul cl0 ncl0 menip_dff
a_cl1 bl1 xp0 nul nul cl1 ncl1 menip_dff
a_cl2 xl2 xp0 nul nul cl2 ncl2 menip_dff
a_cl3 xl3 xp0 nul nul cl3 ncl3 menip_dff
a_sh4 ch0 xp2 nul nul sh4 nsh4 menip_dff
a_sh5 ch1 xp2 nul nul sh5 nsh5 menip_dff
a_sh6 ch2 xp2 nul nul sh6 nsh6 menip_dff
a_sh7 ch3 xp2 nul nul sh7 nsh7 menip_dff
a_sh0 sh4 xp2 nul nul sh0 nsh0 menip_dff
a_sh1 sh5 xp2 nul nul sh1 nsh1 menip_dff
a_sh2 sh6 xp2 nul nul sh2 nsh2 menip_dff
a_sh3 sh7 xp2 nul nul sh3 nsh3 menip_dff
a_sl4 cl0 xp2 nul nul sl4 nsl4 menip_dff
a_sl5 cl1 xp2 nul nul sl5 nsl5 menip_dff
a_sl6 cl2 xp2 nul nul sl6 nsl6 menip_dff
a_sl7 cl3 xp2 nul nul sl7 nsl7 menip_dff
a_sl0 sl4 xp2 nul nul sl0 nsl0 menip_dff
a_sl1 sl5 xp2 nul nul sl1 nsl1 menip_dff
a_sl2 sl6 xp2 nul nul sl2 nsl2 menip_dff
a_sl3 sl7 xp2 nul nul sl3 nsl3 menip_dff
a_oh0 sh0 xclk nul nul oh0 noh0 menip_dff
a_oh1 sh1 xclk nul nul oh1 noh1 menip_dff
a_oh2 sh2 xclk nul nul oh2 noh2 menip_dff
a_oh3 sh3 xclk nul nul oh3 noh3 menip_dff
a_oh4 sh4 xclk nul nul oh4 noh4 menip_dff
a_oh5 sh5 xclk nul nul oh5 noh5 menip_dff
a_oh6 sh6 xclk nul nul oh6 noh6 menip_dff
a_oh7 sh7 xclk nul nul oh7 noh7 menip_dff
a_ol0 sl0 xclk nul nul ol0 nol0 menip_dff
a_ol1 sl1 xclk nul nul ol1 nol1 menip_dff
a_ol2 sl2 xclk nul nul ol2 nol2 menip_dff
a_ol3 sl3 xclk nul nul ol3 nol3 menip_dff
a_ol4 sl4 xclk nul nul ol4 nol4 menip_dff
a_ol5 sl5 xclk nul nul ol5 nol5 menip_dff
a_ol6 sl6 xclk nul nul ol6 nol6 menip_dff
a_ol7 sl7 xclk nul nul ol7 nol7 menip_dff
a_out [oh0 oh1 oh2 oh3 oh4 oh5 oh6 oh7 ol0 ol1 ol2 ol3 ol4 ol5 ol6 ol7] [dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7] menip_dac
.ends rx_retimer

.subckt rx_clock_fe pad dc0 dc1 dc2 dc3 bias ck ckb vdd vss
b_cmp cmp vss v = v(pad,vss) > 0.355 ? v(vdd,vss) : 0
a_in [cmp] [xcmp] menip_adc
a_inv xcmp nxcmp menip_inv
a_out [xcmp nxcmp] [ck ckb] menip_dac
.ends rx_clock_fe

.subckt rx_clock_delay ck ckb dl0 dl1 dl2 dl3 dl4 dl5 dl6 cko ckob vdd vss
.model rx_clock_delay_line d_buffer(rise_delay={clock_delay} fall_delay={clock_delay})
a_in [ck ckb] [xck xckb] menip_adc
a_dp xck yck rx_clock_delay_line
a_dn xckb yckb rx_clock_delay_line
a_out [yck yckb] [cko ckob] menip_dac
.ends rx_clock_delay

.subckt rx_divider ck ckb p0 p1 p2 p3 clk200 clk100 vdd vss
a_in [ck ckb] [xck xckb] menip_adc
a_p0 np0 xck nul nul y0 np0 menip_dff
a_p1 y0 xckb nul nul y1 ny1 menip_dff
a_c2 nc2 y0 nul nul c2 nc2 menip_dff
a_c1 nc1 c2 nul nul c1 nc1 menip_dff
a_out [y0 y1 np0 ny1 c2 c1] [p0 p1 p2 p3 clk200 clk100] menip_dac
.ends rx_divider
