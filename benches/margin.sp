HELDA read margin: differential at isolation less the sense amplifier's own offset
* written by helda/benchgen.py (make benches), do not edit
.include spice/helda_refcolumn.sp
.include spice/helda_column.sp
.include spice/helda_slice.sp

* supplies
VDDA vdda 0 {vdd}
VDD vdd 0 {vdd}

* clock and the control's outputs through the source resistance
VCLK clk_src 0 pwl(0 0 1.000n 0 1.100n {vdd} 6.000n {vdd} 6.100n 0 13.500n 0 13.600n {vdd} 18.500n {vdd} 18.600n 0)
RCLK clk_src clk 1k
Vgo go_src 0 pwl(0 0 1.400n 0 1.500n {vdd} 13.900n {vdd} 14.000n 0)
Rgo go_src go 1k
Vra0 ra0_src 0 pwl(0 0 13.900n 0 14.000n {vdd})
Rra0 ra0_src ra0 1k
VRE re 0 {vdd}
VWE we 0 0
VRA3 ra3 0 0
VRA2 ra2 0 0
VRA1 ra1 0 0

* timing, replica and read decoder
XTIM go clk re we rblr pchb rwle rwlr wwle iso sae vdd 0 helda_timing
XREP rwlr pchb rblr vdd 0 helda_replica
XDEC ra3 ra2 ra1 ra0 rwle rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vdd 0 helda_rowdec

* wordline wire and the other fifteen columns' access gates
XWR0 rwl0 0 cparasitic c=35f
XWG0 0 rwl0 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR1 rwl1 0 cparasitic c=35f
XWG1 0 rwl1 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR2 rwl2 0 cparasitic c=35f
XWG2 0 rwl2 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR3 rwl3 0 cparasitic c=35f
XWG3 0 rwl3 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR4 rwl4 0 cparasitic c=35f
XWG4 0 rwl4 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR5 rwl5 0 cparasitic c=35f
XWG5 0 rwl5 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR6 rwl6 0 cparasitic c=35f
XWG6 0 rwl6 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR7 rwl7 0 cparasitic c=35f
XWG7 0 rwl7 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR8 rwl8 0 cparasitic c=35f
XWG8 0 rwl8 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR9 rwl9 0 cparasitic c=35f
XWG9 0 rwl9 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR10 rwl10 0 cparasitic c=35f
XWG10 0 rwl10 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR11 rwl11 0 cparasitic c=35f
XWG11 0 rwl11 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR12 rwl12 0 cparasitic c=35f
XWG12 0 rwl12 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR13 rwl13 0 cparasitic c=35f
XWG13 0 rwl13 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR14 rwl14 0 cparasitic c=35f
XWG14 0 rwl14 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR15 rwl15 0 cparasitic c=35f
XWG15 0 rwl15 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u

* column 0 and the reference column
XS rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb iso sae ref 0 q0 rbl0 wbl0 wblb0 vdda vdd 0 helda_slice
CQ0 q0 0 5f
XWREF ref 0 cparasitic c=12f

* fifteen dummy bitlines, each with its own sense amplifier on REF
XPD1 pchb dbl1 vdda helda_precharge
XSD1 iso sae dbl1 ref dq1 vdd 0 helda_sense
XLD1 dbl1 0 cparasitic c=22f
CQD1 dq1 0 5f
XPD2 pchb dbl2 vdda helda_precharge
XSD2 iso sae dbl2 ref dq2 vdd 0 helda_sense
XLD2 dbl2 0 cparasitic c=22f
CQD2 dq2 0 5f
XPD3 pchb dbl3 vdda helda_precharge
XSD3 iso sae dbl3 ref dq3 vdd 0 helda_sense
XLD3 dbl3 0 cparasitic c=22f
CQD3 dq3 0 5f
XPD4 pchb dbl4 vdda helda_precharge
XSD4 iso sae dbl4 ref dq4 vdd 0 helda_sense
XLD4 dbl4 0 cparasitic c=22f
CQD4 dq4 0 5f
XPD5 pchb dbl5 vdda helda_precharge
XSD5 iso sae dbl5 ref dq5 vdd 0 helda_sense
XLD5 dbl5 0 cparasitic c=22f
CQD5 dq5 0 5f
XPD6 pchb dbl6 vdda helda_precharge
XSD6 iso sae dbl6 ref dq6 vdd 0 helda_sense
XLD6 dbl6 0 cparasitic c=22f
CQD6 dq6 0 5f
XPD7 pchb dbl7 vdda helda_precharge
XSD7 iso sae dbl7 ref dq7 vdd 0 helda_sense
XLD7 dbl7 0 cparasitic c=22f
CQD7 dq7 0 5f
XPD8 pchb dbl8 vdda helda_precharge
XSD8 iso sae dbl8 ref dq8 vdd 0 helda_sense
XLD8 dbl8 0 cparasitic c=22f
CQD8 dq8 0 5f
XPD9 pchb dbl9 vdda helda_precharge
XSD9 iso sae dbl9 ref dq9 vdd 0 helda_sense
XLD9 dbl9 0 cparasitic c=22f
CQD9 dq9 0 5f
XPD10 pchb dbl10 vdda helda_precharge
XSD10 iso sae dbl10 ref dq10 vdd 0 helda_sense
XLD10 dbl10 0 cparasitic c=22f
CQD10 dq10 0 5f
XPD11 pchb dbl11 vdda helda_precharge
XSD11 iso sae dbl11 ref dq11 vdd 0 helda_sense
XLD11 dbl11 0 cparasitic c=22f
CQD11 dq11 0 5f
XPD12 pchb dbl12 vdda helda_precharge
XSD12 iso sae dbl12 ref dq12 vdd 0 helda_sense
XLD12 dbl12 0 cparasitic c=22f
CQD12 dq12 0 5f
XPD13 pchb dbl13 vdda helda_precharge
XSD13 iso sae dbl13 ref dq13 vdd 0 helda_sense
XLD13 dbl13 0 cparasitic c=22f
CQD13 dq13 0 5f
XPD14 pchb dbl14 vdda helda_precharge
XSD14 iso sae dbl14 ref dq14 vdd 0 helda_sense
XLD14 dbl14 0 cparasitic c=22f
CQD14 dq14 0 5f
XPD15 pchb dbl15 vdda helda_precharge
XSD15 iso sae dbl15 ref dq15 vdd 0 helda_sense
XLD15 dbl15 0 cparasitic c=22f
CQD15 dq15 0 5f

* line sources for the offset search, a gigaohm off the lines in a read and
* 100 ohm in the search, set by alter so that no search run reloads the circuit
VBLS bl_src 0 {vdd}
RBLS bl_src rbl0 1e9
VREFS ref_src 0 {vdd}
RREFS ref_src ref 1e9

* row 1 stores 1, every other row 0, so fifteen unselected cells leak on a '1' read
.ic v(xs.xcol_xc0_q)=0 v(xs.xcol_xc1_q)={vdd} v(xs.xcol_xc2_q)=0 v(xs.xcol_xc3_q)=0 v(xs.xcol_xc4_q)=0 v(xs.xcol_xc5_q)=0 v(xs.xcol_xc6_q)=0 v(xs.xcol_xc7_q)=0 v(xs.xcol_xc8_q)=0 v(xs.xcol_xc9_q)=0 v(xs.xcol_xc10_q)=0 v(xs.xcol_xc11_q)=0 v(xs.xcol_xc12_q)=0 v(xs.xcol_xc13_q)=0 v(xs.xcol_xc14_q)=0 v(xs.xcol_xc15_q)=0
.ic v(xs.xcol_xsa_srq)=0 v(xs.xcol_xsa_srqb)={vdd}
.ic v(xsd1.srq)=0 v(xsd1.srqb)={vdd}
.ic v(xsd2.srq)=0 v(xsd2.srqb)={vdd}
.ic v(xsd3.srq)=0 v(xsd3.srqb)={vdd}
.ic v(xsd4.srq)=0 v(xsd4.srqb)={vdd}
.ic v(xsd5.srq)=0 v(xsd5.srqb)={vdd}
.ic v(xsd6.srq)=0 v(xsd6.srqb)={vdd}
.ic v(xsd7.srq)=0 v(xsd7.srqb)={vdd}
.ic v(xsd8.srq)=0 v(xsd8.srqb)={vdd}
.ic v(xsd9.srq)=0 v(xsd9.srqb)={vdd}
.ic v(xsd10.srq)=0 v(xsd10.srqb)={vdd}
.ic v(xsd11.srq)=0 v(xsd11.srqb)={vdd}
.ic v(xsd12.srq)=0 v(xsd12.srqb)={vdd}
.ic v(xsd13.srq)=0 v(xsd13.srqb)={vdd}
.ic v(xsd14.srq)=0 v(xsd14.srqb)={vdd}
.ic v(xsd15.srq)=0 v(xsd15.srqb)={vdd}

* margin operating point as shares of the supply, written by helda/nodesets.py
* from ff_vdd_0.9_sample_1 at 0.9 V
.nodeset v(bl_src)={1.0000*vdd} v(clk)={0.0000*vdd} v(clk_src)={0.0000*vdd} v(dbl1)={1.0000*vdd} v(dbl2)={1.0000*vdd} v(dbl3)={1.0000*vdd}
.nodeset v(dbl4)={1.0000*vdd} v(dbl5)={1.0000*vdd} v(dbl6)={1.0000*vdd} v(dbl7)={1.0000*vdd} v(dbl8)={1.0000*vdd} v(dbl9)={1.0000*vdd}
.nodeset v(dbl10)={1.0000*vdd} v(dbl11)={1.0000*vdd} v(dbl12)={1.0000*vdd} v(dbl13)={1.0000*vdd} v(dbl14)={1.0000*vdd} v(dbl15)={1.0000*vdd}
.nodeset v(dq1)={0.0000*vdd} v(dq2)={0.0000*vdd} v(dq3)={0.0000*vdd} v(dq4)={0.0000*vdd} v(dq5)={0.0000*vdd} v(dq6)={0.0000*vdd}
.nodeset v(dq7)={0.0000*vdd} v(dq8)={0.0000*vdd} v(dq9)={0.0000*vdd} v(dq10)={0.0000*vdd} v(dq11)={0.0000*vdd} v(dq12)={0.0000*vdd}
.nodeset v(dq13)={0.0000*vdd} v(dq14)={0.0000*vdd} v(dq15)={0.0000*vdd} v(go)={0.0000*vdd} v(go_src)={0.0000*vdd} v(iso)={0.0000*vdd}
.nodeset v(pchb)={0.0000*vdd} v(q0)={0.0000*vdd} v(ra0)={0.0000*vdd} v(ra0_src)={0.0000*vdd} v(ra1)={0.0000*vdd} v(ra2)={0.0000*vdd}
.nodeset v(ra3)={0.0000*vdd} v(rbl0)={0.9999*vdd} v(rblr)={0.9999*vdd} v(re)={1.0000*vdd} v(ref)={1.0000*vdd} v(ref_src)={1.0000*vdd}
.nodeset v(rwl0)={0.0000*vdd} v(rwl1)={0.0000*vdd} v(rwl2)={0.0000*vdd} v(rwl3)={0.0000*vdd} v(rwl4)={0.0000*vdd} v(rwl5)={0.0000*vdd}
.nodeset v(rwl6)={0.0000*vdd} v(rwl7)={0.0000*vdd} v(rwl8)={0.0000*vdd} v(rwl9)={0.0000*vdd} v(rwl10)={0.0000*vdd} v(rwl11)={0.0000*vdd}
.nodeset v(rwl12)={0.0000*vdd} v(rwl13)={0.0000*vdd} v(rwl14)={0.0000*vdd} v(rwl15)={0.0000*vdd} v(rwle)={0.0000*vdd} v(rwlr)={0.0000*vdd}
.nodeset v(sae)={0.0000*vdd} v(wbl0)={0.0000*vdd} v(wblb0)={1.0000*vdd} v(we)={0.0000*vdd} v(wwle)={0.0000*vdd} v(xdec.a0b)={1.0000*vdd}
.nodeset v(xdec.a1b)={1.0000*vdd} v(xdec.a2b)={1.0000*vdd} v(xdec.a3b)={1.0000*vdd} v(xdec.h0)={1.0000*vdd} v(xdec.h1)={0.0000*vdd} v(xdec.h2)={0.0000*vdd}
.nodeset v(xdec.h3)={0.0000*vdd} v(xdec.l0)={1.0000*vdd} v(xdec.l1)={0.0000*vdd} v(xdec.l2)={0.0000*vdd} v(xdec.l3)={0.0000*vdd} v(xdec.net_0_0_49_m1)={0.0000*vdd}
.nodeset v(xdec.net_0_3_79_m1)={0.0000*vdd} v(xdec.net_0_7_09_m1)={0.0000*vdd} v(xdec.net_0_10_39_m1)={0.0000*vdd} v(xdec.net_0_13_69_m1)={0.0000*vdd} v(xdec.net_0_16_99_m1)={0.0000*vdd} v(xdec.net_0_20_29_m1)={0.0000*vdd}
.nodeset v(xdec.net_0_23_59_m1)={0.0000*vdd} v(xdec.net_0_26_89_m1)={0.0000*vdd} v(xdec.net_0_30_19_m1)={0.0000*vdd} v(xdec.net_0_33_49_m1)={0.0000*vdd} v(xdec.net_0_36_79_m1)={0.0000*vdd} v(xdec.net_0_40_09_m1)={0.0000*vdd}
.nodeset v(xdec.net_0_43_39_m1)={0.0000*vdd} v(xdec.net_0_46_69_m1)={0.0000*vdd} v(xdec.net_0_49_99_m1)={0.0000*vdd} v(xdec.xh0_mid)={0.0000*vdd} v(xdec.xh0_yb)={0.0000*vdd} v(xdec.xh1_mid)={0.8343*vdd}
.nodeset v(xdec.xh1_yb)={1.0000*vdd} v(xdec.xh2_mid)={0.0000*vdd} v(xdec.xh2_yb)={1.0000*vdd} v(xdec.xh3_mid)={0.0552*vdd} v(xdec.xh3_yb)={1.0000*vdd} v(xdec.xl0_mid)={0.0000*vdd}
.nodeset v(xdec.xl0_yb)={0.0000*vdd} v(xdec.xl1_mid)={0.8891*vdd} v(xdec.xl1_yb)={1.0000*vdd} v(xdec.xl2_mid)={0.0000*vdd} v(xdec.xl2_yb)={1.0000*vdd} v(xdec.xl3_mid)={0.0531*vdd}
.nodeset v(xdec.xl3_yb)={1.0000*vdd} v(xdec.xw0_mid1)={0.0000*vdd} v(xdec.xw0_mid2)={0.0000*vdd} v(xdec.xw0_wlb)={1.0000*vdd} v(xdec.xw1_mid1)={0.0537*vdd} v(xdec.xw1_mid2)={0.0000*vdd}
.nodeset v(xdec.xw1_wlb)={1.0000*vdd} v(xdec.xw2_mid1)={0.0551*vdd} v(xdec.xw2_mid2)={0.0000*vdd} v(xdec.xw2_wlb)={1.0000*vdd} v(xdec.xw3_mid1)={0.0474*vdd} v(xdec.xw3_mid2)={0.0000*vdd}
.nodeset v(xdec.xw3_wlb)={1.0000*vdd} v(xdec.xw4_mid1)={0.0643*vdd} v(xdec.xw4_mid2)={0.0643*vdd} v(xdec.xw4_wlb)={1.0000*vdd} v(xdec.xw5_mid1)={0.0830*vdd} v(xdec.xw5_mid2)={0.0213*vdd}
.nodeset v(xdec.xw5_wlb)={1.0000*vdd} v(xdec.xw6_mid1)={0.0807*vdd} v(xdec.xw6_mid2)={0.0281*vdd} v(xdec.xw6_wlb)={1.0000*vdd} v(xdec.xw7_mid1)={0.0867*vdd} v(xdec.xw7_mid2)={0.0288*vdd}
.nodeset v(xdec.xw7_wlb)={1.0000*vdd} v(xdec.xw8_mid1)={0.0469*vdd} v(xdec.xw8_mid2)={0.0469*vdd} v(xdec.xw8_wlb)={1.0000*vdd} v(xdec.xw9_mid1)={0.0723*vdd} v(xdec.xw9_mid2)={0.0181*vdd}
.nodeset v(xdec.xw9_wlb)={1.0000*vdd} v(xdec.xw10_mid1)={0.0876*vdd} v(xdec.xw10_mid2)={0.0282*vdd} v(xdec.xw10_wlb)={1.0000*vdd} v(xdec.xw11_mid1)={0.0949*vdd} v(xdec.xw11_mid2)={0.0305*vdd}
.nodeset v(xdec.xw11_wlb)={1.0000*vdd} v(xdec.xw12_mid1)={0.0647*vdd} v(xdec.xw12_mid2)={0.0647*vdd} v(xdec.xw12_wlb)={1.0000*vdd} v(xdec.xw13_mid1)={0.0756*vdd} v(xdec.xw13_mid2)={0.0352*vdd}
.nodeset v(xdec.xw13_wlb)={1.0000*vdd} v(xdec.xw14_mid1)={0.0878*vdd} v(xdec.xw14_mid2)={0.0311*vdd} v(xdec.xw14_wlb)={1.0000*vdd} v(xdec.xw15_mid1)={0.0788*vdd} v(xdec.xw15_mid2)={0.0184*vdd}
.nodeset v(xdec.xw15_wlb)={1.0000*vdd} v(xrep.net_0_87_0_85)={0.0000*vdd} v(xrep.net_0_87_4_15)={0.0000*vdd} v(xrep.net_0_87_7_45)={0.0000*vdd} v(xrep.net_0_87_10_75)={0.0000*vdd} v(xrep.net_0_87_14_05)={0.0000*vdd}
.nodeset v(xrep.net_0_87_17_35)={0.0000*vdd} v(xrep.net_0_87_20_65)={0.0000*vdd} v(xrep.net_0_87_23_95)={0.0000*vdd} v(xrep.net_0_87_27_25)={0.0000*vdd} v(xrep.net_0_87_30_55)={0.0000*vdd} v(xrep.net_0_87_33_85)={0.0000*vdd}
.nodeset v(xrep.net_0_87_37_15)={0.0000*vdd} v(xrep.net_0_87_40_45)={0.0000*vdd} v(xrep.net_0_87_43_75)={0.0000*vdd} v(xrep.net_0_87_47_05)={0.0000*vdd} v(xrep.net_0_87_50_35)={0.0000*vdd} v(xs.xcol_xc0_qb)={0.9999*vdd}
.nodeset v(xs.xcol_xc0_stack)={0.0000*vdd} v(xs.xcol_xc1_qb)={0.0000*vdd} v(xs.xcol_xc1_stack)={0.0078*vdd} v(xs.xcol_xc2_qb)={0.9999*vdd} v(xs.xcol_xc2_stack)={0.0000*vdd} v(xs.xcol_xc3_qb)={0.9998*vdd}
.nodeset v(xs.xcol_xc3_stack)={0.0000*vdd} v(xs.xcol_xc4_qb)={0.9999*vdd} v(xs.xcol_xc4_stack)={0.0000*vdd} v(xs.xcol_xc5_qb)={0.9999*vdd} v(xs.xcol_xc5_stack)={0.0000*vdd} v(xs.xcol_xc6_qb)={0.9999*vdd}
.nodeset v(xs.xcol_xc6_stack)={0.0000*vdd} v(xs.xcol_xc7_qb)={0.9999*vdd} v(xs.xcol_xc7_stack)={0.0000*vdd} v(xs.xcol_xc8_qb)={0.9999*vdd} v(xs.xcol_xc8_stack)={0.0000*vdd} v(xs.xcol_xc9_qb)={0.9999*vdd}
.nodeset v(xs.xcol_xc9_stack)={0.0000*vdd} v(xs.xcol_xc10_qb)={0.9999*vdd} v(xs.xcol_xc10_stack)={0.0000*vdd} v(xs.xcol_xc11_qb)={0.9999*vdd} v(xs.xcol_xc11_stack)={0.0000*vdd} v(xs.xcol_xc12_qb)={0.9999*vdd}
.nodeset v(xs.xcol_xc12_stack)={0.0000*vdd} v(xs.xcol_xc13_qb)={0.9999*vdd} v(xs.xcol_xc13_stack)={0.0000*vdd} v(xs.xcol_xc14_qb)={0.9999*vdd} v(xs.xcol_xc14_stack)={0.0000*vdd} v(xs.xcol_xc15_qb)={0.9999*vdd}
.nodeset v(xs.xcol_xc15_stack)={0.0000*vdd} v(xs.xcol_xsa_in_bl)={0.9999*vdd} v(xs.xcol_xsa_in_ref)={1.0000*vdd} v(xs.xcol_xsa_mid_bl)={0.9999*vdd} v(xs.xcol_xsa_mid_ref)={0.9999*vdd} v(xs.xcol_xsa_reset_b)={1.0000*vdd}
.nodeset v(xs.xcol_xsa_set_b)={1.0000*vdd} v(xs.xcol_xsa_srq_stack)={0.0000*vdd} v(xs.xcol_xsa_srqb_stack)={0.0000*vdd} v(xs.xcol_xsa_tail)={0.9032*vdd} v(xs.xref_xr0_stack)={0.0000*vdd} v(xs.xref_xr1_stack)={0.0000*vdd}
.nodeset v(xs.xref_xr2_stack)={0.0000*vdd} v(xs.xref_xr3_stack)={0.0000*vdd} v(xs.xref_xr4_stack)={0.0000*vdd} v(xs.xref_xr5_stack)={0.0000*vdd} v(xs.xref_xr6_stack)={0.0000*vdd} v(xs.xref_xr7_stack)={0.0000*vdd}
.nodeset v(xs.xref_xr8_stack)={0.0000*vdd} v(xs.xref_xr9_stack)={0.0000*vdd} v(xs.xref_xr10_stack)={0.0000*vdd} v(xs.xref_xr11_stack)={0.0000*vdd} v(xs.xref_xr12_stack)={0.0000*vdd} v(xs.xref_xr13_stack)={0.0000*vdd}
.nodeset v(xs.xref_xr14_stack)={0.0000*vdd} v(xs.xref_xr15_stack)={0.0000*vdd} v(xsd1.in_bl)={1.0000*vdd} v(xsd1.in_ref)={1.0000*vdd} v(xsd1.mid_bl)={0.9998*vdd} v(xsd1.mid_ref)={0.9998*vdd}
.nodeset v(xsd1.reset_b)={1.0000*vdd} v(xsd1.set_b)={1.0000*vdd} v(xsd1.srq_stack)={0.0000*vdd} v(xsd1.srqb_stack)={0.0000*vdd} v(xsd1.tail)={0.8964*vdd} v(xsd2.in_bl)={1.0000*vdd}
.nodeset v(xsd2.in_ref)={1.0000*vdd} v(xsd2.mid_bl)={0.9998*vdd} v(xsd2.mid_ref)={0.9998*vdd} v(xsd2.reset_b)={1.0000*vdd} v(xsd2.set_b)={1.0000*vdd} v(xsd2.srq_stack)={0.0000*vdd}
.nodeset v(xsd2.srqb_stack)={0.0000*vdd} v(xsd2.tail)={0.8942*vdd} v(xsd3.in_bl)={1.0000*vdd} v(xsd3.in_ref)={1.0000*vdd} v(xsd3.mid_bl)={0.9998*vdd} v(xsd3.mid_ref)={0.9998*vdd}
.nodeset v(xsd3.reset_b)={1.0000*vdd} v(xsd3.set_b)={1.0000*vdd} v(xsd3.srq_stack)={0.0000*vdd} v(xsd3.srqb_stack)={0.0000*vdd} v(xsd3.tail)={0.8973*vdd} v(xsd4.in_bl)={1.0000*vdd}
.nodeset v(xsd4.in_ref)={1.0000*vdd} v(xsd4.mid_bl)={0.9999*vdd} v(xsd4.mid_ref)={0.9998*vdd} v(xsd4.reset_b)={1.0000*vdd} v(xsd4.set_b)={1.0000*vdd} v(xsd4.srq_stack)={0.0000*vdd}
.nodeset v(xsd4.srqb_stack)={0.0000*vdd} v(xsd4.tail)={0.8968*vdd} v(xsd5.in_bl)={1.0000*vdd} v(xsd5.in_ref)={1.0000*vdd} v(xsd5.mid_bl)={0.9999*vdd} v(xsd5.mid_ref)={0.9999*vdd}
.nodeset v(xsd5.reset_b)={1.0000*vdd} v(xsd5.set_b)={1.0000*vdd} v(xsd5.srq_stack)={0.0000*vdd} v(xsd5.srqb_stack)={0.0000*vdd} v(xsd5.tail)={0.8981*vdd} v(xsd6.in_bl)={1.0000*vdd}
.nodeset v(xsd6.in_ref)={1.0000*vdd} v(xsd6.mid_bl)={0.9998*vdd} v(xsd6.mid_ref)={0.9998*vdd} v(xsd6.reset_b)={1.0000*vdd} v(xsd6.set_b)={1.0000*vdd} v(xsd6.srq_stack)={0.0000*vdd}
.nodeset v(xsd6.srqb_stack)={0.0000*vdd} v(xsd6.tail)={0.8943*vdd} v(xsd7.in_bl)={1.0000*vdd} v(xsd7.in_ref)={1.0000*vdd} v(xsd7.mid_bl)={0.9998*vdd} v(xsd7.mid_ref)={0.9999*vdd}
.nodeset v(xsd7.reset_b)={1.0000*vdd} v(xsd7.set_b)={1.0000*vdd} v(xsd7.srq_stack)={0.0000*vdd} v(xsd7.srqb_stack)={0.0000*vdd} v(xsd7.tail)={0.8964*vdd} v(xsd8.in_bl)={1.0000*vdd}
.nodeset v(xsd8.in_ref)={1.0000*vdd} v(xsd8.mid_bl)={0.9999*vdd} v(xsd8.mid_ref)={0.9999*vdd} v(xsd8.reset_b)={1.0000*vdd} v(xsd8.set_b)={1.0000*vdd} v(xsd8.srq_stack)={0.0000*vdd}
.nodeset v(xsd8.srqb_stack)={0.0000*vdd} v(xsd8.tail)={0.9006*vdd} v(xsd9.in_bl)={1.0000*vdd} v(xsd9.in_ref)={1.0000*vdd} v(xsd9.mid_bl)={0.9999*vdd} v(xsd9.mid_ref)={0.9999*vdd}
.nodeset v(xsd9.reset_b)={1.0000*vdd} v(xsd9.set_b)={1.0000*vdd} v(xsd9.srq_stack)={0.0000*vdd} v(xsd9.srqb_stack)={0.0000*vdd} v(xsd9.tail)={0.8994*vdd} v(xsd10.in_bl)={1.0000*vdd}
.nodeset v(xsd10.in_ref)={1.0000*vdd} v(xsd10.mid_bl)={0.9999*vdd} v(xsd10.mid_ref)={0.9999*vdd} v(xsd10.reset_b)={1.0000*vdd} v(xsd10.set_b)={1.0000*vdd} v(xsd10.srq_stack)={0.0000*vdd}
.nodeset v(xsd10.srqb_stack)={0.0000*vdd} v(xsd10.tail)={0.9033*vdd} v(xsd11.in_bl)={1.0000*vdd} v(xsd11.in_ref)={1.0000*vdd} v(xsd11.mid_bl)={0.9998*vdd} v(xsd11.mid_ref)={0.9998*vdd}
.nodeset v(xsd11.reset_b)={1.0000*vdd} v(xsd11.set_b)={1.0000*vdd} v(xsd11.srq_stack)={0.0000*vdd} v(xsd11.srqb_stack)={0.0000*vdd} v(xsd11.tail)={0.8918*vdd} v(xsd12.in_bl)={1.0000*vdd}
.nodeset v(xsd12.in_ref)={1.0000*vdd} v(xsd12.mid_bl)={0.9999*vdd} v(xsd12.mid_ref)={0.9999*vdd} v(xsd12.reset_b)={1.0000*vdd} v(xsd12.set_b)={1.0000*vdd} v(xsd12.srq_stack)={0.0000*vdd}
.nodeset v(xsd12.srqb_stack)={0.0000*vdd} v(xsd12.tail)={0.9034*vdd} v(xsd13.in_bl)={1.0000*vdd} v(xsd13.in_ref)={1.0000*vdd} v(xsd13.mid_bl)={0.9999*vdd} v(xsd13.mid_ref)={0.9998*vdd}
.nodeset v(xsd13.reset_b)={1.0000*vdd} v(xsd13.set_b)={1.0000*vdd} v(xsd13.srq_stack)={0.0000*vdd} v(xsd13.srqb_stack)={0.0000*vdd} v(xsd13.tail)={0.9025*vdd} v(xsd14.in_bl)={1.0000*vdd}
.nodeset v(xsd14.in_ref)={1.0000*vdd} v(xsd14.mid_bl)={0.9999*vdd} v(xsd14.mid_ref)={0.9999*vdd} v(xsd14.reset_b)={1.0000*vdd} v(xsd14.set_b)={1.0000*vdd} v(xsd14.srq_stack)={0.0000*vdd}
.nodeset v(xsd14.srqb_stack)={0.0000*vdd} v(xsd14.tail)={0.9050*vdd} v(xsd15.in_bl)={1.0000*vdd} v(xsd15.in_ref)={1.0000*vdd} v(xsd15.mid_bl)={0.9998*vdd} v(xsd15.mid_ref)={0.9999*vdd}
.nodeset v(xsd15.reset_b)={1.0000*vdd} v(xsd15.set_b)={1.0000*vdd} v(xsd15.srq_stack)={0.0000*vdd} v(xsd15.srqb_stack)={0.0000*vdd} v(xsd15.tail)={0.9028*vdd} v(xtim.act)={0.0000*vdd}
.nodeset v(xtim.clkb)={1.0000*vdd} v(xtim.gob)={1.0000*vdd} v(xtim.gop)={0.0000*vdd} v(xtim.gopb)={1.0000*vdd} v(xtim.pchbb)={1.0000*vdd} v(xtim.ps1)={0.0000*vdd}
.nodeset v(xtim.ps2)={1.0000*vdd} v(xtim.ps3)={0.0000*vdd} v(xtim.ps4)={0.9999*vdd} v(xtim.rwleb)={1.0000*vdd} v(xtim.rwlrb)={1.0000*vdd} v(xtim.sae1)={0.0000*vdd}
.nodeset v(xtim.saeb)={1.0000*vdd} v(xtim.saeb2)={1.0000*vdd} v(xtim.same)={1.0000*vdd} v(xtim.trip)={0.0000*vdd} v(xtim.tripb)={1.0000*vdd} v(xtim.wwleb)={1.0000*vdd}
.nodeset v(xtim.xac_pm)={0.9543*vdd} v(xtim.xgk_nm)={0.0677*vdd} v(xtim.xgk_pm)={1.0000*vdd} v(xtim.xgl_nm)={0.8567*vdd} v(xtim.xgl_pm)={1.0000*vdd} v(xtim.xpd_mid)={0.0000*vdd}
.nodeset v(xtim.xpn_mid1)={0.0662*vdd} v(xtim.xpn_mid2)={0.0662*vdd} v(xtim.xpx_na)={0.0000*vdd} v(xtim.xpx_nb)={0.8476*vdd} v(xtim.xpx_pm)={1.0000*vdd} v(xtim.xrn_mid1)={0.0000*vdd}
.nodeset v(xtim.xrn_mid2)={0.0000*vdd} v(xtim.xrr_mid1)={0.0000*vdd} v(xtim.xrr_mid2)={0.0000*vdd} v(xtim.xsn_mid)={0.0660*vdd} v(xtim.xwn_mid1)={0.0682*vdd} v(xtim.xwn_mid2)={0.0205*vdd}

.control
set wr_singlescale
set wr_vecnames
save v(rbl0) v(ref) v(iso) v(vdd) v(xs.xcol_xc0_q) v(xs.xcol_xc1_q) v(xs.xcol_xsa_set_b) v(xs.xcol_xsa_reset_b)
tran 20p 20.0n 0 100p
wrdata wave.txt v(rbl0) v(ref) v(iso)

* check the two read cells, because a failed operating point drops the initial conditions
let start0 = v(xs.xcol_xc0_q)[0] / v(vdd)[0]
let start1 = v(xs.xcol_xc1_q)[0] / v(vdd)[0]
if start0 > 0.1 or start1 < 0.9
  echo "error: the read cells did not start from their initial conditions"
  quit 1
end

* take the common mode of the search from REF at the two isolation instants
let halfv = v(vdd)[0] / 2
set half = "$&halfv"
let clipv = 0.6 * v(vdd)[0]
set clip = "$&clipv"
meas tran tiso0 when v(iso)=$half rise=1 from=1.0n
meas tran tiso1 when v(iso)=$half rise=1 from=13.5n
meas tran ref0 find v(ref) at=$&tiso0
meas tran ref1 find v(ref) at=$&tiso1
let vcmv = (ref0 + ref1) / 2
set vcm = "$&vcmv"
alter rbls = 100
alter rrefs = 100

* search the first read cycle, keeping the state in variables because every
* transient opens a new plot
set dv = 0
set tmeasure = 6.0e-9
set runs = 0
set ones = 0
set zeros = 0
set kept = 0
set converged = 0
repeat 7
  let vbl = $vcm + ($dv) / 2
  let vref = $vcm - ($dv) / 2
  alter vbls dc = $&vbl
  alter vrefs dc = $&vref
  tran 20p 6.05n 0 100p
  meas tran tsearch when v(iso)=$half rise=1 from=1.0n
  meas tran held_bl find v(rbl0) at=$&tsearch
  meas tran held_ref find v(ref) at=$&tsearch
  let held = held_bl - held_ref
  if $runs = 0
    let imbalance_size = abs(v(xs.xcol_xsa_set_b) - v(xs.xcol_xsa_reset_b))
    if vecmax(imbalance_size) > $clip
      meas tran tclip when imbalance_size=$clip rise=1 from=1.0n
      if tclip < 6.0e-9
        set tmeasure = "$&tclip"
      end
    end
  end
  meas tran set_at find v(xs.xcol_xsa_set_b) at=$tmeasure
  meas tran reset_at find v(xs.xcol_xsa_reset_b) at=$tmeasure
  let imbalance = set_at - reset_at
  let count = $runs + 1
  set runs = "$&count"
  echo "search: run $runs, dv $dv V, held $&held V, imbalance $&imbalance V at $tmeasure s"

  * keep the nearest run on each side, halving the weight of a side kept twice
  if imbalance > 0
    set dv_zero = "$dv"
    set imbalance_zero = "$&imbalance"
    set held_zero = "$&held"
    set weight_zero = "$&imbalance"
    set zeros = 1
    if $kept = 1 and $ones = 1
      let halved = ($weight_one) / 2
      set weight_one = "$&halved"
    end
    set kept = 1
  else
    set dv_one = "$dv"
    set imbalance_one = "$&imbalance"
    set held_one = "$&held"
    set weight_one = "$&imbalance"
    set ones = 1
    if $kept = 2 and $zeros = 1
      let halved = ($weight_zero) / 2
      set weight_zero = "$&halved"
    end
    set kept = 2
  end

  * step until the two sides are seen, then false position
  if $ones = 1 and $zeros = 1
    let dv_next = ($dv_one) - ($weight_one) * (($dv_zero) - ($dv_one)) / (($weight_zero) - ($weight_one))
    let width = abs(($dv_zero) - ($dv_one))
  else
    let dv_next = ($dv) - 0.005
    if imbalance > 0
      let dv_next = ($dv) + 0.005
    end
    let width = 1
  end
  if dv_next > 0.04
    let dv_next = 0.04
  end
  if dv_next < -0.04
    let dv_next = -0.04
  end
  let step = abs(dv_next - ($dv))
  set dv = "$&dv_next"
  if width < 0.0002 or step < 2e-05
    set converged = 1
    break
  end
end
rusage all
* A latch that never flipped within the search range has no offset to report.
if $ones = 0 or $zeros = 0
  echo "error: the latch did not decide both ways within dv = +-40 mV"
  quit 1
end
if $converged = 0
  echo "error: the offset search did not converge in $runs runs"
  quit 1
end

* interpolate the held differential at zero imbalance between the two sides
let vos = ($held_one) + (($held_zero) - ($held_one)) * (0 - ($imbalance_one)) / (($imbalance_zero) - ($imbalance_one))
echo "search: $runs runs"
print vos > offset.txt
.endc
.end
