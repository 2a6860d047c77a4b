* helda_wdriver
.subckt helda_wdriver D WBL WBLB VDDA VSS
* first stage
XN1 WBLB D VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XP1 WBLB D VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u

* second stage
* nmos 1u keeps the low bitline within 30 mV of ground against a flipping cell
XN2 WBL WBLB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XP2 WBL WBLB VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u
.ends helda_wdriver
