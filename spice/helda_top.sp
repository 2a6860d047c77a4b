* helda_top
.subckt helda_top CLK RST_N REN RADDR3 RADDR2 RADDR1 RADDR0 WEN WADDR3 WADDR2 WADDR1 WADDR0
+ WDATA15 WDATA14 WDATA13 WDATA12 WDATA11 WDATA10 WDATA9 WDATA8 WDATA7 WDATA6 WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0
+ RDATA15 RDATA14 RDATA13 RDATA12 RDATA11 RDATA10 RDATA9 RDATA8 RDATA7 RDATA6 RDATA5 RDATA4 RDATA3 RDATA2 RDATA1 RDATA0
+ VDDA VDD VDDL VSS
* control
XCTRL CLK RST_N REN RADDR3 RADDR2 RADDR1 RADDR0 WEN WADDR3 WADDR2 WADDR1 WADDR0
+ WDATA15 WDATA14 WDATA13 WDATA12 WDATA11 WDATA10 WDATA9 WDATA8 WDATA7 WDATA6 WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ RDATA15 RDATA14 RDATA13 RDATA12 RDATA11 RDATA10 RDATA9 RDATA8 RDATA7 RDATA6 RDATA5 RDATA4 RDATA3 RDATA2 RDATA1 RDATA0
+ GO RE WE RA3 RA2 RA1 RA0 WA3 WA2 WA1 WA0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VDDL VSS helda_ctrl

* macro
XMAC CLK GO RE WE RA3 RA2 RA1 RA0 WA3 WA2 WA1 WA0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDDA VDD VSS helda_macro
.ends helda_top
