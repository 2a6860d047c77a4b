* helda_timing
.subckt helda_timing GO CLK RE WE RBLR PCHB RWLE RWLR WWLE ISO SAE VDD VSS
* edge detector on GO
XG0 GO GOB VDD VSS helda_timing_inv wn=0.4u wp=0.8u l=0.13u
XG1 GO GD1 VDD VSS helda_timing_inv wn=0.4u wp=0.8u l=0.13u
XG2 GD1 GD2 VDD VSS helda_timing_inv wn=0.4u wp=0.8u l=0.13u
XG3 GD2 GD3 VDD VSS helda_timing_inv wn=0.4u wp=0.8u l=0.13u
XG4 GD3 GD4 VDD VSS helda_timing_inv wn=0.4u wp=0.8u l=0.13u
XG5 GD4 GDB VDD VSS helda_timing_inv wn=0.4u wp=0.8u l=0.13u
XG6 GDB GD VDD VSS helda_timing_inv wn=0.4u wp=0.8u l=0.13u
* SETB pulses low for five inverter delays after either edge of GO
XPX GO GDB GOB GD SETB VDD VSS helda_timing_aoi22
XPS SETB SET VDD VSS helda_timing_inv wn=0.4u wp=0.8u l=0.13u

* cycle latch, cleared while CLK is low
XLA SET ACT CLK ACTB VDD VSS helda_timing_oai21
XLB ACTB ACT VDD VSS helda_timing_inv wn=0.4u wp=0.8u l=0.13u

* address and write-data settling delay
XD1 ACT AD1 VDD VSS helda_timing_inv wn=0.3u wp=0.6u l=0.3u
XD2 AD1 ACTD VDD VSS helda_timing_inv wn=0.3u wp=0.6u l=0.3u

* read lines released in read cycles only
XPN ACTD RE CLK PCHBB VDD VSS helda_timing_nand3 wn=1.0u wp=1.0u
XPD PCHBB PCHB VDD VSS helda_timing_inv wn=2.0u wp=4.0u l=0.13u

* read wordline enable, one gate after the release, ended by SAE
XRN PCHB SAEB RWLEB VDD VSS helda_timing_nand2 wn=1.0u wp=1.0u
XRD RWLEB RWLE VDD VSS helda_timing_inv wn=2.0u wp=4.0u l=0.13u

* replica wordline, the same gates as a decoded row
XRR RWLE VDD VDD RWLRB VDD VSS helda_timing_nand3 wn=1.2u wp=0.8u
XRW RWLRB RWLR VDD VSS helda_timing_inv wn=1.5u wp=3.0u l=0.13u

* write wordline enable
XWN ACTD WE CLK WWLEB VDD VSS helda_timing_nand3 wn=1.0u wp=1.0u
XWD WWLEB WWLE VDD VSS helda_timing_inv wn=2.0u wp=4.0u l=0.13u

* replica sense and isolation
* A small inverter with an eightfold pmos trips high on RBLR, which offsets the two buffer delays.
XIS RBLR TRIP VDD VSS helda_timing_inv wn=0.3u wp=2.4u l=0.13u
XIB TRIP TRIPB VDD VSS helda_timing_inv wn=0.8u wp=1.6u l=0.13u
XID TRIPB ISO VDD VSS helda_timing_inv wn=3.0u wp=6.0u l=0.13u

* sense enable one gate pair after ISO, low until the lines are released
* PCHB rather than CLK gates SAE, because ISO is still high from the last read when CLK rises.
XSN ISO PCHB SAEB VDD VSS helda_timing_nand2 wn=2.4u wp=2.4u
XSD SAEB SAE VDD VSS helda_timing_inv wn=3.0u wp=6.0u l=0.13u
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
XN1 Y A1 na VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
XN2 na A2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
XN3 Y B1 nb VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
XN4 nb B2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
XP1 pm A1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.36p as=0.36p pd=3.0u ps=3.0u
XP2 pm A2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.36p as=0.36p pd=3.0u ps=3.0u
XP3 Y B1 pm VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.36p as=0.36p pd=3.0u ps=3.0u
XP4 Y B2 pm VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.36p as=0.36p pd=3.0u ps=3.0u
.ends helda_timing_aoi22

.subckt helda_timing_oai21 A1 A2 B Y VDD VSS
* Y = !((A1 + A2) B)
XN1 Y B nm VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
XN2 nm A1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
XN3 nm A2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
XP1 pa A1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.36p as=0.36p pd=3.0u ps=3.0u
XP2 Y A2 pa VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.36p as=0.36p pd=3.0u ps=3.0u
XP3 Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
.ends helda_timing_oai21
