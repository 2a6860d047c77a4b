* routed control cut to its GO path, for the model's tests
.subckt sg13g2_buf_4 X A VDD VSS
.ends sg13g2_buf_4
.subckt sg13g2_buf_1 X A VDD VSS
.ends sg13g2_buf_1
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends sg13g2_dfrbpq_1
.subckt sg13g2_and2_1 X A B VDD VSS
.ends sg13g2_and2_1

.subckt helda_ctrl CLK RST_N REN GO RE
+ VDDL VSS
X1 clknet_0_CLK CLK VDDL VSS sg13g2_buf_4
X2 clknet_1_0__leaf_CLK clknet_0_CLK VDDL VSS sg13g2_buf_4
X3 clknet_1_1__leaf_CLK clknet_0_CLK VDDL VSS sg13g2_buf_4
X4 rst RST_N VDDL VSS sg13g2_buf_1
X5 toggle clknet_1_0__leaf_CLK toggle_n rst VDDL VSS sg13g2_dfrbpq_1
X6 toggle_n toggle VDDL VSS sg13g2_inv_1
X7 GO toggle VDDL VSS sg13g2_buf_1
X8 RE clknet_1_0__leaf_CLK ren_q rst VDDL VSS sg13g2_dfrbpq_1
X9 ren_q REN VDDL VSS sg13g2_buf_1
X10 spare clknet_1_1__leaf_CLK ren_q rst VDDL VSS sg13g2_dfrbpq_1
XW1 CLK VSS cparasitic c=9.5f
XW2 clknet_0_CLK VSS cparasitic c=22f
XW3 toggle VSS cparasitic c=1.2f
XW4 GO VSS cparasitic c=2.2f
XW5 ren_q VSS cparasitic c=3f
.ends helda_ctrl
