HELDA power: a read and a write every cycle at 80 MHz, toggling data
.include spice/helda_refcolumn.sp
.include spice/helda_column.sp
.include spice/helda_slice.sp
.include spice/helda_macro.sp
.include spice/helda_top.sp

* supplies
VDDA vdda 0 {vdd}
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* clock, reset and inputs through the source resistance
VCLK clk_src 0 pwl(0 0 5.000n 0 5.100n {vdd} 10.000n {vdd} 10.100n 0 17.500n 0 17.600n {vdd} 22.500n {vdd} 22.600n 0 30.000n 0 30.100n {vdd} 35.000n {vdd} 35.100n 0 42.500n 0 42.600n {vdd} 47.500n {vdd} 47.600n 0 55.000n 0 55.100n {vdd} 60.000n {vdd} 60.100n 0 67.500n 0 67.600n {vdd} 72.500n {vdd} 72.600n 0 80.000n 0 80.100n {vdd} 85.000n {vdd} 85.100n 0 92.500n 0 92.600n {vdd} 97.500n {vdd} 97.600n 0 105.000n 0 105.100n {vdd} 110.000n {vdd} 110.100n 0)
RCLK clk_src clk 1k
VRST rst_n_src 0 pwl(0 0 1.000n 0 1.100n {vdd})
RRST rst_n_src rst_n 1k
Vren ren_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rren ren_src ren 1k
Vwen wen_src 0 pwl(0 0 0.500n 0 0.600n {vdd})
Rwen wen_src wen 1k
Vraddr0 raddr0_src 0 pwl(0 0 6.000n 0 6.100n {vdd} 18.500n {vdd} 18.600n 0 31.000n 0 31.100n {vdd} 43.500n {vdd} 43.600n 0 56.000n 0 56.100n {vdd} 68.500n {vdd} 68.600n 0 81.000n 0 81.100n {vdd} 93.500n {vdd} 93.600n 0)
Rraddr0 raddr0_src raddr0 1k
Vraddr1 raddr1_src 0 pwl(0 0 18.500n 0 18.600n {vdd} 43.500n {vdd} 43.600n 0 68.500n 0 68.600n {vdd} 93.500n {vdd} 93.600n 0)
Rraddr1 raddr1_src raddr1 1k
Vraddr2 raddr2_src 0 pwl(0 0 43.500n 0 43.600n {vdd} 93.500n {vdd} 93.600n 0)
Rraddr2 raddr2_src raddr2 1k
Vraddr3 raddr3_src 0 pwl(0 0 93.500n 0 93.600n {vdd})
Rraddr3 raddr3_src raddr3 1k
Vwaddr0 waddr0_src 0 pwl(0 0 6.000n 0 6.100n {vdd} 18.500n {vdd} 18.600n 0 31.000n 0 31.100n {vdd} 43.500n {vdd} 43.600n 0 56.000n 0 56.100n {vdd} 68.500n {vdd} 68.600n 0 81.000n 0 81.100n {vdd} 93.500n {vdd} 93.600n 0)
Rwaddr0 waddr0_src waddr0 1k
Vwaddr1 waddr1_src 0 pwl(0 0 18.500n 0 18.600n {vdd} 43.500n {vdd} 43.600n 0 68.500n 0 68.600n {vdd} 93.500n {vdd} 93.600n 0)
Rwaddr1 waddr1_src waddr1 1k
Vwaddr2 waddr2_src 0 pwl(0 0 43.500n 0 43.600n {vdd} 93.500n {vdd} 93.600n 0)
Rwaddr2 waddr2_src waddr2 1k
Vwaddr3 waddr3_src 0 pwl(0 0 0.500n 0 0.600n {vdd} 93.500n {vdd} 93.600n 0)
Rwaddr3 waddr3_src waddr3 1k
Vwdata0 wdata0_src 0 pwl(0 0 0.500n 0 0.600n {vdd} 6.000n {vdd} 6.100n 0 18.500n 0 18.600n {vdd} 31.000n {vdd} 31.100n 0 43.500n 0 43.600n {vdd} 56.000n {vdd} 56.100n 0 68.500n 0 68.600n {vdd} 81.000n {vdd} 81.100n 0 93.500n 0 93.600n {vdd})
Rwdata0 wdata0_src wdata0 1k
Vwdata1 wdata1_src 0 pwl(0 0 0.500n 0 0.600n {vdd} 6.000n {vdd} 6.100n 0 18.500n 0 18.600n {vdd} 31.000n {vdd} 31.100n 0 43.500n 0 43.600n {vdd} 56.000n {vdd} 56.100n 0 68.500n 0 68.600n {vdd} 81.000n {vdd} 81.100n 0 93.500n 0 93.600n {vdd})
Rwdata1 wdata1_src wdata1 1k
Vwdata2 wdata2_src 0 pwl(0 0 0.500n 0 0.600n {vdd} 6.000n {vdd} 6.100n 0 18.500n 0 18.600n {vdd} 31.000n {vdd} 31.100n 0 43.500n 0 43.600n {vdd} 56.000n {vdd} 56.100n 0 68.500n 0 68.600n {vdd} 81.000n {vdd} 81.100n 0 93.500n 0 93.600n {vdd})
Rwdata2 wdata2_src wdata2 1k
Vwdata3 wdata3_src 0 pwl(0 0 0.500n 0 0.600n {vdd} 6.000n {vdd} 6.100n 0 18.500n 0 18.600n {vdd} 31.000n {vdd} 31.100n 0 43.500n 0 43.600n {vdd} 56.000n {vdd} 56.100n 0 68.500n 0 68.600n {vdd} 81.000n {vdd} 81.100n 0 93.500n 0 93.600n {vdd})
Rwdata3 wdata3_src wdata3 1k
Vwdata4 wdata4_src 0 pwl(0 0 0.500n 0 0.600n {vdd} 6.000n {vdd} 6.100n 0 18.500n 0 18.600n {vdd} 31.000n {vdd} 31.100n 0 43.500n 0 43.600n {vdd} 56.000n {vdd} 56.100n 0 68.500n 0 68.600n {vdd} 81.000n {vdd} 81.100n 0 93.500n 0 93.600n {vdd})
Rwdata4 wdata4_src wdata4 1k
Vwdata5 wdata5_src 0 pwl(0 0 0.500n 0 0.600n {vdd} 6.000n {vdd} 6.100n 0 18.500n 0 18.600n {vdd} 31.000n {vdd} 31.100n 0 43.500n 0 43.600n {vdd} 56.000n {vdd} 56.100n 0 68.500n 0 68.600n {vdd} 81.000n {vdd} 81.100n 0 93.500n 0 93.600n {vdd})
Rwdata5 wdata5_src wdata5 1k
Vwdata6 wdata6_src 0 pwl(0 0 0.500n 0 0.600n {vdd} 6.000n {vdd} 6.100n 0 18.500n 0 18.600n {vdd} 31.000n {vdd} 31.100n 0 43.500n 0 43.600n {vdd} 56.000n {vdd} 56.100n 0 68.500n 0 68.600n {vdd} 81.000n {vdd} 81.100n 0 93.500n 0 93.600n {vdd})
Rwdata6 wdata6_src wdata6 1k
Vwdata7 wdata7_src 0 pwl(0 0 0.500n 0 0.600n {vdd} 6.000n {vdd} 6.100n 0 18.500n 0 18.600n {vdd} 31.000n {vdd} 31.100n 0 43.500n 0 43.600n {vdd} 56.000n {vdd} 56.100n 0 68.500n 0 68.600n {vdd} 81.000n {vdd} 81.100n 0 93.500n 0 93.600n {vdd})
Rwdata7 wdata7_src wdata7 1k
Vwdata8 wdata8_src 0 pwl(0 0 0.500n 0 0.600n {vdd} 6.000n {vdd} 6.100n 0 18.500n 0 18.600n {vdd} 31.000n {vdd} 31.100n 0 43.500n 0 43.600n {vdd} 56.000n {vdd} 56.100n 0 68.500n 0 68.600n {vdd} 81.000n {vdd} 81.100n 0 93.500n 0 93.600n {vdd})
Rwdata8 wdata8_src wdata8 1k
Vwdata9 wdata9_src 0 pwl(0 0 0.500n 0 0.600n {vdd} 6.000n {vdd} 6.100n 0 18.500n 0 18.600n {vdd} 31.000n {vdd} 31.100n 0 43.500n 0 43.600n {vdd} 56.000n {vdd} 56.100n 0 68.500n 0 68.600n {vdd} 81.000n {vdd} 81.100n 0 93.500n 0 93.600n {vdd})
Rwdata9 wdata9_src wdata9 1k
Vwdata10 wdata10_src 0 pwl(0 0 0.500n 0 0.600n {vdd} 6.000n {vdd} 6.100n 0 18.500n 0 18.600n {vdd} 31.000n {vdd} 31.100n 0 43.500n 0 43.600n {vdd} 56.000n {vdd} 56.100n 0 68.500n 0 68.600n {vdd} 81.000n {vdd} 81.100n 0 93.500n 0 93.600n {vdd})
Rwdata10 wdata10_src wdata10 1k
Vwdata11 wdata11_src 0 pwl(0 0 0.500n 0 0.600n {vdd} 6.000n {vdd} 6.100n 0 18.500n 0 18.600n {vdd} 31.000n {vdd} 31.100n 0 43.500n 0 43.600n {vdd} 56.000n {vdd} 56.100n 0 68.500n 0 68.600n {vdd} 81.000n {vdd} 81.100n 0 93.500n 0 93.600n {vdd})
Rwdata11 wdata11_src wdata11 1k
Vwdata12 wdata12_src 0 pwl(0 0 0.500n 0 0.600n {vdd} 6.000n {vdd} 6.100n 0 18.500n 0 18.600n {vdd} 31.000n {vdd} 31.100n 0 43.500n 0 43.600n {vdd} 56.000n {vdd} 56.100n 0 68.500n 0 68.600n {vdd} 81.000n {vdd} 81.100n 0 93.500n 0 93.600n {vdd})
Rwdata12 wdata12_src wdata12 1k
Vwdata13 wdata13_src 0 pwl(0 0 0.500n 0 0.600n {vdd} 6.000n {vdd} 6.100n 0 18.500n 0 18.600n {vdd} 31.000n {vdd} 31.100n 0 43.500n 0 43.600n {vdd} 56.000n {vdd} 56.100n 0 68.500n 0 68.600n {vdd} 81.000n {vdd} 81.100n 0 93.500n 0 93.600n {vdd})
Rwdata13 wdata13_src wdata13 1k
Vwdata14 wdata14_src 0 pwl(0 0 0.500n 0 0.600n {vdd} 6.000n {vdd} 6.100n 0 18.500n 0 18.600n {vdd} 31.000n {vdd} 31.100n 0 43.500n 0 43.600n {vdd} 56.000n {vdd} 56.100n 0 68.500n 0 68.600n {vdd} 81.000n {vdd} 81.100n 0 93.500n 0 93.600n {vdd})
Rwdata14 wdata14_src wdata14 1k
Vwdata15 wdata15_src 0 pwl(0 0 0.500n 0 0.600n {vdd} 6.000n {vdd} 6.100n 0 18.500n 0 18.600n {vdd} 31.000n {vdd} 31.100n 0 43.500n 0 43.600n {vdd} 56.000n {vdd} 56.100n 0 68.500n 0 68.600n {vdd} 81.000n {vdd} 81.100n 0 93.500n 0 93.600n {vdd})
Rwdata15 wdata15_src wdata15 1k

* register file with its control
XTOP clk rst_n ren raddr3 raddr2 raddr1 raddr0 wen waddr3 waddr2 waddr1 waddr0 wdata15 wdata14 wdata13 wdata12 wdata11 wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 rdata15 rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 vdda vdd vddl 0 helda_top

* output load
CRD0 rdata0 0 20f
CRD1 rdata1 0 20f
CRD2 rdata2 0 20f
CRD3 rdata3 0 20f
CRD4 rdata4 0 20f
CRD5 rdata5 0 20f
CRD6 rdata6 0 20f
CRD7 rdata7 0 20f
CRD8 rdata8 0 20f
CRD9 rdata9 0 20f
CRD10 rdata10 0 20f
CRD11 rdata11 0 20f
CRD12 rdata12 0 20f
CRD13 rdata13 0 20f
CRD14 rdata14 0 20f
CRD15 rdata15 0 20f

* every word written
.ic v(xtop.xmac.xs0.xcol.xc0.q)={vdd} v(xtop.xmac.xcol1.xc0.q)={vdd} v(xtop.xmac.xcol2.xc0.q)={vdd} v(xtop.xmac.xcol3.xc0.q)={vdd} v(xtop.xmac.xcol4.xc0.q)=0 v(xtop.xmac.xcol5.xc0.q)=0 v(xtop.xmac.xcol6.xc0.q)=0 v(xtop.xmac.xcol7.xc0.q)=0 v(xtop.xmac.xcol8.xc0.q)={vdd} v(xtop.xmac.xcol9.xc0.q)={vdd} v(xtop.xmac.xcol10.xc0.q)={vdd} v(xtop.xmac.xcol11.xc0.q)={vdd} v(xtop.xmac.xcol12.xc0.q)=0 v(xtop.xmac.xcol13.xc0.q)=0 v(xtop.xmac.xcol14.xc0.q)=0 v(xtop.xmac.xcol15.xc0.q)=0
.ic v(xtop.xmac.xs0.xcol.xc1.q)=0 v(xtop.xmac.xcol1.xc1.q)={vdd} v(xtop.xmac.xcol2.xc1.q)={vdd} v(xtop.xmac.xcol3.xc1.q)={vdd} v(xtop.xmac.xcol4.xc1.q)={vdd} v(xtop.xmac.xcol5.xc1.q)=0 v(xtop.xmac.xcol6.xc1.q)=0 v(xtop.xmac.xcol7.xc1.q)=0 v(xtop.xmac.xcol8.xc1.q)=0 v(xtop.xmac.xcol9.xc1.q)={vdd} v(xtop.xmac.xcol10.xc1.q)={vdd} v(xtop.xmac.xcol11.xc1.q)={vdd} v(xtop.xmac.xcol12.xc1.q)={vdd} v(xtop.xmac.xcol13.xc1.q)=0 v(xtop.xmac.xcol14.xc1.q)=0 v(xtop.xmac.xcol15.xc1.q)=0
.ic v(xtop.xmac.xs0.xcol.xc2.q)={vdd} v(xtop.xmac.xcol1.xc2.q)=0 v(xtop.xmac.xcol2.xc2.q)={vdd} v(xtop.xmac.xcol3.xc2.q)={vdd} v(xtop.xmac.xcol4.xc2.q)=0 v(xtop.xmac.xcol5.xc2.q)={vdd} v(xtop.xmac.xcol6.xc2.q)=0 v(xtop.xmac.xcol7.xc2.q)=0 v(xtop.xmac.xcol8.xc2.q)={vdd} v(xtop.xmac.xcol9.xc2.q)=0 v(xtop.xmac.xcol10.xc2.q)={vdd} v(xtop.xmac.xcol11.xc2.q)={vdd} v(xtop.xmac.xcol12.xc2.q)=0 v(xtop.xmac.xcol13.xc2.q)={vdd} v(xtop.xmac.xcol14.xc2.q)=0 v(xtop.xmac.xcol15.xc2.q)=0
.ic v(xtop.xmac.xs0.xcol.xc3.q)=0 v(xtop.xmac.xcol1.xc3.q)=0 v(xtop.xmac.xcol2.xc3.q)={vdd} v(xtop.xmac.xcol3.xc3.q)={vdd} v(xtop.xmac.xcol4.xc3.q)={vdd} v(xtop.xmac.xcol5.xc3.q)={vdd} v(xtop.xmac.xcol6.xc3.q)=0 v(xtop.xmac.xcol7.xc3.q)=0 v(xtop.xmac.xcol8.xc3.q)=0 v(xtop.xmac.xcol9.xc3.q)=0 v(xtop.xmac.xcol10.xc3.q)={vdd} v(xtop.xmac.xcol11.xc3.q)={vdd} v(xtop.xmac.xcol12.xc3.q)={vdd} v(xtop.xmac.xcol13.xc3.q)={vdd} v(xtop.xmac.xcol14.xc3.q)=0 v(xtop.xmac.xcol15.xc3.q)=0
.ic v(xtop.xmac.xs0.xcol.xc4.q)={vdd} v(xtop.xmac.xcol1.xc4.q)={vdd} v(xtop.xmac.xcol2.xc4.q)=0 v(xtop.xmac.xcol3.xc4.q)={vdd} v(xtop.xmac.xcol4.xc4.q)=0 v(xtop.xmac.xcol5.xc4.q)=0 v(xtop.xmac.xcol6.xc4.q)={vdd} v(xtop.xmac.xcol7.xc4.q)=0 v(xtop.xmac.xcol8.xc4.q)={vdd} v(xtop.xmac.xcol9.xc4.q)={vdd} v(xtop.xmac.xcol10.xc4.q)=0 v(xtop.xmac.xcol11.xc4.q)={vdd} v(xtop.xmac.xcol12.xc4.q)=0 v(xtop.xmac.xcol13.xc4.q)=0 v(xtop.xmac.xcol14.xc4.q)={vdd} v(xtop.xmac.xcol15.xc4.q)=0
.ic v(xtop.xmac.xs0.xcol.xc5.q)=0 v(xtop.xmac.xcol1.xc5.q)={vdd} v(xtop.xmac.xcol2.xc5.q)=0 v(xtop.xmac.xcol3.xc5.q)={vdd} v(xtop.xmac.xcol4.xc5.q)={vdd} v(xtop.xmac.xcol5.xc5.q)=0 v(xtop.xmac.xcol6.xc5.q)={vdd} v(xtop.xmac.xcol7.xc5.q)=0 v(xtop.xmac.xcol8.xc5.q)=0 v(xtop.xmac.xcol9.xc5.q)={vdd} v(xtop.xmac.xcol10.xc5.q)=0 v(xtop.xmac.xcol11.xc5.q)={vdd} v(xtop.xmac.xcol12.xc5.q)={vdd} v(xtop.xmac.xcol13.xc5.q)=0 v(xtop.xmac.xcol14.xc5.q)={vdd} v(xtop.xmac.xcol15.xc5.q)=0
.ic v(xtop.xmac.xs0.xcol.xc6.q)={vdd} v(xtop.xmac.xcol1.xc6.q)=0 v(xtop.xmac.xcol2.xc6.q)=0 v(xtop.xmac.xcol3.xc6.q)={vdd} v(xtop.xmac.xcol4.xc6.q)=0 v(xtop.xmac.xcol5.xc6.q)={vdd} v(xtop.xmac.xcol6.xc6.q)={vdd} v(xtop.xmac.xcol7.xc6.q)=0 v(xtop.xmac.xcol8.xc6.q)={vdd} v(xtop.xmac.xcol9.xc6.q)=0 v(xtop.xmac.xcol10.xc6.q)=0 v(xtop.xmac.xcol11.xc6.q)={vdd} v(xtop.xmac.xcol12.xc6.q)=0 v(xtop.xmac.xcol13.xc6.q)={vdd} v(xtop.xmac.xcol14.xc6.q)={vdd} v(xtop.xmac.xcol15.xc6.q)=0
.ic v(xtop.xmac.xs0.xcol.xc7.q)=0 v(xtop.xmac.xcol1.xc7.q)=0 v(xtop.xmac.xcol2.xc7.q)=0 v(xtop.xmac.xcol3.xc7.q)={vdd} v(xtop.xmac.xcol4.xc7.q)={vdd} v(xtop.xmac.xcol5.xc7.q)={vdd} v(xtop.xmac.xcol6.xc7.q)={vdd} v(xtop.xmac.xcol7.xc7.q)=0 v(xtop.xmac.xcol8.xc7.q)=0 v(xtop.xmac.xcol9.xc7.q)=0 v(xtop.xmac.xcol10.xc7.q)=0 v(xtop.xmac.xcol11.xc7.q)={vdd} v(xtop.xmac.xcol12.xc7.q)={vdd} v(xtop.xmac.xcol13.xc7.q)={vdd} v(xtop.xmac.xcol14.xc7.q)={vdd} v(xtop.xmac.xcol15.xc7.q)=0
.ic v(xtop.xmac.xs0.xcol.xc8.q)={vdd} v(xtop.xmac.xcol1.xc8.q)={vdd} v(xtop.xmac.xcol2.xc8.q)={vdd} v(xtop.xmac.xcol3.xc8.q)=0 v(xtop.xmac.xcol4.xc8.q)=0 v(xtop.xmac.xcol5.xc8.q)=0 v(xtop.xmac.xcol6.xc8.q)=0 v(xtop.xmac.xcol7.xc8.q)={vdd} v(xtop.xmac.xcol8.xc8.q)={vdd} v(xtop.xmac.xcol9.xc8.q)={vdd} v(xtop.xmac.xcol10.xc8.q)={vdd} v(xtop.xmac.xcol11.xc8.q)=0 v(xtop.xmac.xcol12.xc8.q)=0 v(xtop.xmac.xcol13.xc8.q)=0 v(xtop.xmac.xcol14.xc8.q)=0 v(xtop.xmac.xcol15.xc8.q)={vdd}
.ic v(xtop.xmac.xs0.xcol.xc9.q)=0 v(xtop.xmac.xcol1.xc9.q)={vdd} v(xtop.xmac.xcol2.xc9.q)={vdd} v(xtop.xmac.xcol3.xc9.q)=0 v(xtop.xmac.xcol4.xc9.q)={vdd} v(xtop.xmac.xcol5.xc9.q)=0 v(xtop.xmac.xcol6.xc9.q)=0 v(xtop.xmac.xcol7.xc9.q)={vdd} v(xtop.xmac.xcol8.xc9.q)=0 v(xtop.xmac.xcol9.xc9.q)={vdd} v(xtop.xmac.xcol10.xc9.q)={vdd} v(xtop.xmac.xcol11.xc9.q)=0 v(xtop.xmac.xcol12.xc9.q)={vdd} v(xtop.xmac.xcol13.xc9.q)=0 v(xtop.xmac.xcol14.xc9.q)=0 v(xtop.xmac.xcol15.xc9.q)={vdd}
.ic v(xtop.xmac.xs0.xcol.xc10.q)={vdd} v(xtop.xmac.xcol1.xc10.q)=0 v(xtop.xmac.xcol2.xc10.q)={vdd} v(xtop.xmac.xcol3.xc10.q)=0 v(xtop.xmac.xcol4.xc10.q)=0 v(xtop.xmac.xcol5.xc10.q)={vdd} v(xtop.xmac.xcol6.xc10.q)=0 v(xtop.xmac.xcol7.xc10.q)={vdd} v(xtop.xmac.xcol8.xc10.q)={vdd} v(xtop.xmac.xcol9.xc10.q)=0 v(xtop.xmac.xcol10.xc10.q)={vdd} v(xtop.xmac.xcol11.xc10.q)=0 v(xtop.xmac.xcol12.xc10.q)=0 v(xtop.xmac.xcol13.xc10.q)={vdd} v(xtop.xmac.xcol14.xc10.q)=0 v(xtop.xmac.xcol15.xc10.q)={vdd}
.ic v(xtop.xmac.xs0.xcol.xc11.q)=0 v(xtop.xmac.xcol1.xc11.q)=0 v(xtop.xmac.xcol2.xc11.q)={vdd} v(xtop.xmac.xcol3.xc11.q)=0 v(xtop.xmac.xcol4.xc11.q)={vdd} v(xtop.xmac.xcol5.xc11.q)={vdd} v(xtop.xmac.xcol6.xc11.q)=0 v(xtop.xmac.xcol7.xc11.q)={vdd} v(xtop.xmac.xcol8.xc11.q)=0 v(xtop.xmac.xcol9.xc11.q)=0 v(xtop.xmac.xcol10.xc11.q)={vdd} v(xtop.xmac.xcol11.xc11.q)=0 v(xtop.xmac.xcol12.xc11.q)={vdd} v(xtop.xmac.xcol13.xc11.q)={vdd} v(xtop.xmac.xcol14.xc11.q)=0 v(xtop.xmac.xcol15.xc11.q)={vdd}
.ic v(xtop.xmac.xs0.xcol.xc12.q)={vdd} v(xtop.xmac.xcol1.xc12.q)={vdd} v(xtop.xmac.xcol2.xc12.q)=0 v(xtop.xmac.xcol3.xc12.q)=0 v(xtop.xmac.xcol4.xc12.q)=0 v(xtop.xmac.xcol5.xc12.q)=0 v(xtop.xmac.xcol6.xc12.q)={vdd} v(xtop.xmac.xcol7.xc12.q)={vdd} v(xtop.xmac.xcol8.xc12.q)={vdd} v(xtop.xmac.xcol9.xc12.q)={vdd} v(xtop.xmac.xcol10.xc12.q)=0 v(xtop.xmac.xcol11.xc12.q)=0 v(xtop.xmac.xcol12.xc12.q)=0 v(xtop.xmac.xcol13.xc12.q)=0 v(xtop.xmac.xcol14.xc12.q)={vdd} v(xtop.xmac.xcol15.xc12.q)={vdd}
.ic v(xtop.xmac.xs0.xcol.xc13.q)=0 v(xtop.xmac.xcol1.xc13.q)={vdd} v(xtop.xmac.xcol2.xc13.q)=0 v(xtop.xmac.xcol3.xc13.q)=0 v(xtop.xmac.xcol4.xc13.q)={vdd} v(xtop.xmac.xcol5.xc13.q)=0 v(xtop.xmac.xcol6.xc13.q)={vdd} v(xtop.xmac.xcol7.xc13.q)={vdd} v(xtop.xmac.xcol8.xc13.q)=0 v(xtop.xmac.xcol9.xc13.q)={vdd} v(xtop.xmac.xcol10.xc13.q)=0 v(xtop.xmac.xcol11.xc13.q)=0 v(xtop.xmac.xcol12.xc13.q)={vdd} v(xtop.xmac.xcol13.xc13.q)=0 v(xtop.xmac.xcol14.xc13.q)={vdd} v(xtop.xmac.xcol15.xc13.q)={vdd}
.ic v(xtop.xmac.xs0.xcol.xc14.q)={vdd} v(xtop.xmac.xcol1.xc14.q)=0 v(xtop.xmac.xcol2.xc14.q)=0 v(xtop.xmac.xcol3.xc14.q)=0 v(xtop.xmac.xcol4.xc14.q)=0 v(xtop.xmac.xcol5.xc14.q)={vdd} v(xtop.xmac.xcol6.xc14.q)={vdd} v(xtop.xmac.xcol7.xc14.q)={vdd} v(xtop.xmac.xcol8.xc14.q)={vdd} v(xtop.xmac.xcol9.xc14.q)=0 v(xtop.xmac.xcol10.xc14.q)=0 v(xtop.xmac.xcol11.xc14.q)=0 v(xtop.xmac.xcol12.xc14.q)=0 v(xtop.xmac.xcol13.xc14.q)={vdd} v(xtop.xmac.xcol14.xc14.q)={vdd} v(xtop.xmac.xcol15.xc14.q)={vdd}
.ic v(xtop.xmac.xs0.xcol.xc15.q)=0 v(xtop.xmac.xcol1.xc15.q)=0 v(xtop.xmac.xcol2.xc15.q)=0 v(xtop.xmac.xcol3.xc15.q)=0 v(xtop.xmac.xcol4.xc15.q)={vdd} v(xtop.xmac.xcol5.xc15.q)={vdd} v(xtop.xmac.xcol6.xc15.q)={vdd} v(xtop.xmac.xcol7.xc15.q)={vdd} v(xtop.xmac.xcol8.xc15.q)=0 v(xtop.xmac.xcol9.xc15.q)=0 v(xtop.xmac.xcol10.xc15.q)=0 v(xtop.xmac.xcol11.xc15.q)=0 v(xtop.xmac.xcol12.xc15.q)={vdd} v(xtop.xmac.xcol13.xc15.q)={vdd} v(xtop.xmac.xcol14.xc15.q)={vdd} v(xtop.xmac.xcol15.xc15.q)={vdd}
.ic v(xtop.xmac.xs0.xcol.xsa.srq)=0 v(xtop.xmac.xs0.xcol.xsa.srqb)={vdd}
.ic v(xtop.xmac.xcol1.xsa.srq)=0 v(xtop.xmac.xcol1.xsa.srqb)={vdd}
.ic v(xtop.xmac.xcol2.xsa.srq)=0 v(xtop.xmac.xcol2.xsa.srqb)={vdd}
.ic v(xtop.xmac.xcol3.xsa.srq)=0 v(xtop.xmac.xcol3.xsa.srqb)={vdd}
.ic v(xtop.xmac.xcol4.xsa.srq)=0 v(xtop.xmac.xcol4.xsa.srqb)={vdd}
.ic v(xtop.xmac.xcol5.xsa.srq)=0 v(xtop.xmac.xcol5.xsa.srqb)={vdd}
.ic v(xtop.xmac.xcol6.xsa.srq)=0 v(xtop.xmac.xcol6.xsa.srqb)={vdd}
.ic v(xtop.xmac.xcol7.xsa.srq)=0 v(xtop.xmac.xcol7.xsa.srqb)={vdd}
.ic v(xtop.xmac.xcol8.xsa.srq)=0 v(xtop.xmac.xcol8.xsa.srqb)={vdd}
.ic v(xtop.xmac.xcol9.xsa.srq)=0 v(xtop.xmac.xcol9.xsa.srqb)={vdd}
.ic v(xtop.xmac.xcol10.xsa.srq)=0 v(xtop.xmac.xcol10.xsa.srqb)={vdd}
.ic v(xtop.xmac.xcol11.xsa.srq)=0 v(xtop.xmac.xcol11.xsa.srqb)={vdd}
.ic v(xtop.xmac.xcol12.xsa.srq)=0 v(xtop.xmac.xcol12.xsa.srqb)={vdd}
.ic v(xtop.xmac.xcol13.xsa.srq)=0 v(xtop.xmac.xcol13.xsa.srqb)={vdd}
.ic v(xtop.xmac.xcol14.xsa.srq)=0 v(xtop.xmac.xcol14.xsa.srqb)={vdd}
.ic v(xtop.xmac.xcol15.xsa.srq)=0 v(xtop.xmac.xcol15.xsa.srqb)={vdd}

.tran 0.25n 117.5n 0 0.25n

.control
set wr_singlescale
set wr_vecnames
save i(vdda) i(vdd) v(clk)
run
rusage all
wrdata wave.txt i(vdda) i(vdd) v(clk)
.endc
.end
