HELDA timing chain: address to wordline enable and clock to sense enable, with the control

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* clock, reset and inputs through the source resistance, edges at 5, 17.5, 30 and 42.5 ns
VCLK clk_src 0 pwl(0 0 5.000n 0 5.100n {vdd} 10.000n {vdd} 10.100n 0 17.500n 0 17.600n {vdd} 22.500n {vdd} 22.600n 0 30.000n 0 30.100n {vdd} 35.000n {vdd} 35.100n 0 42.500n 0 42.600n {vdd} 47.500n {vdd} 47.600n 0)
RCLK clk_src clk 1k
VRST rst_n_src 0 pwl(0 0 1.000n 0 1.100n {vdd})
RRST rst_n_src rst_n 1k
VREN ren_src 0 pwl(0 0 1.000n 0 1.100n {vdd})
RREN ren_src ren 1k
VWEN wen_src 0 pwl(0 0 1.000n 0 1.100n {vdd})
RWEN wen_src wen 1k

* Both addresses step between 0 and 15, so every bit of both ports changes at every edge and
* each bit rises twice and falls twice.
VADDR addr_src 0 pwl(0 0 1.000n 0 1.100n {vdd} 6.000n {vdd} 6.100n 0 18.500n 0 18.600n {vdd} 31.000n {vdd} 31.100n 0)
RRADDR3 addr_src raddr3 1k
RRADDR2 addr_src raddr2 1k
RRADDR1 addr_src raddr1 1k
RRADDR0 addr_src raddr0 1k
RWADDR3 addr_src waddr3 1k
RWADDR2 addr_src waddr2 1k
RWADDR1 addr_src waddr1 1k
RWADDR0 addr_src waddr0 1k

* write data and sense outputs held low, so D and RDATA stay low and need no load
VLOW low_src 0 0
RWD15 low_src wdata15 1k
RWD14 low_src wdata14 1k
RWD13 low_src wdata13 1k
RWD12 low_src wdata12 1k
RWD11 low_src wdata11 1k
RWD10 low_src wdata10 1k
RWD9 low_src wdata9 1k
RWD8 low_src wdata8 1k
RWD7 low_src wdata7 1k
RWD6 low_src wdata6 1k
RWD5 low_src wdata5 1k
RWD4 low_src wdata4 1k
RWD3 low_src wdata3 1k
RWD2 low_src wdata2 1k
RWD1 low_src wdata1 1k
RWD0 low_src wdata0 1k
RQ15 low_src q15 1k
RQ14 low_src q14 1k
RQ13 low_src q13 1k
RQ12 low_src q12 1k
RQ11 low_src q11 1k
RQ10 low_src q10 1k
RQ9 low_src q9 1k
RQ8 low_src q8 1k
RQ7 low_src q7 1k
RQ6 low_src q6 1k
RQ5 low_src q5 1k
RQ4 low_src q4 1k
RQ3 low_src q3 1k
RQ2 low_src q2 1k
RQ1 low_src q1 1k
RQ0 low_src q0 1k

* control
XCTRL clk rst_n ren raddr3 raddr2 raddr1 raddr0 wen waddr3 waddr2 waddr1 waddr0
+ wdata15 wdata14 wdata13 wdata12 wdata11 wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ rdata15 rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
+ go re we ra3 ra2 ra1 ra0 wa3 wa2 wa1 wa0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vddl 0 helda_ctrl

* timing, replica and both row decoders as in the macro
XTIM go clk re we rblr pchb rwle rwlr wwle iso sae vdd 0 helda_timing
XREP rwlr pchb rblr vdd 0 helda_replica
XRDEC ra3 ra2 ra1 ra0 rwle rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vdd 0 helda_rowdec
XWDEC wa3 wa2 wa1 wa0 wwle wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0 vdd 0 helda_rowdec

* Each read row carries sixteen cell access gates and the reference row's eight fingers
* (24 x 0.6 um), each write row thirty-two write access gates (32 x 0.45 um), beside the
* wordline wires of the macro.
XWR0 rwl0 0 cparasitic c=11f
XGR0 0 rwl0 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=24 ad=4.3p as=4.3p pd=39u ps=39u
XWR1 rwl1 0 cparasitic c=11f
XGR1 0 rwl1 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=24 ad=4.3p as=4.3p pd=39u ps=39u
XWR2 rwl2 0 cparasitic c=11f
XGR2 0 rwl2 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=24 ad=4.3p as=4.3p pd=39u ps=39u
XWR3 rwl3 0 cparasitic c=11f
XGR3 0 rwl3 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=24 ad=4.3p as=4.3p pd=39u ps=39u
XWR4 rwl4 0 cparasitic c=11f
XGR4 0 rwl4 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=24 ad=4.3p as=4.3p pd=39u ps=39u
XWR5 rwl5 0 cparasitic c=11f
XGR5 0 rwl5 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=24 ad=4.3p as=4.3p pd=39u ps=39u
XWR6 rwl6 0 cparasitic c=11f
XGR6 0 rwl6 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=24 ad=4.3p as=4.3p pd=39u ps=39u
XWR7 rwl7 0 cparasitic c=11f
XGR7 0 rwl7 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=24 ad=4.3p as=4.3p pd=39u ps=39u
XWR8 rwl8 0 cparasitic c=11f
XGR8 0 rwl8 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=24 ad=4.3p as=4.3p pd=39u ps=39u
XWR9 rwl9 0 cparasitic c=11f
XGR9 0 rwl9 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=24 ad=4.3p as=4.3p pd=39u ps=39u
XWR10 rwl10 0 cparasitic c=11f
XGR10 0 rwl10 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=24 ad=4.3p as=4.3p pd=39u ps=39u
XWR11 rwl11 0 cparasitic c=11f
XGR11 0 rwl11 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=24 ad=4.3p as=4.3p pd=39u ps=39u
XWR12 rwl12 0 cparasitic c=11f
XGR12 0 rwl12 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=24 ad=4.3p as=4.3p pd=39u ps=39u
XWR13 rwl13 0 cparasitic c=11f
XGR13 0 rwl13 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=24 ad=4.3p as=4.3p pd=39u ps=39u
XWR14 rwl14 0 cparasitic c=11f
XGR14 0 rwl14 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=24 ad=4.3p as=4.3p pd=39u ps=39u
XWR15 rwl15 0 cparasitic c=11f
XGR15 0 rwl15 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=24 ad=4.3p as=4.3p pd=39u ps=39u
XWW0 wwl0 0 cparasitic c=11f
XGW0 0 wwl0 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=32 ad=4.3p as=4.3p pd=48u ps=48u
XWW1 wwl1 0 cparasitic c=11f
XGW1 0 wwl1 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=32 ad=4.3p as=4.3p pd=48u ps=48u
XWW2 wwl2 0 cparasitic c=11f
XGW2 0 wwl2 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=32 ad=4.3p as=4.3p pd=48u ps=48u
XWW3 wwl3 0 cparasitic c=11f
XGW3 0 wwl3 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=32 ad=4.3p as=4.3p pd=48u ps=48u
XWW4 wwl4 0 cparasitic c=11f
XGW4 0 wwl4 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=32 ad=4.3p as=4.3p pd=48u ps=48u
XWW5 wwl5 0 cparasitic c=11f
XGW5 0 wwl5 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=32 ad=4.3p as=4.3p pd=48u ps=48u
XWW6 wwl6 0 cparasitic c=11f
XGW6 0 wwl6 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=32 ad=4.3p as=4.3p pd=48u ps=48u
XWW7 wwl7 0 cparasitic c=11f
XGW7 0 wwl7 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=32 ad=4.3p as=4.3p pd=48u ps=48u
XWW8 wwl8 0 cparasitic c=11f
XGW8 0 wwl8 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=32 ad=4.3p as=4.3p pd=48u ps=48u
XWW9 wwl9 0 cparasitic c=11f
XGW9 0 wwl9 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=32 ad=4.3p as=4.3p pd=48u ps=48u
XWW10 wwl10 0 cparasitic c=11f
XGW10 0 wwl10 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=32 ad=4.3p as=4.3p pd=48u ps=48u
XWW11 wwl11 0 cparasitic c=11f
XGW11 0 wwl11 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=32 ad=4.3p as=4.3p pd=48u ps=48u
XWW12 wwl12 0 cparasitic c=11f
XGW12 0 wwl12 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=32 ad=4.3p as=4.3p pd=48u ps=48u
XWW13 wwl13 0 cparasitic c=11f
XGW13 0 wwl13 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=32 ad=4.3p as=4.3p pd=48u ps=48u
XWW14 wwl14 0 cparasitic c=11f
XGW14 0 wwl14 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=32 ad=4.3p as=4.3p pd=48u ps=48u
XWW15 wwl15 0 cparasitic c=11f
XGW15 0 wwl15 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=32 ad=4.3p as=4.3p pd=48u ps=48u

* The enables drive the column periphery, modelled by its gates: PCHB sixteen bitline
* precharge devices and the reference column's (16 um), ISO thirty-two isolation devices
* (25.6 um), SAE sixteen latch tails (96 um at 0.2 um), their precharge devices (25.6 um) and
* thirty-two 1.6 um2 lift capacitors.
XLPCHB vdd pchb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=32 ad=4.8p as=4.8p pd=42u ps=42u
XLISO vdd iso vdd vdd sg13_lv_pmos w=25.6u l=0.13u ng=32 ad=7.7p as=7.7p pd=61u ps=61u
XLSAET 0 sae 0 0 sg13_lv_nmos w=96u l=0.2u ng=16 ad=28.8p as=28.8p pd=202u ps=202u
XLSAEP vdd sae vdd vdd sg13_lv_pmos w=25.6u l=0.13u ng=64 ad=7.7p as=7.7p pd=90u ps=90u
XLSAEC sae vdd cap_cmim w=7.155u l=7.155u

* outputs as in the access bench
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

.tran 50p 48n 0 100p

.control
save v(clk) v(rwle) v(wwle) v(sae) v(vdd) v(ra3) v(ra2) v(ra1) v(ra0) v(wa3) v(wa2) v(wa1) v(wa0)
run
rusage all

let half = v(vdd)[0] / 2
let read_gap_ps = 1e12
let write_gap_ps = 1e12
let t_clk_sae_ps = 0

* Measure each cycle within its high phase. A failed measure keeps the -1 set before it.
let cycle = 1
while cycle <= 4
  let start = 5n + (cycle - 1) * 12.5n
  let stop = start + 5n

  * find the clock, enable and sense enable edges
  let t_clk_$&cycle = -1
  let t_rwle_$&cycle = -1
  let t_wwle_$&cycle = -1
  let t_sae_$&cycle = -1
  meas tran t_clk_$&cycle when v(clk)=$&half rise=1 from=$&start to=$&stop
  meas tran t_rwle_$&cycle when v(rwle)=$&half rise=1 from=$&start to=$&stop
  meas tran t_wwle_$&cycle when v(wwle)=$&half rise=1 from=$&start to=$&stop
  meas tran t_sae_$&cycle when v(sae)=$&half rise=1 from=$&start to=$&stop
  let t_clk = t_clk_$&cycle
  let t_rwle = t_rwle_$&cycle
  let t_wwle = t_wwle_$&cycle
  let t_sae = t_sae_$&cycle
  if t_clk < 0 or t_rwle < 0 or t_wwle < 0 or t_sae < 0
    echo "error: cycle $&cycle lacks a CLK, RWLE, WWLE or SAE edge in its high phase"
    quit 1
  end

  * find the last change of every address bit in the high phase
  let last_ra = 0
  let last_wa = 0
  foreach port ra wa
    foreach bit 3 2 1 0
      let t_{$port}{$bit}_$&cycle = -1
      meas tran t_{$port}{$bit}_$&cycle when v({$port}{$bit})=$&half cross=last from=$&start to=$&stop
      let change = t_{$port}{$bit}_$&cycle
      if change < 0
        echo "error: {$port}{$bit} does not change in cycle $&cycle"
        quit 1
      end
      if change > last_$port
        let last_$port = change
      end
    end
  end

  * keep the worst gap and delay of every cycle
  let gap_read = 1e12 * (t_rwle - last_ra)
  let gap_write = 1e12 * (t_wwle - last_wa)
  let delay_sae = 1e12 * (t_sae - t_clk)
  echo "cycle $&cycle: read gap $&gap_read ps, write gap $&gap_write ps, CLK to SAE $&delay_sae ps"
  if gap_read < read_gap_ps
    let read_gap_ps = gap_read
  end
  if gap_write < write_gap_ps
    let write_gap_ps = gap_write
  end
  if delay_sae > t_clk_sae_ps
    let t_clk_sae_ps = delay_sae
  end
  let cycle = cycle + 1
end

let addr_gap_ps = read_gap_ps
if write_gap_ps < addr_gap_ps
  let addr_gap_ps = write_gap_ps
end
echo "read_gap_ps = $&read_gap_ps"
echo "write_gap_ps = $&write_gap_ps"
echo "addr_gap_ps = $&addr_gap_ps"
echo "t_clk_sae_ps = $&t_clk_sae_ps"
.endc
.end
