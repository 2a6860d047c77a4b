* helda_sense offset and resolve time
.param vdd=1.2
.param dv=0
.param q_start=0
.option method=gear reltol=1e-4

* Supply and input lines, common mode VDD - 0.1 V
vdd vdd 0 {vdd}
vbl bl_drive 0 {vdd - 0.1 + dv / 2}
vref ref_drive 0 {vdd - 0.1 - dv / 2}
rbl bl_drive bl 1k
rref ref_drive ref 1k

* ISO, then SAE one gate later, both falling at 6.2 ns
viso iso_drive 0 pulse(0 {vdd} 0.2n 50p 50p 6n 20n)
vsae sae_drive 0 pulse(0 {vdd} 0.29n 50p 50p 5.91n 20n)
riso iso_drive iso 1k
rsae sae_drive sae 1k

* Sense amplifier with a multiplexer input as load
xdut iso sae bl ref q vdd 0 helda_sense
cq q 0 5f
.ic v(xdut.srq)={vdd * q_start} v(xdut.srqb)={vdd * (1 - q_start)}

.control
save v(q) v(sae) v(vdd)

* Results live in the constant plot, because each tran starts a plot of its own
let dv_low = -0.06
let dv_high = 0.06
let dv_try = 0
let ones = 0
let zeros = 0
let step = 0
let vos_mv = 0
let vcm = 0
let v_bl = 0
let v_ref = 0
let half = 0
let q_rise = -1
let q_fall = -1
let t_rise = 0
let t_fall = 0
let t_resolve_ps = 0

* Bisect the offset on dv, reading Q after the falling edge. The sources are set by alter,
* so that no step reloads the circuit, from the common mode VDD - 0.1 V.
let vcm = @vdd[dc] - 0.1
while step < 12
  let dv_try = (dv_low + dv_high) / 2
  let v_bl = vcm + dv_try / 2
  let v_ref = vcm - dv_try / 2
  alter vbl dc = $&v_bl
  alter vref dc = $&v_ref
  tran 5p 6.5n 0 50p
  let vdd_v = v(vdd)[0]
  let q_end = v(q)[length(v(q)) - 1]
  if q_end > 0.8 * vdd_v
    let dv_high = dv_try
    let ones = ones + 1
  else
    if q_end < 0.2 * vdd_v
      let dv_low = dv_try
      let zeros = zeros + 1
    else
      echo "error: Q ends at $&q_end V, no logic level"
      quit 1
    end
  end
  let step = step + 1
end

* A latch that never flips has no offset to report
if ones * zeros = 0
  echo "error: Q never flipped within dv = +-60 mV"
  quit 1
end
let vos_mv = 1000 * (dv_low + dv_high) / 2

* Resolve time with 20 mV, Q rising and then Q falling
alterparam dv = 0.02
alterparam q_start = 0
reset
tran 5p 6.5n 0 50p
let half = v(vdd)[0] / 2
meas tran sae_rise when v(sae)=$&half rise=1
meas tran q_rise when v(q)=$&half rise=1
if q_rise < 0
  echo "error: Q did not rise with dv = 20 mV"
  quit 1
end
let t_rise = q_rise - sae_rise
alterparam dv = -0.02
alterparam q_start = 1
reset
tran 5p 6.5n 0 50p
let half = v(vdd)[0] / 2
meas tran sae_rise_again when v(sae)=$&half rise=1
meas tran q_fall when v(q)=$&half fall=1
if q_fall < 0
  echo "error: Q did not fall with dv = -20 mV"
  quit 1
end
let t_fall = q_fall - sae_rise_again
let t_resolve_ps = 1e12 * t_rise
if t_fall > t_rise
  let t_resolve_ps = 1e12 * t_fall
end

echo "vos_mv = $&vos_mv"
echo "t_resolve_ps = $&t_resolve_ps"
rusage all
.endc

.end
