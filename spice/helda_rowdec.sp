* helda_rowdec
.subckt helda_rowdec A3 A2 A1 A0 EN WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 VDD VSS
* address complements
XI0 A0 A0B VDD VSS helda_rowdec_inv
XI1 A1 A1B VDD VSS helda_rowdec_inv
XI2 A2 A2B VDD VSS helda_rowdec_inv
XI3 A3 A3B VDD VSS helda_rowdec_inv

* predecode A1 A0
XL0 A1B A0B L0 VDD VSS helda_rowdec_and2
XL1 A1B A0 L1 VDD VSS helda_rowdec_and2
XL2 A1 A0B L2 VDD VSS helda_rowdec_and2
XL3 A1 A0 L3 VDD VSS helda_rowdec_and2

* predecode A3 A2
XH0 A3B A2B H0 VDD VSS helda_rowdec_and2
XH1 A3B A2 H1 VDD VSS helda_rowdec_and2
XH2 A3 A2B H2 VDD VSS helda_rowdec_and2
XH3 A3 A2 H3 VDD VSS helda_rowdec_and2

* row gates
XW0 H0 L0 EN WL0 VDD VSS helda_rowdec_row
XW1 H0 L1 EN WL1 VDD VSS helda_rowdec_row
XW2 H0 L2 EN WL2 VDD VSS helda_rowdec_row
XW3 H0 L3 EN WL3 VDD VSS helda_rowdec_row
XW4 H1 L0 EN WL4 VDD VSS helda_rowdec_row
XW5 H1 L1 EN WL5 VDD VSS helda_rowdec_row
XW6 H1 L2 EN WL6 VDD VSS helda_rowdec_row
XW7 H1 L3 EN WL7 VDD VSS helda_rowdec_row
XW8 H2 L0 EN WL8 VDD VSS helda_rowdec_row
XW9 H2 L1 EN WL9 VDD VSS helda_rowdec_row
XW10 H2 L2 EN WL10 VDD VSS helda_rowdec_row
XW11 H2 L3 EN WL11 VDD VSS helda_rowdec_row
XW12 H3 L0 EN WL12 VDD VSS helda_rowdec_row
XW13 H3 L1 EN WL13 VDD VSS helda_rowdec_row
XW14 H3 L2 EN WL14 VDD VSS helda_rowdec_row
XW15 H3 L3 EN WL15 VDD VSS helda_rowdec_row
.ends helda_rowdec

.subckt helda_rowdec_inv A Y VDD VSS
* drives four predecode gates
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XP Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
.ends helda_rowdec_inv

.subckt helda_rowdec_and2 A B Y VDD VSS
XN1 YB A mid VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.24p as=0.24p pd=2.2u ps=2.2u
XN2 mid B VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.24p as=0.24p pd=2.2u ps=2.2u
XP1 YB A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.24p as=0.24p pd=2.2u ps=2.2u
XP2 YB B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.24p as=0.24p pd=2.2u ps=2.2u
* drives four row gates and 20 um of wire
XN3 Y YB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.24p as=0.24p pd=2.2u ps=2.2u
XP3 Y YB VDD VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.48p as=0.48p pd=3.8u ps=3.8u
.ends helda_rowdec_and2

.subckt helda_rowdec_row H L EN WL VDD VSS
* the late enable sits nearest the output, where its stack below is already discharged
XN1 WLB EN mid1 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.36p as=0.36p pd=3.0u ps=3.0u
XN2 mid1 L mid2 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.36p as=0.36p pd=3.0u ps=3.0u
XN3 mid2 H VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.36p as=0.36p pd=3.0u ps=3.0u
XP1 WLB H VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.24p as=0.24p pd=2.2u ps=2.2u
XP2 WLB L VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.24p as=0.24p pd=2.2u ps=2.2u
XP3 WLB EN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.24p as=0.24p pd=2.2u ps=2.2u
* wordline driver, about 40 fF of gates and wire on a read row
XN4 WL WLB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u
XP4 WL WLB VDD VDD sg13_lv_pmos w=3.0u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
.ends helda_rowdec_row
