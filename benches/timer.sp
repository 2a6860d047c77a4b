HELDA timer: replica and timing block as extracted, driven as the control drives them

* supply
VDD vdd 0 {vdd}

* clock at 80 MHz, 5 ns high, rising at 2.5, 15 and 27.5 ns
VCLK clk 0 pulse(0 {vdd} 2.5n 50p 50p 4.95n 12.5n)

* GO toggles 200 ps after each clock rise, from a flop-like source through 200 ohm
VGO go_src 0 pulse(0 {vdd} 2.7n 50p 50p 12.45n 25n)
RGO go_src go 200

* read cycles only
VRE re 0 {vdd}
VWE we 0 0

* the blocks under test
XT go clk re we rblr pchb rwle rwlr wwle iso sae vdd 0 helda_timing
XR rwlr pchb rblr vdd 0 helda_replica

* Loads of sixteen columns. Wire capacitances are those of the extracted slice (PCHB 3.6 fF
* over 17 um, ISO 1.3 fF and SAE 7.3 fF a column). Gate loads are taken at 1.2 fF per um of
* gate width at 0.13 um and 1.5 fF per um at 0.2 um.
* PCHB: 32 precharge gates of 0.5 um (sixteen columns and the REF device) and 128 um of band wire
CPCHB pchb 0 46f
* ISO: four isolation gates of 0.4 um and 1.3 fF of wire in each column
CISO iso 0 52f
* SAE: the 6 um tail and 1.6 um of precharge gates, two 1.6 um2 lift capacitors and 7.3 fF of
* wire in each column
CSAE sae 0 370f
* RWLE and WWLE: sixteen decoder EN gates (1.2 um n, 0.8 um p) and 130 um of Metal1
CRWLE rwle 0 64f
CWWLE wwle 0 64f

.control
save v(go) v(clk) v(rwle) v(rwlr) v(xt.trip) v(sae) v(vdd)
tran 10p 40n 0 20p
meas tran vdd0 find v(vdd) at=0
let halfv = vdd0 / 2

* third cycle, GO rising
meas tran t_go when v(go)=$&halfv rise=1 from=26n
meas tran t_rwle when v(rwle)=$&halfv rise=1 from=26n
meas tran t_rwlr when v(rwlr)=$&halfv rise=1 from=26n
meas tran t_trip when v(xt.trip)=$&halfv rise=1 from=26n
meas tran t_sae when v(sae)=$&halfv rise=1 from=26n

* second cycle, GO falling
meas tran t_go_fall when v(go)=$&halfv fall=1 from=14n
meas tran t_rwle_fall when v(rwle)=$&halfv rise=1 from=14n

let go_to_rwle_ps = (t_rwle - t_go) * 1e12
let rwlr_to_trip_ps = (t_trip - t_rwlr) * 1e12
let trip_to_sae_ps = (t_sae - t_trip) * 1e12
let go_fall_to_rwle_ps = (t_rwle_fall - t_go_fall) * 1e12
echo "go_to_rwle_ps = $&go_to_rwle_ps"
echo "rwlr_to_trip_ps = $&rwlr_to_trip_ps"
echo "trip_to_sae_ps = $&trip_to_sae_ps"
echo "go_fall_to_rwle_ps = $&go_fall_to_rwle_ps"
rusage all
.endc
.end
