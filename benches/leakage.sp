HELDA standby leakage: clock stopped low, two stored patterns
.include spice/helda_refcolumn.sp
.include spice/helda_column.sp
.include spice/helda_slice.sp
.include spice/helda_macro.sp
.include spice/helda_top.sp

* supplies
VDDA vdda 0 {vdd}
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VDDA_B vdda_b 0 {vdd}
VDD_B vdd_b 0 {vdd}

* clock, reset and inputs through the source resistance
VCLK clk_src 0 pwl(0 0 5.000n 0 5.100n {vdd} 10.000n {vdd} 10.100n 0)
RCLK clk_src clk 1k
VRST rst_n_src 0 pwl(0 0 1.000n 0 1.100n {vdd})
RRST rst_n_src rst_n 1k
Vren_a ren_a_src 0 pwl(0 0)
Rren_a ren_a_src ren_a 1k
Vwen_a wen_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwen_a wen_a_src wen_a 1k
Vraddr0_a raddr0_a_src 0 pwl(0 0)
Rraddr0_a raddr0_a_src raddr0_a 1k
Vraddr1_a raddr1_a_src 0 pwl(0 0)
Rraddr1_a raddr1_a_src raddr1_a 1k
Vraddr2_a raddr2_a_src 0 pwl(0 0)
Rraddr2_a raddr2_a_src raddr2_a 1k
Vraddr3_a raddr3_a_src 0 pwl(0 0)
Rraddr3_a raddr3_a_src raddr3_a 1k
Vwaddr0_a waddr0_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwaddr0_a waddr0_a_src waddr0_a 1k
Vwaddr1_a waddr1_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwaddr1_a waddr1_a_src waddr1_a 1k
Vwaddr2_a waddr2_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwaddr2_a waddr2_a_src waddr2_a 1k
Vwaddr3_a waddr3_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwaddr3_a waddr3_a_src waddr3_a 1k
Vwdata0_a wdata0_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwdata0_a wdata0_a_src wdata0_a 1k
Vwdata1_a wdata1_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwdata1_a wdata1_a_src wdata1_a 1k
Vwdata2_a wdata2_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwdata2_a wdata2_a_src wdata2_a 1k
Vwdata3_a wdata3_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwdata3_a wdata3_a_src wdata3_a 1k
Vwdata4_a wdata4_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwdata4_a wdata4_a_src wdata4_a 1k
Vwdata5_a wdata5_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwdata5_a wdata5_a_src wdata5_a 1k
Vwdata6_a wdata6_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwdata6_a wdata6_a_src wdata6_a 1k
Vwdata7_a wdata7_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwdata7_a wdata7_a_src wdata7_a 1k
Vwdata8_a wdata8_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwdata8_a wdata8_a_src wdata8_a 1k
Vwdata9_a wdata9_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwdata9_a wdata9_a_src wdata9_a 1k
Vwdata10_a wdata10_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwdata10_a wdata10_a_src wdata10_a 1k
Vwdata11_a wdata11_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwdata11_a wdata11_a_src wdata11_a 1k
Vwdata12_a wdata12_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwdata12_a wdata12_a_src wdata12_a 1k
Vwdata13_a wdata13_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwdata13_a wdata13_a_src wdata13_a 1k
Vwdata14_a wdata14_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwdata14_a wdata14_a_src wdata14_a 1k
Vwdata15_a wdata15_a_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwdata15_a wdata15_a_src wdata15_a 1k
Vren_b ren_b_src 0 pwl(0 0)
Rren_b ren_b_src ren_b 1k
Vwen_b wen_b_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwen_b wen_b_src wen_b 1k
Vraddr0_b raddr0_b_src 0 pwl(0 0)
Rraddr0_b raddr0_b_src raddr0_b 1k
Vraddr1_b raddr1_b_src 0 pwl(0 0)
Rraddr1_b raddr1_b_src raddr1_b 1k
Vraddr2_b raddr2_b_src 0 pwl(0 0)
Rraddr2_b raddr2_b_src raddr2_b 1k
Vraddr3_b raddr3_b_src 0 pwl(0 0)
Rraddr3_b raddr3_b_src raddr3_b 1k
Vwaddr0_b waddr0_b_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwaddr0_b waddr0_b_src waddr0_b 1k
Vwaddr1_b waddr1_b_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwaddr1_b waddr1_b_src waddr1_b 1k
Vwaddr2_b waddr2_b_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwaddr2_b waddr2_b_src waddr2_b 1k
Vwaddr3_b waddr3_b_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwaddr3_b waddr3_b_src waddr3_b 1k
Vwdata0_b wdata0_b_src 0 pwl(0 0)
Rwdata0_b wdata0_b_src wdata0_b 1k
Vwdata1_b wdata1_b_src 0 pwl(0 0)
Rwdata1_b wdata1_b_src wdata1_b 1k
Vwdata2_b wdata2_b_src 0 pwl(0 0)
Rwdata2_b wdata2_b_src wdata2_b 1k
Vwdata3_b wdata3_b_src 0 pwl(0 0)
Rwdata3_b wdata3_b_src wdata3_b 1k
Vwdata4_b wdata4_b_src 0 pwl(0 0)
Rwdata4_b wdata4_b_src wdata4_b 1k
Vwdata5_b wdata5_b_src 0 pwl(0 0)
Rwdata5_b wdata5_b_src wdata5_b 1k
Vwdata6_b wdata6_b_src 0 pwl(0 0)
Rwdata6_b wdata6_b_src wdata6_b 1k
Vwdata7_b wdata7_b_src 0 pwl(0 0)
Rwdata7_b wdata7_b_src wdata7_b 1k
Vwdata8_b wdata8_b_src 0 pwl(0 0)
Rwdata8_b wdata8_b_src wdata8_b 1k
Vwdata9_b wdata9_b_src 0 pwl(0 0)
Rwdata9_b wdata9_b_src wdata9_b 1k
Vwdata10_b wdata10_b_src 0 pwl(0 0)
Rwdata10_b wdata10_b_src wdata10_b 1k
Vwdata11_b wdata11_b_src 0 pwl(0 0)
Rwdata11_b wdata11_b_src wdata11_b 1k
Vwdata12_b wdata12_b_src 0 pwl(0 0)
Rwdata12_b wdata12_b_src wdata12_b 1k
Vwdata13_b wdata13_b_src 0 pwl(0 0)
Rwdata13_b wdata13_b_src wdata13_b 1k
Vwdata14_b wdata14_b_src 0 pwl(0 0)
Rwdata14_b wdata14_b_src wdata14_b 1k
Vwdata15_b wdata15_b_src 0 pwl(0 0)
Rwdata15_b wdata15_b_src wdata15_b 1k

* copy a stores QB high everywhere, copy b QB low
XA clk rst_n ren_a raddr3_a raddr2_a raddr1_a raddr0_a wen_a waddr3_a waddr2_a waddr1_a waddr0_a wdata15_a wdata14_a wdata13_a wdata12_a wdata11_a wdata10_a wdata9_a wdata8_a wdata7_a wdata6_a wdata5_a wdata4_a wdata3_a wdata2_a wdata1_a wdata0_a rdata15_a rdata14_a rdata13_a rdata12_a rdata11_a rdata10_a rdata9_a rdata8_a rdata7_a rdata6_a rdata5_a rdata4_a rdata3_a rdata2_a rdata1_a rdata0_a vdda vdd vddl 0 helda_top
XB clk rst_n ren_b raddr3_b raddr2_b raddr1_b raddr0_b wen_b waddr3_b waddr2_b waddr1_b waddr0_b wdata15_b wdata14_b wdata13_b wdata12_b wdata11_b wdata10_b wdata9_b wdata8_b wdata7_b wdata6_b wdata5_b wdata4_b wdata3_b wdata2_b wdata1_b wdata0_b rdata15_b rdata14_b rdata13_b rdata12_b rdata11_b rdata10_b rdata9_b rdata8_b rdata7_b rdata6_b rdata5_b rdata4_b rdata3_b rdata2_b rdata1_b rdata0_b vdda_b vdd_b vddl 0 helda_top
.ic v(xa.xmac.xs0.xcol.xc0.q)=0 v(xa.xmac.xcol1.xc0.q)=0 v(xa.xmac.xcol2.xc0.q)=0 v(xa.xmac.xcol3.xc0.q)=0 v(xa.xmac.xcol4.xc0.q)=0 v(xa.xmac.xcol5.xc0.q)=0 v(xa.xmac.xcol6.xc0.q)=0 v(xa.xmac.xcol7.xc0.q)=0 v(xa.xmac.xcol8.xc0.q)=0 v(xa.xmac.xcol9.xc0.q)=0 v(xa.xmac.xcol10.xc0.q)=0 v(xa.xmac.xcol11.xc0.q)=0 v(xa.xmac.xcol12.xc0.q)=0 v(xa.xmac.xcol13.xc0.q)=0 v(xa.xmac.xcol14.xc0.q)=0 v(xa.xmac.xcol15.xc0.q)=0
.ic v(xa.xmac.xs0.xcol.xc1.q)=0 v(xa.xmac.xcol1.xc1.q)=0 v(xa.xmac.xcol2.xc1.q)=0 v(xa.xmac.xcol3.xc1.q)=0 v(xa.xmac.xcol4.xc1.q)=0 v(xa.xmac.xcol5.xc1.q)=0 v(xa.xmac.xcol6.xc1.q)=0 v(xa.xmac.xcol7.xc1.q)=0 v(xa.xmac.xcol8.xc1.q)=0 v(xa.xmac.xcol9.xc1.q)=0 v(xa.xmac.xcol10.xc1.q)=0 v(xa.xmac.xcol11.xc1.q)=0 v(xa.xmac.xcol12.xc1.q)=0 v(xa.xmac.xcol13.xc1.q)=0 v(xa.xmac.xcol14.xc1.q)=0 v(xa.xmac.xcol15.xc1.q)=0
.ic v(xa.xmac.xs0.xcol.xc2.q)=0 v(xa.xmac.xcol1.xc2.q)=0 v(xa.xmac.xcol2.xc2.q)=0 v(xa.xmac.xcol3.xc2.q)=0 v(xa.xmac.xcol4.xc2.q)=0 v(xa.xmac.xcol5.xc2.q)=0 v(xa.xmac.xcol6.xc2.q)=0 v(xa.xmac.xcol7.xc2.q)=0 v(xa.xmac.xcol8.xc2.q)=0 v(xa.xmac.xcol9.xc2.q)=0 v(xa.xmac.xcol10.xc2.q)=0 v(xa.xmac.xcol11.xc2.q)=0 v(xa.xmac.xcol12.xc2.q)=0 v(xa.xmac.xcol13.xc2.q)=0 v(xa.xmac.xcol14.xc2.q)=0 v(xa.xmac.xcol15.xc2.q)=0
.ic v(xa.xmac.xs0.xcol.xc3.q)=0 v(xa.xmac.xcol1.xc3.q)=0 v(xa.xmac.xcol2.xc3.q)=0 v(xa.xmac.xcol3.xc3.q)=0 v(xa.xmac.xcol4.xc3.q)=0 v(xa.xmac.xcol5.xc3.q)=0 v(xa.xmac.xcol6.xc3.q)=0 v(xa.xmac.xcol7.xc3.q)=0 v(xa.xmac.xcol8.xc3.q)=0 v(xa.xmac.xcol9.xc3.q)=0 v(xa.xmac.xcol10.xc3.q)=0 v(xa.xmac.xcol11.xc3.q)=0 v(xa.xmac.xcol12.xc3.q)=0 v(xa.xmac.xcol13.xc3.q)=0 v(xa.xmac.xcol14.xc3.q)=0 v(xa.xmac.xcol15.xc3.q)=0
.ic v(xa.xmac.xs0.xcol.xc4.q)=0 v(xa.xmac.xcol1.xc4.q)=0 v(xa.xmac.xcol2.xc4.q)=0 v(xa.xmac.xcol3.xc4.q)=0 v(xa.xmac.xcol4.xc4.q)=0 v(xa.xmac.xcol5.xc4.q)=0 v(xa.xmac.xcol6.xc4.q)=0 v(xa.xmac.xcol7.xc4.q)=0 v(xa.xmac.xcol8.xc4.q)=0 v(xa.xmac.xcol9.xc4.q)=0 v(xa.xmac.xcol10.xc4.q)=0 v(xa.xmac.xcol11.xc4.q)=0 v(xa.xmac.xcol12.xc4.q)=0 v(xa.xmac.xcol13.xc4.q)=0 v(xa.xmac.xcol14.xc4.q)=0 v(xa.xmac.xcol15.xc4.q)=0
.ic v(xa.xmac.xs0.xcol.xc5.q)=0 v(xa.xmac.xcol1.xc5.q)=0 v(xa.xmac.xcol2.xc5.q)=0 v(xa.xmac.xcol3.xc5.q)=0 v(xa.xmac.xcol4.xc5.q)=0 v(xa.xmac.xcol5.xc5.q)=0 v(xa.xmac.xcol6.xc5.q)=0 v(xa.xmac.xcol7.xc5.q)=0 v(xa.xmac.xcol8.xc5.q)=0 v(xa.xmac.xcol9.xc5.q)=0 v(xa.xmac.xcol10.xc5.q)=0 v(xa.xmac.xcol11.xc5.q)=0 v(xa.xmac.xcol12.xc5.q)=0 v(xa.xmac.xcol13.xc5.q)=0 v(xa.xmac.xcol14.xc5.q)=0 v(xa.xmac.xcol15.xc5.q)=0
.ic v(xa.xmac.xs0.xcol.xc6.q)=0 v(xa.xmac.xcol1.xc6.q)=0 v(xa.xmac.xcol2.xc6.q)=0 v(xa.xmac.xcol3.xc6.q)=0 v(xa.xmac.xcol4.xc6.q)=0 v(xa.xmac.xcol5.xc6.q)=0 v(xa.xmac.xcol6.xc6.q)=0 v(xa.xmac.xcol7.xc6.q)=0 v(xa.xmac.xcol8.xc6.q)=0 v(xa.xmac.xcol9.xc6.q)=0 v(xa.xmac.xcol10.xc6.q)=0 v(xa.xmac.xcol11.xc6.q)=0 v(xa.xmac.xcol12.xc6.q)=0 v(xa.xmac.xcol13.xc6.q)=0 v(xa.xmac.xcol14.xc6.q)=0 v(xa.xmac.xcol15.xc6.q)=0
.ic v(xa.xmac.xs0.xcol.xc7.q)=0 v(xa.xmac.xcol1.xc7.q)=0 v(xa.xmac.xcol2.xc7.q)=0 v(xa.xmac.xcol3.xc7.q)=0 v(xa.xmac.xcol4.xc7.q)=0 v(xa.xmac.xcol5.xc7.q)=0 v(xa.xmac.xcol6.xc7.q)=0 v(xa.xmac.xcol7.xc7.q)=0 v(xa.xmac.xcol8.xc7.q)=0 v(xa.xmac.xcol9.xc7.q)=0 v(xa.xmac.xcol10.xc7.q)=0 v(xa.xmac.xcol11.xc7.q)=0 v(xa.xmac.xcol12.xc7.q)=0 v(xa.xmac.xcol13.xc7.q)=0 v(xa.xmac.xcol14.xc7.q)=0 v(xa.xmac.xcol15.xc7.q)=0
.ic v(xa.xmac.xs0.xcol.xc8.q)=0 v(xa.xmac.xcol1.xc8.q)=0 v(xa.xmac.xcol2.xc8.q)=0 v(xa.xmac.xcol3.xc8.q)=0 v(xa.xmac.xcol4.xc8.q)=0 v(xa.xmac.xcol5.xc8.q)=0 v(xa.xmac.xcol6.xc8.q)=0 v(xa.xmac.xcol7.xc8.q)=0 v(xa.xmac.xcol8.xc8.q)=0 v(xa.xmac.xcol9.xc8.q)=0 v(xa.xmac.xcol10.xc8.q)=0 v(xa.xmac.xcol11.xc8.q)=0 v(xa.xmac.xcol12.xc8.q)=0 v(xa.xmac.xcol13.xc8.q)=0 v(xa.xmac.xcol14.xc8.q)=0 v(xa.xmac.xcol15.xc8.q)=0
.ic v(xa.xmac.xs0.xcol.xc9.q)=0 v(xa.xmac.xcol1.xc9.q)=0 v(xa.xmac.xcol2.xc9.q)=0 v(xa.xmac.xcol3.xc9.q)=0 v(xa.xmac.xcol4.xc9.q)=0 v(xa.xmac.xcol5.xc9.q)=0 v(xa.xmac.xcol6.xc9.q)=0 v(xa.xmac.xcol7.xc9.q)=0 v(xa.xmac.xcol8.xc9.q)=0 v(xa.xmac.xcol9.xc9.q)=0 v(xa.xmac.xcol10.xc9.q)=0 v(xa.xmac.xcol11.xc9.q)=0 v(xa.xmac.xcol12.xc9.q)=0 v(xa.xmac.xcol13.xc9.q)=0 v(xa.xmac.xcol14.xc9.q)=0 v(xa.xmac.xcol15.xc9.q)=0
.ic v(xa.xmac.xs0.xcol.xc10.q)=0 v(xa.xmac.xcol1.xc10.q)=0 v(xa.xmac.xcol2.xc10.q)=0 v(xa.xmac.xcol3.xc10.q)=0 v(xa.xmac.xcol4.xc10.q)=0 v(xa.xmac.xcol5.xc10.q)=0 v(xa.xmac.xcol6.xc10.q)=0 v(xa.xmac.xcol7.xc10.q)=0 v(xa.xmac.xcol8.xc10.q)=0 v(xa.xmac.xcol9.xc10.q)=0 v(xa.xmac.xcol10.xc10.q)=0 v(xa.xmac.xcol11.xc10.q)=0 v(xa.xmac.xcol12.xc10.q)=0 v(xa.xmac.xcol13.xc10.q)=0 v(xa.xmac.xcol14.xc10.q)=0 v(xa.xmac.xcol15.xc10.q)=0
.ic v(xa.xmac.xs0.xcol.xc11.q)=0 v(xa.xmac.xcol1.xc11.q)=0 v(xa.xmac.xcol2.xc11.q)=0 v(xa.xmac.xcol3.xc11.q)=0 v(xa.xmac.xcol4.xc11.q)=0 v(xa.xmac.xcol5.xc11.q)=0 v(xa.xmac.xcol6.xc11.q)=0 v(xa.xmac.xcol7.xc11.q)=0 v(xa.xmac.xcol8.xc11.q)=0 v(xa.xmac.xcol9.xc11.q)=0 v(xa.xmac.xcol10.xc11.q)=0 v(xa.xmac.xcol11.xc11.q)=0 v(xa.xmac.xcol12.xc11.q)=0 v(xa.xmac.xcol13.xc11.q)=0 v(xa.xmac.xcol14.xc11.q)=0 v(xa.xmac.xcol15.xc11.q)=0
.ic v(xa.xmac.xs0.xcol.xc12.q)=0 v(xa.xmac.xcol1.xc12.q)=0 v(xa.xmac.xcol2.xc12.q)=0 v(xa.xmac.xcol3.xc12.q)=0 v(xa.xmac.xcol4.xc12.q)=0 v(xa.xmac.xcol5.xc12.q)=0 v(xa.xmac.xcol6.xc12.q)=0 v(xa.xmac.xcol7.xc12.q)=0 v(xa.xmac.xcol8.xc12.q)=0 v(xa.xmac.xcol9.xc12.q)=0 v(xa.xmac.xcol10.xc12.q)=0 v(xa.xmac.xcol11.xc12.q)=0 v(xa.xmac.xcol12.xc12.q)=0 v(xa.xmac.xcol13.xc12.q)=0 v(xa.xmac.xcol14.xc12.q)=0 v(xa.xmac.xcol15.xc12.q)=0
.ic v(xa.xmac.xs0.xcol.xc13.q)=0 v(xa.xmac.xcol1.xc13.q)=0 v(xa.xmac.xcol2.xc13.q)=0 v(xa.xmac.xcol3.xc13.q)=0 v(xa.xmac.xcol4.xc13.q)=0 v(xa.xmac.xcol5.xc13.q)=0 v(xa.xmac.xcol6.xc13.q)=0 v(xa.xmac.xcol7.xc13.q)=0 v(xa.xmac.xcol8.xc13.q)=0 v(xa.xmac.xcol9.xc13.q)=0 v(xa.xmac.xcol10.xc13.q)=0 v(xa.xmac.xcol11.xc13.q)=0 v(xa.xmac.xcol12.xc13.q)=0 v(xa.xmac.xcol13.xc13.q)=0 v(xa.xmac.xcol14.xc13.q)=0 v(xa.xmac.xcol15.xc13.q)=0
.ic v(xa.xmac.xs0.xcol.xc14.q)=0 v(xa.xmac.xcol1.xc14.q)=0 v(xa.xmac.xcol2.xc14.q)=0 v(xa.xmac.xcol3.xc14.q)=0 v(xa.xmac.xcol4.xc14.q)=0 v(xa.xmac.xcol5.xc14.q)=0 v(xa.xmac.xcol6.xc14.q)=0 v(xa.xmac.xcol7.xc14.q)=0 v(xa.xmac.xcol8.xc14.q)=0 v(xa.xmac.xcol9.xc14.q)=0 v(xa.xmac.xcol10.xc14.q)=0 v(xa.xmac.xcol11.xc14.q)=0 v(xa.xmac.xcol12.xc14.q)=0 v(xa.xmac.xcol13.xc14.q)=0 v(xa.xmac.xcol14.xc14.q)=0 v(xa.xmac.xcol15.xc14.q)=0
.ic v(xa.xmac.xs0.xcol.xc15.q)=0 v(xa.xmac.xcol1.xc15.q)=0 v(xa.xmac.xcol2.xc15.q)=0 v(xa.xmac.xcol3.xc15.q)=0 v(xa.xmac.xcol4.xc15.q)=0 v(xa.xmac.xcol5.xc15.q)=0 v(xa.xmac.xcol6.xc15.q)=0 v(xa.xmac.xcol7.xc15.q)=0 v(xa.xmac.xcol8.xc15.q)=0 v(xa.xmac.xcol9.xc15.q)=0 v(xa.xmac.xcol10.xc15.q)=0 v(xa.xmac.xcol11.xc15.q)=0 v(xa.xmac.xcol12.xc15.q)=0 v(xa.xmac.xcol13.xc15.q)=0 v(xa.xmac.xcol14.xc15.q)=0 v(xa.xmac.xcol15.xc15.q)=0
.ic v(xa.xmac.xs0.xcol.xsa.srq)=0 v(xa.xmac.xs0.xcol.xsa.srqb)={vdd}
.ic v(xa.xmac.xcol1.xsa.srq)=0 v(xa.xmac.xcol1.xsa.srqb)={vdd}
.ic v(xa.xmac.xcol2.xsa.srq)=0 v(xa.xmac.xcol2.xsa.srqb)={vdd}
.ic v(xa.xmac.xcol3.xsa.srq)=0 v(xa.xmac.xcol3.xsa.srqb)={vdd}
.ic v(xa.xmac.xcol4.xsa.srq)=0 v(xa.xmac.xcol4.xsa.srqb)={vdd}
.ic v(xa.xmac.xcol5.xsa.srq)=0 v(xa.xmac.xcol5.xsa.srqb)={vdd}
.ic v(xa.xmac.xcol6.xsa.srq)=0 v(xa.xmac.xcol6.xsa.srqb)={vdd}
.ic v(xa.xmac.xcol7.xsa.srq)=0 v(xa.xmac.xcol7.xsa.srqb)={vdd}
.ic v(xa.xmac.xcol8.xsa.srq)=0 v(xa.xmac.xcol8.xsa.srqb)={vdd}
.ic v(xa.xmac.xcol9.xsa.srq)=0 v(xa.xmac.xcol9.xsa.srqb)={vdd}
.ic v(xa.xmac.xcol10.xsa.srq)=0 v(xa.xmac.xcol10.xsa.srqb)={vdd}
.ic v(xa.xmac.xcol11.xsa.srq)=0 v(xa.xmac.xcol11.xsa.srqb)={vdd}
.ic v(xa.xmac.xcol12.xsa.srq)=0 v(xa.xmac.xcol12.xsa.srqb)={vdd}
.ic v(xa.xmac.xcol13.xsa.srq)=0 v(xa.xmac.xcol13.xsa.srqb)={vdd}
.ic v(xa.xmac.xcol14.xsa.srq)=0 v(xa.xmac.xcol14.xsa.srqb)={vdd}
.ic v(xa.xmac.xcol15.xsa.srq)=0 v(xa.xmac.xcol15.xsa.srqb)={vdd}
.ic v(xb.xmac.xs0.xcol.xc0.q)={vdd} v(xb.xmac.xcol1.xc0.q)={vdd} v(xb.xmac.xcol2.xc0.q)={vdd} v(xb.xmac.xcol3.xc0.q)={vdd} v(xb.xmac.xcol4.xc0.q)={vdd} v(xb.xmac.xcol5.xc0.q)={vdd} v(xb.xmac.xcol6.xc0.q)={vdd} v(xb.xmac.xcol7.xc0.q)={vdd} v(xb.xmac.xcol8.xc0.q)={vdd} v(xb.xmac.xcol9.xc0.q)={vdd} v(xb.xmac.xcol10.xc0.q)={vdd} v(xb.xmac.xcol11.xc0.q)={vdd} v(xb.xmac.xcol12.xc0.q)={vdd} v(xb.xmac.xcol13.xc0.q)={vdd} v(xb.xmac.xcol14.xc0.q)={vdd} v(xb.xmac.xcol15.xc0.q)={vdd}
.ic v(xb.xmac.xs0.xcol.xc1.q)={vdd} v(xb.xmac.xcol1.xc1.q)={vdd} v(xb.xmac.xcol2.xc1.q)={vdd} v(xb.xmac.xcol3.xc1.q)={vdd} v(xb.xmac.xcol4.xc1.q)={vdd} v(xb.xmac.xcol5.xc1.q)={vdd} v(xb.xmac.xcol6.xc1.q)={vdd} v(xb.xmac.xcol7.xc1.q)={vdd} v(xb.xmac.xcol8.xc1.q)={vdd} v(xb.xmac.xcol9.xc1.q)={vdd} v(xb.xmac.xcol10.xc1.q)={vdd} v(xb.xmac.xcol11.xc1.q)={vdd} v(xb.xmac.xcol12.xc1.q)={vdd} v(xb.xmac.xcol13.xc1.q)={vdd} v(xb.xmac.xcol14.xc1.q)={vdd} v(xb.xmac.xcol15.xc1.q)={vdd}
.ic v(xb.xmac.xs0.xcol.xc2.q)={vdd} v(xb.xmac.xcol1.xc2.q)={vdd} v(xb.xmac.xcol2.xc2.q)={vdd} v(xb.xmac.xcol3.xc2.q)={vdd} v(xb.xmac.xcol4.xc2.q)={vdd} v(xb.xmac.xcol5.xc2.q)={vdd} v(xb.xmac.xcol6.xc2.q)={vdd} v(xb.xmac.xcol7.xc2.q)={vdd} v(xb.xmac.xcol8.xc2.q)={vdd} v(xb.xmac.xcol9.xc2.q)={vdd} v(xb.xmac.xcol10.xc2.q)={vdd} v(xb.xmac.xcol11.xc2.q)={vdd} v(xb.xmac.xcol12.xc2.q)={vdd} v(xb.xmac.xcol13.xc2.q)={vdd} v(xb.xmac.xcol14.xc2.q)={vdd} v(xb.xmac.xcol15.xc2.q)={vdd}
.ic v(xb.xmac.xs0.xcol.xc3.q)={vdd} v(xb.xmac.xcol1.xc3.q)={vdd} v(xb.xmac.xcol2.xc3.q)={vdd} v(xb.xmac.xcol3.xc3.q)={vdd} v(xb.xmac.xcol4.xc3.q)={vdd} v(xb.xmac.xcol5.xc3.q)={vdd} v(xb.xmac.xcol6.xc3.q)={vdd} v(xb.xmac.xcol7.xc3.q)={vdd} v(xb.xmac.xcol8.xc3.q)={vdd} v(xb.xmac.xcol9.xc3.q)={vdd} v(xb.xmac.xcol10.xc3.q)={vdd} v(xb.xmac.xcol11.xc3.q)={vdd} v(xb.xmac.xcol12.xc3.q)={vdd} v(xb.xmac.xcol13.xc3.q)={vdd} v(xb.xmac.xcol14.xc3.q)={vdd} v(xb.xmac.xcol15.xc3.q)={vdd}
.ic v(xb.xmac.xs0.xcol.xc4.q)={vdd} v(xb.xmac.xcol1.xc4.q)={vdd} v(xb.xmac.xcol2.xc4.q)={vdd} v(xb.xmac.xcol3.xc4.q)={vdd} v(xb.xmac.xcol4.xc4.q)={vdd} v(xb.xmac.xcol5.xc4.q)={vdd} v(xb.xmac.xcol6.xc4.q)={vdd} v(xb.xmac.xcol7.xc4.q)={vdd} v(xb.xmac.xcol8.xc4.q)={vdd} v(xb.xmac.xcol9.xc4.q)={vdd} v(xb.xmac.xcol10.xc4.q)={vdd} v(xb.xmac.xcol11.xc4.q)={vdd} v(xb.xmac.xcol12.xc4.q)={vdd} v(xb.xmac.xcol13.xc4.q)={vdd} v(xb.xmac.xcol14.xc4.q)={vdd} v(xb.xmac.xcol15.xc4.q)={vdd}
.ic v(xb.xmac.xs0.xcol.xc5.q)={vdd} v(xb.xmac.xcol1.xc5.q)={vdd} v(xb.xmac.xcol2.xc5.q)={vdd} v(xb.xmac.xcol3.xc5.q)={vdd} v(xb.xmac.xcol4.xc5.q)={vdd} v(xb.xmac.xcol5.xc5.q)={vdd} v(xb.xmac.xcol6.xc5.q)={vdd} v(xb.xmac.xcol7.xc5.q)={vdd} v(xb.xmac.xcol8.xc5.q)={vdd} v(xb.xmac.xcol9.xc5.q)={vdd} v(xb.xmac.xcol10.xc5.q)={vdd} v(xb.xmac.xcol11.xc5.q)={vdd} v(xb.xmac.xcol12.xc5.q)={vdd} v(xb.xmac.xcol13.xc5.q)={vdd} v(xb.xmac.xcol14.xc5.q)={vdd} v(xb.xmac.xcol15.xc5.q)={vdd}
.ic v(xb.xmac.xs0.xcol.xc6.q)={vdd} v(xb.xmac.xcol1.xc6.q)={vdd} v(xb.xmac.xcol2.xc6.q)={vdd} v(xb.xmac.xcol3.xc6.q)={vdd} v(xb.xmac.xcol4.xc6.q)={vdd} v(xb.xmac.xcol5.xc6.q)={vdd} v(xb.xmac.xcol6.xc6.q)={vdd} v(xb.xmac.xcol7.xc6.q)={vdd} v(xb.xmac.xcol8.xc6.q)={vdd} v(xb.xmac.xcol9.xc6.q)={vdd} v(xb.xmac.xcol10.xc6.q)={vdd} v(xb.xmac.xcol11.xc6.q)={vdd} v(xb.xmac.xcol12.xc6.q)={vdd} v(xb.xmac.xcol13.xc6.q)={vdd} v(xb.xmac.xcol14.xc6.q)={vdd} v(xb.xmac.xcol15.xc6.q)={vdd}
.ic v(xb.xmac.xs0.xcol.xc7.q)={vdd} v(xb.xmac.xcol1.xc7.q)={vdd} v(xb.xmac.xcol2.xc7.q)={vdd} v(xb.xmac.xcol3.xc7.q)={vdd} v(xb.xmac.xcol4.xc7.q)={vdd} v(xb.xmac.xcol5.xc7.q)={vdd} v(xb.xmac.xcol6.xc7.q)={vdd} v(xb.xmac.xcol7.xc7.q)={vdd} v(xb.xmac.xcol8.xc7.q)={vdd} v(xb.xmac.xcol9.xc7.q)={vdd} v(xb.xmac.xcol10.xc7.q)={vdd} v(xb.xmac.xcol11.xc7.q)={vdd} v(xb.xmac.xcol12.xc7.q)={vdd} v(xb.xmac.xcol13.xc7.q)={vdd} v(xb.xmac.xcol14.xc7.q)={vdd} v(xb.xmac.xcol15.xc7.q)={vdd}
.ic v(xb.xmac.xs0.xcol.xc8.q)={vdd} v(xb.xmac.xcol1.xc8.q)={vdd} v(xb.xmac.xcol2.xc8.q)={vdd} v(xb.xmac.xcol3.xc8.q)={vdd} v(xb.xmac.xcol4.xc8.q)={vdd} v(xb.xmac.xcol5.xc8.q)={vdd} v(xb.xmac.xcol6.xc8.q)={vdd} v(xb.xmac.xcol7.xc8.q)={vdd} v(xb.xmac.xcol8.xc8.q)={vdd} v(xb.xmac.xcol9.xc8.q)={vdd} v(xb.xmac.xcol10.xc8.q)={vdd} v(xb.xmac.xcol11.xc8.q)={vdd} v(xb.xmac.xcol12.xc8.q)={vdd} v(xb.xmac.xcol13.xc8.q)={vdd} v(xb.xmac.xcol14.xc8.q)={vdd} v(xb.xmac.xcol15.xc8.q)={vdd}
.ic v(xb.xmac.xs0.xcol.xc9.q)={vdd} v(xb.xmac.xcol1.xc9.q)={vdd} v(xb.xmac.xcol2.xc9.q)={vdd} v(xb.xmac.xcol3.xc9.q)={vdd} v(xb.xmac.xcol4.xc9.q)={vdd} v(xb.xmac.xcol5.xc9.q)={vdd} v(xb.xmac.xcol6.xc9.q)={vdd} v(xb.xmac.xcol7.xc9.q)={vdd} v(xb.xmac.xcol8.xc9.q)={vdd} v(xb.xmac.xcol9.xc9.q)={vdd} v(xb.xmac.xcol10.xc9.q)={vdd} v(xb.xmac.xcol11.xc9.q)={vdd} v(xb.xmac.xcol12.xc9.q)={vdd} v(xb.xmac.xcol13.xc9.q)={vdd} v(xb.xmac.xcol14.xc9.q)={vdd} v(xb.xmac.xcol15.xc9.q)={vdd}
.ic v(xb.xmac.xs0.xcol.xc10.q)={vdd} v(xb.xmac.xcol1.xc10.q)={vdd} v(xb.xmac.xcol2.xc10.q)={vdd} v(xb.xmac.xcol3.xc10.q)={vdd} v(xb.xmac.xcol4.xc10.q)={vdd} v(xb.xmac.xcol5.xc10.q)={vdd} v(xb.xmac.xcol6.xc10.q)={vdd} v(xb.xmac.xcol7.xc10.q)={vdd} v(xb.xmac.xcol8.xc10.q)={vdd} v(xb.xmac.xcol9.xc10.q)={vdd} v(xb.xmac.xcol10.xc10.q)={vdd} v(xb.xmac.xcol11.xc10.q)={vdd} v(xb.xmac.xcol12.xc10.q)={vdd} v(xb.xmac.xcol13.xc10.q)={vdd} v(xb.xmac.xcol14.xc10.q)={vdd} v(xb.xmac.xcol15.xc10.q)={vdd}
.ic v(xb.xmac.xs0.xcol.xc11.q)={vdd} v(xb.xmac.xcol1.xc11.q)={vdd} v(xb.xmac.xcol2.xc11.q)={vdd} v(xb.xmac.xcol3.xc11.q)={vdd} v(xb.xmac.xcol4.xc11.q)={vdd} v(xb.xmac.xcol5.xc11.q)={vdd} v(xb.xmac.xcol6.xc11.q)={vdd} v(xb.xmac.xcol7.xc11.q)={vdd} v(xb.xmac.xcol8.xc11.q)={vdd} v(xb.xmac.xcol9.xc11.q)={vdd} v(xb.xmac.xcol10.xc11.q)={vdd} v(xb.xmac.xcol11.xc11.q)={vdd} v(xb.xmac.xcol12.xc11.q)={vdd} v(xb.xmac.xcol13.xc11.q)={vdd} v(xb.xmac.xcol14.xc11.q)={vdd} v(xb.xmac.xcol15.xc11.q)={vdd}
.ic v(xb.xmac.xs0.xcol.xc12.q)={vdd} v(xb.xmac.xcol1.xc12.q)={vdd} v(xb.xmac.xcol2.xc12.q)={vdd} v(xb.xmac.xcol3.xc12.q)={vdd} v(xb.xmac.xcol4.xc12.q)={vdd} v(xb.xmac.xcol5.xc12.q)={vdd} v(xb.xmac.xcol6.xc12.q)={vdd} v(xb.xmac.xcol7.xc12.q)={vdd} v(xb.xmac.xcol8.xc12.q)={vdd} v(xb.xmac.xcol9.xc12.q)={vdd} v(xb.xmac.xcol10.xc12.q)={vdd} v(xb.xmac.xcol11.xc12.q)={vdd} v(xb.xmac.xcol12.xc12.q)={vdd} v(xb.xmac.xcol13.xc12.q)={vdd} v(xb.xmac.xcol14.xc12.q)={vdd} v(xb.xmac.xcol15.xc12.q)={vdd}
.ic v(xb.xmac.xs0.xcol.xc13.q)={vdd} v(xb.xmac.xcol1.xc13.q)={vdd} v(xb.xmac.xcol2.xc13.q)={vdd} v(xb.xmac.xcol3.xc13.q)={vdd} v(xb.xmac.xcol4.xc13.q)={vdd} v(xb.xmac.xcol5.xc13.q)={vdd} v(xb.xmac.xcol6.xc13.q)={vdd} v(xb.xmac.xcol7.xc13.q)={vdd} v(xb.xmac.xcol8.xc13.q)={vdd} v(xb.xmac.xcol9.xc13.q)={vdd} v(xb.xmac.xcol10.xc13.q)={vdd} v(xb.xmac.xcol11.xc13.q)={vdd} v(xb.xmac.xcol12.xc13.q)={vdd} v(xb.xmac.xcol13.xc13.q)={vdd} v(xb.xmac.xcol14.xc13.q)={vdd} v(xb.xmac.xcol15.xc13.q)={vdd}
.ic v(xb.xmac.xs0.xcol.xc14.q)={vdd} v(xb.xmac.xcol1.xc14.q)={vdd} v(xb.xmac.xcol2.xc14.q)={vdd} v(xb.xmac.xcol3.xc14.q)={vdd} v(xb.xmac.xcol4.xc14.q)={vdd} v(xb.xmac.xcol5.xc14.q)={vdd} v(xb.xmac.xcol6.xc14.q)={vdd} v(xb.xmac.xcol7.xc14.q)={vdd} v(xb.xmac.xcol8.xc14.q)={vdd} v(xb.xmac.xcol9.xc14.q)={vdd} v(xb.xmac.xcol10.xc14.q)={vdd} v(xb.xmac.xcol11.xc14.q)={vdd} v(xb.xmac.xcol12.xc14.q)={vdd} v(xb.xmac.xcol13.xc14.q)={vdd} v(xb.xmac.xcol14.xc14.q)={vdd} v(xb.xmac.xcol15.xc14.q)={vdd}
.ic v(xb.xmac.xs0.xcol.xc15.q)={vdd} v(xb.xmac.xcol1.xc15.q)={vdd} v(xb.xmac.xcol2.xc15.q)={vdd} v(xb.xmac.xcol3.xc15.q)={vdd} v(xb.xmac.xcol4.xc15.q)={vdd} v(xb.xmac.xcol5.xc15.q)={vdd} v(xb.xmac.xcol6.xc15.q)={vdd} v(xb.xmac.xcol7.xc15.q)={vdd} v(xb.xmac.xcol8.xc15.q)={vdd} v(xb.xmac.xcol9.xc15.q)={vdd} v(xb.xmac.xcol10.xc15.q)={vdd} v(xb.xmac.xcol11.xc15.q)={vdd} v(xb.xmac.xcol12.xc15.q)={vdd} v(xb.xmac.xcol13.xc15.q)={vdd} v(xb.xmac.xcol14.xc15.q)={vdd} v(xb.xmac.xcol15.xc15.q)={vdd}
.ic v(xb.xmac.xs0.xcol.xsa.srq)=0 v(xb.xmac.xs0.xcol.xsa.srqb)={vdd}
.ic v(xb.xmac.xcol1.xsa.srq)=0 v(xb.xmac.xcol1.xsa.srqb)={vdd}
.ic v(xb.xmac.xcol2.xsa.srq)=0 v(xb.xmac.xcol2.xsa.srqb)={vdd}
.ic v(xb.xmac.xcol3.xsa.srq)=0 v(xb.xmac.xcol3.xsa.srqb)={vdd}
.ic v(xb.xmac.xcol4.xsa.srq)=0 v(xb.xmac.xcol4.xsa.srqb)={vdd}
.ic v(xb.xmac.xcol5.xsa.srq)=0 v(xb.xmac.xcol5.xsa.srqb)={vdd}
.ic v(xb.xmac.xcol6.xsa.srq)=0 v(xb.xmac.xcol6.xsa.srqb)={vdd}
.ic v(xb.xmac.xcol7.xsa.srq)=0 v(xb.xmac.xcol7.xsa.srqb)={vdd}
.ic v(xb.xmac.xcol8.xsa.srq)=0 v(xb.xmac.xcol8.xsa.srqb)={vdd}
.ic v(xb.xmac.xcol9.xsa.srq)=0 v(xb.xmac.xcol9.xsa.srqb)={vdd}
.ic v(xb.xmac.xcol10.xsa.srq)=0 v(xb.xmac.xcol10.xsa.srqb)={vdd}
.ic v(xb.xmac.xcol11.xsa.srq)=0 v(xb.xmac.xcol11.xsa.srqb)={vdd}
.ic v(xb.xmac.xcol12.xsa.srq)=0 v(xb.xmac.xcol12.xsa.srqb)={vdd}
.ic v(xb.xmac.xcol13.xsa.srq)=0 v(xb.xmac.xcol13.xsa.srqb)={vdd}
.ic v(xb.xmac.xcol14.xsa.srq)=0 v(xb.xmac.xcol14.xsa.srqb)={vdd}
.ic v(xb.xmac.xcol15.xsa.srq)=0 v(xb.xmac.xcol15.xsa.srqb)={vdd}

.tran 0.25n 45.0n 0 0.25n

.control
set wr_singlescale
set wr_vecnames
save i(vdda) i(vdd) i(vdda_b) i(vdd_b) v(vdd) v(xa.xmac.xs0.xcol.xc0.q) v(xa.xmac.xcol15.xc0.q) v(xa.xmac.xs0.xcol.xc15.q) v(xa.xmac.xcol15.xc15.q) v(xb.xmac.xs0.xcol.xc0.q) v(xb.xmac.xcol15.xc0.q) v(xb.xmac.xs0.xcol.xc15.q) v(xb.xmac.xcol15.xc15.q)
run
rusage all
wrdata wave.txt i(vdda) i(vdd) i(vdda_b) i(vdd_b)

* A failed operating point drops the initial conditions, so check the corner cells.
let sum_a = (v(xa.xmac.xs0.xcol.xc0.q)[0] + v(xa.xmac.xcol15.xc0.q)[0] + v(xa.xmac.xs0.xcol.xc15.q)[0] + v(xa.xmac.xcol15.xc15.q)[0]) / v(vdd)[0]
let sum_b = (v(xb.xmac.xs0.xcol.xc0.q)[0] + v(xb.xmac.xcol15.xc0.q)[0] + v(xb.xmac.xs0.xcol.xc15.q)[0] + v(xb.xmac.xcol15.xc15.q)[0]) / v(vdd)[0]
if sum_a > 0.4 or sum_b < 3.6
  echo "error: the cells did not start from their initial conditions"
  quit 1
end
.endc
.end
