HELDA read margin: differential at isolation less the sense amplifier's own offset
.include spice/helda_refcolumn.sp
.include spice/helda_column.sp
.include spice/helda_slice.sp

* mode 0 reads the array, mode 1 holds the wordlines off and drives both lines
.param mode=0 dv=0 vcm={vdd}

* supplies
VDDA vdda 0 {vdd}
VDD vdd 0 {vdd}

* clock and the control's outputs through the source resistance
VCLK clk_src 0 pwl(0 0 3.000n 0 3.100n {vdd} 8.000n {vdd} 8.100n 0 15.500n 0 15.600n {vdd} 20.500n {vdd} 20.600n 0)
RCLK clk_src clk 1k
Vgo go_src 0 pwl(0 0 3.400n 0 3.500n {vdd} 15.900n {vdd} 16.000n 0)
Rgo go_src go 1k
Vra0 ra0_src 0 pwl(0 0 15.900n 0 16.000n {vdd})
Rra0 ra0_src ra0 1k
VRE re 0 {vdd}
VWE we 0 0
VRA3 ra3 0 0
VRA2 ra2 0 0
VRA1 ra1 0 0

* timing, replica and read decoder
XTIM go clk re we rblr pchb rwle rwlr wwle iso sae vdd 0 helda_timing
XREP rwlr pchb rblr vdd 0 helda_replica
XDEC ra3 ra2 ra1 ra0 en rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vdd 0 helda_rowdec
RENA rwle en {mode > 0.5 ? 1e9 : 1}
RENB en 0 {mode > 0.5 ? 1 : 1e9}

* wordline wire and the other fifteen columns' access gates
XWR0 rwl0 0 cparasitic c=11f
XWG0 0 rwl0 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR1 rwl1 0 cparasitic c=11f
XWG1 0 rwl1 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR2 rwl2 0 cparasitic c=11f
XWG2 0 rwl2 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR3 rwl3 0 cparasitic c=11f
XWG3 0 rwl3 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR4 rwl4 0 cparasitic c=11f
XWG4 0 rwl4 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR5 rwl5 0 cparasitic c=11f
XWG5 0 rwl5 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR6 rwl6 0 cparasitic c=11f
XWG6 0 rwl6 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR7 rwl7 0 cparasitic c=11f
XWG7 0 rwl7 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR8 rwl8 0 cparasitic c=11f
XWG8 0 rwl8 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR9 rwl9 0 cparasitic c=11f
XWG9 0 rwl9 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR10 rwl10 0 cparasitic c=11f
XWG10 0 rwl10 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR11 rwl11 0 cparasitic c=11f
XWG11 0 rwl11 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR12 rwl12 0 cparasitic c=11f
XWG12 0 rwl12 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR13 rwl13 0 cparasitic c=11f
XWG13 0 rwl13 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR14 rwl14 0 cparasitic c=11f
XWG14 0 rwl14 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u
XWR15 rwl15 0 cparasitic c=11f
XWG15 0 rwl15 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u

* column 0 and the reference column
XS rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb iso sae ref 0 q0 rbl0 vdda vdd 0 helda_slice
CQ0 q0 0 5f

* fifteen dummy bitlines, each with its own sense amplifier on REF
XPD1 pchb dbl1 vdda helda_precharge
XSD1 iso sae dbl1 ref dq1 vdd 0 helda_sense
XLD1 dbl1 0 cparasitic c=16f
CQD1 dq1 0 5f
XPD2 pchb dbl2 vdda helda_precharge
XSD2 iso sae dbl2 ref dq2 vdd 0 helda_sense
XLD2 dbl2 0 cparasitic c=16f
CQD2 dq2 0 5f
XPD3 pchb dbl3 vdda helda_precharge
XSD3 iso sae dbl3 ref dq3 vdd 0 helda_sense
XLD3 dbl3 0 cparasitic c=16f
CQD3 dq3 0 5f
XPD4 pchb dbl4 vdda helda_precharge
XSD4 iso sae dbl4 ref dq4 vdd 0 helda_sense
XLD4 dbl4 0 cparasitic c=16f
CQD4 dq4 0 5f
XPD5 pchb dbl5 vdda helda_precharge
XSD5 iso sae dbl5 ref dq5 vdd 0 helda_sense
XLD5 dbl5 0 cparasitic c=16f
CQD5 dq5 0 5f
XPD6 pchb dbl6 vdda helda_precharge
XSD6 iso sae dbl6 ref dq6 vdd 0 helda_sense
XLD6 dbl6 0 cparasitic c=16f
CQD6 dq6 0 5f
XPD7 pchb dbl7 vdda helda_precharge
XSD7 iso sae dbl7 ref dq7 vdd 0 helda_sense
XLD7 dbl7 0 cparasitic c=16f
CQD7 dq7 0 5f
XPD8 pchb dbl8 vdda helda_precharge
XSD8 iso sae dbl8 ref dq8 vdd 0 helda_sense
XLD8 dbl8 0 cparasitic c=16f
CQD8 dq8 0 5f
XPD9 pchb dbl9 vdda helda_precharge
XSD9 iso sae dbl9 ref dq9 vdd 0 helda_sense
XLD9 dbl9 0 cparasitic c=16f
CQD9 dq9 0 5f
XPD10 pchb dbl10 vdda helda_precharge
XSD10 iso sae dbl10 ref dq10 vdd 0 helda_sense
XLD10 dbl10 0 cparasitic c=16f
CQD10 dq10 0 5f
XPD11 pchb dbl11 vdda helda_precharge
XSD11 iso sae dbl11 ref dq11 vdd 0 helda_sense
XLD11 dbl11 0 cparasitic c=16f
CQD11 dq11 0 5f
XPD12 pchb dbl12 vdda helda_precharge
XSD12 iso sae dbl12 ref dq12 vdd 0 helda_sense
XLD12 dbl12 0 cparasitic c=16f
CQD12 dq12 0 5f
XPD13 pchb dbl13 vdda helda_precharge
XSD13 iso sae dbl13 ref dq13 vdd 0 helda_sense
XLD13 dbl13 0 cparasitic c=16f
CQD13 dq13 0 5f
XPD14 pchb dbl14 vdda helda_precharge
XSD14 iso sae dbl14 ref dq14 vdd 0 helda_sense
XLD14 dbl14 0 cparasitic c=16f
CQD14 dq14 0 5f
XPD15 pchb dbl15 vdda helda_precharge
XSD15 iso sae dbl15 ref dq15 vdd 0 helda_sense
XLD15 dbl15 0 cparasitic c=16f
CQD15 dq15 0 5f

* line sources for the offset search
VBLS bl_src 0 {vcm + dv}
RBLS bl_src rbl0 {mode > 0.5 ? 100 : 1e9}
VREFS ref_src 0 {vcm}
RREFS ref_src ref {mode > 0.5 ? 100 : 1e9}

* row 1 stores 1, every other row 0, so fifteen unselected cells leak on a '1' read
.ic v(xs.xcol.xc0.q)=0 v(xs.xcol.xc1.q)={vdd} v(xs.xcol.xc2.q)=0 v(xs.xcol.xc3.q)=0 v(xs.xcol.xc4.q)=0 v(xs.xcol.xc5.q)=0 v(xs.xcol.xc6.q)=0 v(xs.xcol.xc7.q)=0 v(xs.xcol.xc8.q)=0 v(xs.xcol.xc9.q)=0 v(xs.xcol.xc10.q)=0 v(xs.xcol.xc11.q)=0 v(xs.xcol.xc12.q)=0 v(xs.xcol.xc13.q)=0 v(xs.xcol.xc14.q)=0 v(xs.xcol.xc15.q)=0
.ic v(xs.xcol.xsa.srq)=0 v(xs.xcol.xsa.srqb)={vdd}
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
set wr_singlescale
set wr_vecnames
save v(rbl0) v(ref) v(iso) v(q0) v(vdd) v(xs.xcol.xc0.q) v(xs.xcol.xc1.q)
tran 20p 22.0n 0 100p
wrdata wave.txt v(rbl0) v(ref) v(iso)

* A failed operating point drops the initial conditions, so check the two read cells.
let start0 = v(xs.xcol.xc0.q)[0] / v(vdd)[0]
let start1 = v(xs.xcol.xc1.q)[0] / v(vdd)[0]
if start0 > 0.1 or start1 < 0.9
  echo "error: the read cells did not start from their initial conditions"
  quit 1
end

* common mode of the search from REF at the two isolation instants
let halfv = v(vdd)[0] / 2
set half = "$&halfv"
meas tran tiso0 when v(iso)=$half rise=1 from=3.0n
meas tran tiso1 when v(iso)=$half rise=1 from=15.5n
meas tran ref0 find v(ref) at=$&tiso0
meas tran ref1 find v(ref) at=$&tiso1
let vcmv = (ref0 + ref1) / 2
alterparam mode = 1
alterparam vcm = $&vcmv

* bisect on Q after the first read cycle
set low = -0.04
set high = 0.04
set ones = 0
set zeros = 0
repeat 7
  let middle = ($low + $high) / 2
  set value = "$&middle"
  alterparam dv = $value
  reset
  tran 20p 9.0n 0 100p
  let qend = v(q0)[length(v(q0)) - 1]
  if qend > $half
    set high = $value
    set ones = 1
  else
    set low = $value
    set zeros = 1
  end
end
* A latch that never flipped within the search range has no offset to report.
if $ones = 0 or $zeros = 0
  echo "error: Q did not take both values within dv = +-40 mV"
  quit 1
end
let vos = ($low + $high) / 2
print vos > offset.txt
.endc
.end
