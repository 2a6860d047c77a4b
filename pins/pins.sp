HELDA control: setup, hold, recovery and removal of the input pins

* supply
VDDL vddl 0 {vdd}

* Clock through the source resistance. The rising edges cross 50 % at 2.2, 5.7, 9.2, 12.7 and
* 16.2 ns and each stays high for 2.5 ns, shorter than a real cycle's high phase so that the
* transient stays short. The outputs are read 2.4 ns after each edge, before CLK falls.
VCLK clk_src 0 pwl(0 0 2.175n 0 2.225n {vdd} 4.675n {vdd} 4.725n 0 5.675n 0 5.725n {vdd}
+ 8.175n {vdd} 8.225n 0 9.175n 0 9.225n {vdd} 11.675n {vdd} 11.725n 0 12.675n 0 12.725n {vdd}
+ 15.175n {vdd} 15.225n 0 16.175n 0 16.225n {vdd})
RCLK clk_src clk 200

* Tested inputs through the source resistance, their waveforms set by the search with alter.
* RST_N is released near the first edge. RADDR0, REN and WDATA0 fall near the second edge and
* rise near the third. WEN stays high until then so that the data bit loads, and it falls near
* the fourth edge and rises near the fifth.
VRST rst_n_src 0 pwl(0 0 1n 0)
RRST rst_n_src rst_n 200
VRADDR0 raddr0_src 0 pwl(0 {vdd} 1n {vdd})
RRADDR0 raddr0_src raddr0 200
VREN ren_src 0 pwl(0 {vdd} 1n {vdd})
RREN ren_src ren 200
VWDATA0 wdata0_src 0 pwl(0 {vdd} 1n {vdd})
RWDATA0 wdata0_src wdata0 200
VWEN wen_src 0 pwl(0 {vdd} 1n {vdd})
RWEN wen_src wen 200

* control, every other input low
XCTRL clk rst_n ren 0 0 0 raddr0 wen 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wdata0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rdata15 rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
+ go re we ra3 ra2 ra1 ra0 wa3 wa2 wa1 wa0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vddl 0 helda_ctrl

* 10 fF on every output
CGO go 0 10f
CRE re 0 10f
CWE we 0 10f
CRA3 ra3 0 10f
CRA2 ra2 0 10f
CRA1 ra1 0 10f
CRA0 ra0 0 10f
CWA3 wa3 0 10f
CWA2 wa2 0 10f
CWA1 wa1 0 10f
CWA0 wa0 0 10f
CD15 d15 0 10f
CD14 d14 0 10f
CD13 d13 0 10f
CD12 d12 0 10f
CD11 d11 0 10f
CD10 d10 0 10f
CD9 d9 0 10f
CD8 d8 0 10f
CD7 d7 0 10f
CD6 d6 0 10f
CD5 d5 0 10f
CD4 d4 0 10f
CD3 d3 0 10f
CD2 d2 0 10f
CD1 d1 0 10f
CD0 d0 0 10f
CRD15 rdata15 0 10f
CRD14 rdata14 0 10f
CRD13 rdata13 0 10f
CRD12 rdata12 0 10f
CRD11 rdata11 0 10f
CRD10 rdata10 0 10f
CRD9 rdata9 0 10f
CRD8 rdata8 0 10f
CRD7 rdata7 0 10f
CRD6 rdata6 0 10f
CRD5 rdata5 0 10f
CRD4 rdata4 0 10f
CRD3 rdata3 0 10f
CRD2 rdata2 0 10f
CRD1 rdata1 0 10f
CRD0 rdata0 0 10f

.control
save v(clk) v(rst_n) v(raddr0) v(ren) v(wdata0) v(wen) v(go) v(re) v(we) v(ra0) v(d0)

* keep the search in a plot of its own, because every transient opens a new one
setplot new
set state = "$curplot"
let level = @vddl[dc]
let half = level / 2
set half = "$&half"
let first = 2.2n
let period = 3.5n
let ramp = 50p
let sample = 2.4n
let resolution = 5p
let slack = 0.01p
let short_stop = first + sample + 50p
let full_stop = first + 4 * period + sample + 50p

* Each probe is one input edge near one clock edge. RST_N watches one flop on each branch of
* its buffer tree, and the others the flop that their input feeds.
set probes = ( rst_n raddr0_fall ren_fall wdata0_fall raddr0_rise ren_rise wdata0_rise wen_fall wen_rise )
set nets = ( rst_n raddr0 ren wdata0 raddr0 ren wdata0 wen wen )
set senses = ( rise fall fall fall rise rise rise fall rise )
set watched = ( go ra0 re d0 ra0 re d0 we we )
set edges = ( 1 2 2 2 3 3 3 4 5 )
set new_levels = ( 1 0 0 0 1 1 1 0 1 )
set new_names = ( high low low low high high high low high )

* Brackets of source offsets from the clock edge, 1.28 ns wide for the data inputs, so that
* eight halvings reach 5 ps. Recovery at ss 0.9 V is over 1.1 ns, so RST_N's bracket is wider.
let low = vector(9) * 0 - 0.96n
let high = vector(9) * 0 + 0.32n
let low[0] = -1.6n

* At lo_all every watched flop took the new value and at hi_none every one kept the old. A
* bracket's end counts once a run has shown it.
let lo_all = low
let hi_all = high
let lo_none = low
let hi_none = high
let lo_shown = vector(9) * 0
let hi_shown = vector(9) * 0
let offset = vector(9) * 0
let active = vector(9) * 0

echo "resolution $&resolution vdd $&level period $&period sample $&sample" > pins.txt
let i = 0
while i < 9
  let count = i + 1
  set probe = $probes[$&count]
  let l = low[i]
  let h = high[i]
  echo "bracket $probe $&l $&h" >> pins.txt
  let i = i + 1
end

let run = 0
let finished = 0
repeat 30

  * pick each probe's next offset: the all bracket, then the none bracket, then an end not shown
  let busy = 0
  let data_busy = 0
  let i = 0
  while i < 9
    let active[i] = 1
    if hi_all[i] - lo_all[i] > resolution + slack
      let offset[i] = (lo_all[i] + hi_all[i]) / 2
    else
      if hi_none[i] - lo_none[i] > resolution + slack
        let offset[i] = (lo_none[i] + hi_none[i]) / 2
      else
        if lo_shown[i] = 0
          let offset[i] = low[i]
        else
          if hi_shown[i] = 0
            let offset[i] = high[i]
          else
            let active[i] = 0
            let offset[i] = lo_all[i]
          end
        end
      end
    end
    let busy = busy + active[i]
    if i > 0
      let data_busy = data_busy + active[i]
    end
    let i = i + 1
  end
  if busy = 0
    let finished = 1
    break
  end

  * set the waveforms, each edge 50 ps long and centred on its offset
  let e = first + offset[0]
  let e1 = e - ramp / 2
  let e2 = e + ramp / 2
  alter @vrst[pwl] = [ 0 0 $&e1 0 $&e2 $&level ]
  foreach j 1 2 3
    let m = $j + 3
    let f = first + period + offset[$j]
    let s = first + 2 * period + offset[m]
    let f1 = f - ramp / 2
    let f2 = f + ramp / 2
    let s1 = s - ramp / 2
    let s2 = s + ramp / 2
    let count = $j + 1
    set name = $nets[$&count]
    alter @v{$name}[pwl] = [ 0 $&level $&f1 $&level $&f2 0 $&s1 0 $&s2 $&level ]
  end
  let f = first + 3 * period + offset[7]
  let s = first + 4 * period + offset[8]
  let f1 = f - ramp / 2
  let f2 = f + ramp / 2
  let s1 = s - ramp / 2
  let s2 = s + ramp / 2
  alter @vwen[pwl] = [ 0 $&level $&f1 $&level $&f2 0 $&s1 0 $&s2 $&level ]

  * Start from zero rather than from an operating point, which needs about 300 iterations of
  * gmin stepping. RST_N holds every flop until the first edge, so the state there is known.
  * Once the data probes are done the reset edge runs alone.
  let run = run + 1
  if data_busy = 0
    tran 20p $&short_stop 0 200p uic
  else
    tran 20p $&full_stop 0 200p uic
  end
  set last = "$curplot"
  setplot $state

  * judge every active probe at its own edge
  let i = 0
  while i < 9
    if active[i] = 1
      let count = i + 1
      set probe = $probes[$&count]
      set net = $nets[$&count]
      set sense = $senses[$&count]
      set edge = $edges[$&count]
      set new_level = $new_levels[$&count]
      set new_name = $new_names[$&count]
      let centre = first + ($edge - 1) * period
      let from = centre - period / 2
      let to = centre + period / 2
      let at = centre + sample
      set from = "$&from"
      set to = "$&to"
      set at = "$&at"
      set run = "$&run"
      if i = 0
        set outputs = ( go re we ra0 )
      else
        set outputs = ( $watched[$&count] )
      end

      setplot $last
      let clock_at = -1
      let input_at = -1
      meas tran clock_at when v(clk)=$half rise=1 from=$from to=$to > /dev/null
      meas tran input_at when v($net)=$half $sense=1 from=$from to=$to > /dev/null
      if clock_at < 0 or input_at < 0
        echo "error: $probe has no clock or input crossing in run $run"
        quit 1
      end
      let pin = input_at - clock_at
      set pin = "$&pin"

      * Count the outputs that took the new value. An output is read by its side of half the
      * supply, because near the boundary a flop can still be resolving at the sample, and a
      * band of undecided levels would not move one way with the offset.
      set levels = ""
      let taken = 0
      let watched_count = 0
      foreach output $outputs
        let value = -100
        meas tran value find v($output) at=$at > /dev/null
        if value < -50
          echo "error: $probe has no level of $output in run $run"
          quit 1
        end
        if (value > $half) = $new_level
          let taken = taken + 1
        end
        let watched_count = watched_count + 1
        set levels = "$levels $&value"
      end
      set taken = "$&taken"
      set watched_count = "$&watched_count"
      setplot $state
      let o = offset[i]
      echo "run $run probe $probe offset $&o pin $pin new $new_name levels$levels" >> pins.txt

      * narrow the brackets
      if $taken = $watched_count
        let lo_shown[i] = 1
        if o > lo_all[i]
          let lo_all[i] = o
        end
        if o > lo_none[i]
          let lo_none[i] = o
        end
      else
        if o < hi_all[i]
          let hi_all[i] = o
        end
        if $taken = 0
          let hi_shown[i] = 1
          if o < hi_none[i]
            let hi_none[i] = o
          end
        else
          if o > lo_none[i]
            let lo_none[i] = o
          end
        end
      end

      * stop when the bracket holds no boundary
      if hi_all[i] < low[i] + slack
        let l = low[i]
        echo "error: $probe does not take the new value even at $&l s, the early end of its bracket"
        quit 1
      end
      if lo_none[i] > high[i] - slack
        let h = high[i]
        echo "error: $probe does not keep the old value even at $&h s, the late end of its bracket"
        quit 1
      end
    end
    let i = i + 1
  end
  destroy $last
end
rusage all

if finished = 0
  echo "error: the search did not end within 30 runs"
  quit 1
end
.endc
.end
