HELDA drawn slice: REF slope over a '0' bitline's, extracted slice with fifteen dummy lines on REF
.include spice/helda_precharge.sp
.include spice/helda_sense.sp

* supplies
VDDA vdda 0 {vdd}
VDD vdd 0 {vdd}

* control inputs through the source resistance: release, word line 0, isolation, sense
VPCHB pchb_src 0 pwl(0 0 1.0n 0 1.1n {vdd})
RPCHB pchb_src pchb 1k
VRWL rwl_src 0 pwl(0 0 1.2n 0 1.3n {vdd})
RRWL rwl_src rwl0 1k
VISO iso_src 0 pwl(0 0 2.8n 0 2.9n {vdd})
RISO iso_src iso 1k
VSAE sae_src 0 pwl(0 0 3.0n 0 3.1n {vdd})
RSAE sae_src sae 1k
VD d_src 0 0
RD d_src d 1k

* the other word lines held low through the same resistance
VOFF off 0 0
RRWL1 off rwl1 1k
RRWL2 off rwl2 1k
RRWL3 off rwl3 1k
RRWL4 off rwl4 1k
RRWL5 off rwl5 1k
RRWL6 off rwl6 1k
RRWL7 off rwl7 1k
RRWL8 off rwl8 1k
RRWL9 off rwl9 1k
RRWL10 off rwl10 1k
RRWL11 off rwl11 1k
RRWL12 off rwl12 1k
RRWL13 off rwl13 1k
RRWL14 off rwl14 1k
RRWL15 off rwl15 1k
RWWL0 off wwl0 1k
RWWL1 off wwl1 1k
RWWL2 off wwl2 1k
RWWL3 off wwl3 1k
RWWL4 off wwl4 1k
RWWL5 off wwl5 1k
RWWL6 off wwl6 1k
RWWL7 off wwl7 1k
RWWL8 off wwl8 1k
RWWL9 off wwl9 1k
RWWL10 off wwl10 1k
RWWL11 off wwl11 1k
RWWL12 off wwl12 1k
RWWL13 off wwl13 1k
RWWL14 off wwl14 1k
RWWL15 off wwl15 1k

* word line 0: wire and access gates of the fifteen columns that are not drawn
XWR0 rwl0 0 cparasitic c=35f
XWG0 0 rwl0 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u

* the extracted slice, its output load and REF's wire along the sense amplifier row
XS rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0 pchb iso sae ref d q0 rbl0 wbl0 wblb0 vdda vdd 0 helda_slice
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

* row 0 stores 0, so its read stack discharges RBL; the other rows store 1
* The slice is extracted flat, so the cells' nodes are xs.xcol_xc<row>_q.
.ic v(xs.xcol_xc0_q)=0 v(xs.xcol_xc1_q)={vdd} v(xs.xcol_xc2_q)={vdd} v(xs.xcol_xc3_q)={vdd}
.ic v(xs.xcol_xc4_q)={vdd} v(xs.xcol_xc5_q)={vdd} v(xs.xcol_xc6_q)={vdd} v(xs.xcol_xc7_q)={vdd}
.ic v(xs.xcol_xc8_q)={vdd} v(xs.xcol_xc9_q)={vdd} v(xs.xcol_xc10_q)={vdd} v(xs.xcol_xc11_q)={vdd}
.ic v(xs.xcol_xc12_q)={vdd} v(xs.xcol_xc13_q)={vdd} v(xs.xcol_xc14_q)={vdd} v(xs.xcol_xc15_q)={vdd}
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

.control
save v(rbl0) v(ref) v(rwl0) v(vdd) v(xs.xcol_xsa_srq)
save v(xs.xcol_xc0_q) v(xs.xcol_xc1_q) v(xs.xcol_xc2_q) v(xs.xcol_xc3_q) v(xs.xcol_xc4_q) v(xs.xcol_xc5_q)
save v(xs.xcol_xc6_q) v(xs.xcol_xc7_q) v(xs.xcol_xc8_q) v(xs.xcol_xc9_q) v(xs.xcol_xc10_q) v(xs.xcol_xc11_q)
save v(xs.xcol_xc12_q) v(xs.xcol_xc13_q) v(xs.xcol_xc14_q) v(xs.xcol_xc15_q)
tran 5p 4n 0 20p

* Take each initial value by a measure, so a net that the netlist lacks fails a measure that is used.
* A failed operating point drops the initial conditions, so each start is also checked against them.
meas tran vdd0 find v(vdd) at=0
meas tran q0 find v(xs.xcol_xc0_q) at=0
meas tran q1 find v(xs.xcol_xc1_q) at=0
meas tran q2 find v(xs.xcol_xc2_q) at=0
meas tran q3 find v(xs.xcol_xc3_q) at=0
meas tran q4 find v(xs.xcol_xc4_q) at=0
meas tran q5 find v(xs.xcol_xc5_q) at=0
meas tran q6 find v(xs.xcol_xc6_q) at=0
meas tran q7 find v(xs.xcol_xc7_q) at=0
meas tran q8 find v(xs.xcol_xc8_q) at=0
meas tran q9 find v(xs.xcol_xc9_q) at=0
meas tran q10 find v(xs.xcol_xc10_q) at=0
meas tran q11 find v(xs.xcol_xc11_q) at=0
meas tran q12 find v(xs.xcol_xc12_q) at=0
meas tran q13 find v(xs.xcol_xc13_q) at=0
meas tran q14 find v(xs.xcol_xc14_q) at=0
meas tran q15 find v(xs.xcol_xc15_q) at=0
meas tran srq find v(xs.xcol_xsa_srq) at=0
if q0 > 0.1 * vdd0 or srq > 0.1 * vdd0
  echo "error: cell 0 or the output latch did not start from its initial condition"
  quit 1
end
if q1 < 0.9 * vdd0 or q2 < 0.9 * vdd0 or q3 < 0.9 * vdd0 or q4 < 0.9 * vdd0 or q5 < 0.9 * vdd0 or q6 < 0.9 * vdd0 or q7 < 0.9 * vdd0 or q8 < 0.9 * vdd0 or q9 < 0.9 * vdd0 or q10 < 0.9 * vdd0 or q11 < 0.9 * vdd0 or q12 < 0.9 * vdd0 or q13 < 0.9 * vdd0 or q14 < 0.9 * vdd0 or q15 < 0.9 * vdd0
  echo "error: a cell storing 1 did not start from its initial condition"
  quit 1
end

* window: word line 0 at half swing until RBL has fallen a quarter of the supply
let halfv = vdd0 / 2
meas tran t_start when v(rwl0)=$&halfv rise=1
meas tran rbl_start find v(rbl0) at=$&t_start
meas tran ref_start find v(ref) at=$&t_start
let target = rbl_start - vdd0 / 4
meas tran t_stop when v(rbl0)=$&target fall=1 from=$&t_start
meas tran rbl_stop find v(rbl0) at=$&t_stop
meas tran ref_stop find v(ref) at=$&t_stop
let ratio = (ref_start - ref_stop) / (rbl_start - rbl_stop)
echo "ref_slope_ratio = $&ratio"
rusage all
.endc
.end
