HELDA row decoder: EN rise to the selected wordline

* supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* address 5 (A2 and A0 high) through the control's source resistance
VA0 a0_src 0 {vdd}
RA0 a0_src a0 200
VA1 a1_src 0 0
RA1 a1_src a1 200
VA2 a2_src 0 {vdd}
RA2 a2_src a2 200
VA3 a3_src 0 0
RA3 a3_src a3 200

* enable pulse with 50 ps edges
VEN en_src 0 pulse(0 {vdd} 1n 50p 50p 2n 10n)
REN en_src en 200

XDUT a3 a2 a1 a0 en wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 vdd vss helda_rowdec

* Each wordline carries the read row's load: the RA gates of 16 cells and 8 reference stacks
* (0.6/0.13 each) as equivalent devices with source and drain at VSS, and 130 um of wire at 0.35 fF/um.
.subckt wordline_load wl vss
XRA vss wl vss vss sg13_lv_nmos w=0.6u l=0.13u m=24 ad=0.1p as=0.1p pd=1.0u ps=1.0u
CWIRE wl vss 45.5f
.ends wordline_load
XL0 wl0 vss wordline_load
XL1 wl1 vss wordline_load
XL2 wl2 vss wordline_load
XL3 wl3 vss wordline_load
XL4 wl4 vss wordline_load
XL5 wl5 vss wordline_load
XL6 wl6 vss wordline_load
XL7 wl7 vss wordline_load
XL8 wl8 vss wordline_load
XL9 wl9 vss wordline_load
XL10 wl10 vss wordline_load
XL11 wl11 vss wordline_load
XL12 wl12 vss wordline_load
XL13 wl13 vss wordline_load
XL14 wl14 vss wordline_load
XL15 wl15 vss wordline_load

.tran 2p 4n

.control
save v(en) v(wl5) v(wl4) v(vdd)
run
rusage all

* time from EN at half swing to the selected wordline at half swing, both rising
let half = v(vdd)[0] / 2
meas tran t_en_wl trig v(en) val=$&half rise=1 targ v(wl5) val=$&half rise=1
let en_to_wl_ps = 1e12 * t_en_wl
echo "en_to_wl_ps = $&en_to_wl_ps"

* a row that is not selected must stay low
meas tran wl4_max max v(wl4)
if wl4_max > half
  echo "error: an unselected wordline rose"
  quit 1
end
.endc
.end
