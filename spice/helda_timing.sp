* helda_timing
.subckt helda_timing GO CLK RE WE RBLR PCHB RWLE RWLR WWLE ISO SAE VDD VSS
* clock complement
XCK CLK CLKB VDD VSS helda_timing_inv wn=0.8u wp=1.6u l=0.13u

* GO as it was in the last low phase
* The latch closes as CLK rises, one inverter before the control's flop can move GO.
XG0 GO GOB VDD VSS helda_timing_inv wn=0.8u wp=1.6u l=0.13u
XGL GO GOPB CLKB CLK VDD VSS helda_timing_tinv
XGK GOP GOPB CLK CLKB VDD VSS helda_timing_tinv
XGP GOPB GOP VDD VSS helda_timing_inv wn=0.4u wp=0.8u l=0.13u

* cycle active while GO differs from it and CLK is high, so CLK low clears every enable
XPX GO GOPB GOB GOP SAME VDD VSS helda_timing_aoi22
XAC SAME CLKB ACT VDD VSS helda_timing_nor2

* read lines released in read cycles only
XPN ACT RE CLK PCHBB VDD VSS helda_timing_nand3 wn=2.0u wp=2.0u

* release held past CLK fall
* At ss -20 C 0.9 V SAE rises near the end of the high phase. The delayed copy of PCHBB holds the
* release, and SAE with it, until about 2.0 ns after CLK falls (0.8 ns at ff 1.32 V), so the latch
* resolves before the precharge pulls SAE down. Release still starts one gate after PCHBB.
XPS1 PCHBB PS1 VDD VSS helda_timing_inv wn=0.3u wp=0.6u l=0.4u
XPS2 PS1 PS2 VDD VSS helda_timing_inv wn=0.3u wp=0.6u l=0.4u
XPS3 PS2 PS3 VDD VSS helda_timing_inv wn=0.3u wp=0.6u l=0.4u
XPS4 PS3 PS4 VDD VSS helda_timing_inv wn=0.3u wp=0.6u l=0.4u
XPD PCHBB PS4 PCHB VDD VSS helda_timing_nand2 wn=6.0u wp=8.0u

* read wordline enable beside the release, ended by the replica trip
* The decoder adds two gates, so a wordline still rises after PCHB.
XRN ACT RE SAEB RWLEB VDD VSS helda_timing_nand3 wn=3.0u wp=2.0u
XRD RWLEB RWLE VDD VSS helda_timing_inv wn=5.0u wp=12.0u l=0.13u

* replica wordline, the same gates as a decoded row
XRR RWLE VDD VDD RWLRB VDD VSS helda_timing_nand3 wn=1.2u wp=0.8u
XRW RWLRB RWLR VDD VSS helda_timing_inv wn=1.5u wp=3.0u l=0.13u

* write wordline enable
* The address and data flops switch with GO, and the detector, latch and gates put WWLE
* and RWLE over 150 ps after them.
XWN ACT WE CLK WWLEB VDD VSS helda_timing_nand3 wn=2.0u wp=2.0u
XWD WWLEB WWLE VDD VSS helda_timing_inv wn=4.0u wp=8.0u l=0.13u

* replica sense and isolation
* A small inverter with a thirteenfold pmos trips high on RBLR, which offsets the buffer delays.
XIS RBLR TRIP VDD VSS helda_timing_inv wn=0.3u wp=4.0u l=0.13u
XIB TRIP TRIPB VDD VSS helda_timing_inv wn=0.6u wp=1.2u l=0.13u
XID TRIPB ISO VDD VSS helda_timing_inv wn=4.0u wp=8.0u l=0.13u

* sense enable two stages after ISO, low until the lines are released
* PCHB rather than CLK gates SAE, because the trip holds through the low phase of a read.
* Sixteen latch tails and their coupling capacitors load SAE with about 0.3 pF, hence three buffers.
XSN TRIP PCHB SAEB VDD VSS helda_timing_nand2 wn=2.4u wp=2.4u
XSD1 SAEB SAE1 VDD VSS helda_timing_inv wn=2.0u wp=4.0u l=0.13u
XSD2 SAE1 SAEB2 VDD VSS helda_timing_inv wn=6.0u wp=12.0u l=0.13u
XSD3 SAEB2 SAE VDD VSS helda_timing_inv wn=16.0u wp=32.0u l=0.13u
.ends helda_timing

.subckt helda_timing_inv A Y VDD VSS wn=0.4u wp=0.8u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w={wn} l={l} ad={wn*0.3u} as={wn*0.3u} pd={2*(wn+0.3u)} ps={2*(wn+0.3u)}
XP Y A VDD VDD sg13_lv_pmos w={wp} l={l} ad={wp*0.3u} as={wp*0.3u} pd={2*(wp+0.3u)} ps={2*(wp+0.3u)}
.ends helda_timing_inv

.subckt helda_timing_nand2 A B Y VDD VSS wn=1u wp=1u
XN1 Y A mid VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.3u} as={wn*0.3u} pd={2*(wn+0.3u)} ps={2*(wn+0.3u)}
XN2 mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.3u} as={wn*0.3u} pd={2*(wn+0.3u)} ps={2*(wn+0.3u)}
XP1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.3u} as={wp*0.3u} pd={2*(wp+0.3u)} ps={2*(wp+0.3u)}
XP2 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.3u} as={wp*0.3u} pd={2*(wp+0.3u)} ps={2*(wp+0.3u)}
.ends helda_timing_nand2

.subckt helda_timing_nand3 A B C Y VDD VSS wn=1u wp=1u
XN1 Y A mid1 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.3u} as={wn*0.3u} pd={2*(wn+0.3u)} ps={2*(wn+0.3u)}
XN2 mid1 B mid2 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.3u} as={wn*0.3u} pd={2*(wn+0.3u)} ps={2*(wn+0.3u)}
XN3 mid2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.3u} as={wn*0.3u} pd={2*(wn+0.3u)} ps={2*(wn+0.3u)}
XP1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.3u} as={wp*0.3u} pd={2*(wp+0.3u)} ps={2*(wp+0.3u)}
XP2 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.3u} as={wp*0.3u} pd={2*(wp+0.3u)} ps={2*(wp+0.3u)}
XP3 Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.3u} as={wp*0.3u} pd={2*(wp+0.3u)} ps={2*(wp+0.3u)}
.ends helda_timing_nand3

.subckt helda_timing_aoi22 A1 A2 B1 B2 Y VDD VSS
* Y = !(A1 A2 + B1 B2)
* The falling output starts every cycle, so the pull-down stacks are the wide side.
XN1 Y A1 na VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.72p as=0.72p pd=5.4u ps=5.4u
XN2 na A2 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.72p as=0.72p pd=5.4u ps=5.4u
XN3 Y B1 nb VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.72p as=0.72p pd=5.4u ps=5.4u
XN4 nb B2 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.72p as=0.72p pd=5.4u ps=5.4u
XP1 pm A1 VDD VDD sg13_lv_pmos w=3.0u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
XP2 pm A2 VDD VDD sg13_lv_pmos w=3.0u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
XP3 Y B1 pm VDD sg13_lv_pmos w=3.0u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
XP4 Y B2 pm VDD sg13_lv_pmos w=3.0u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
.ends helda_timing_aoi22

.subckt helda_timing_nor2 A B Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XN2 Y B VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* The rising output is ACT, into three NAND3 inputs, so the series pull-up is wide.
XP1 pm B VDD VDD sg13_lv_pmos w=10.0u l=0.13u ad=3p as=3p pd=20.6u ps=20.6u
XP2 Y A pm VDD sg13_lv_pmos w=10.0u l=0.13u ad=3p as=3p pd=20.6u ps=20.6u
.ends helda_timing_nor2

.subckt helda_timing_tinv A Y EN ENB VDD VSS
* Y = !A while EN is high
XN1 Y EN nm VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XN2 nm A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XP1 Y ENB pm VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.24p as=0.24p pd=2.2u ps=2.2u
XP2 pm A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.24p as=0.24p pd=2.2u ps=2.2u
.ends helda_timing_tinv
