* helda_cell
.subckt helda_cell WWL RWL WBL WBLB RBL VDDA VSS
* storage latch
* minimum-width, 1 um long pull-ups lose to the access devices early in a write and leak 0.5 nA/um
XPU1 q qb VDDA VDDA sg13_lv_pmos w=0.15u l=1.0u ad=0.045p as=0.045p pd=0.9u ps=0.9u
XPU2 qb q VDDA VDDA sg13_lv_pmos w=0.15u l=1.0u ad=0.045p as=0.045p pd=0.9u ps=0.9u
* Pull-downs at 1.33 times the access width hold the cell with both write bitlines high and WWL on.
* Minimum length has the lowest off current here (1.9 nA/um at ff 85 C).
XPD1 q qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
XPD2 qb q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u

* write access
* strong against the pull-ups for a write trip near a fifth of the supply at ss -20 C 0.9 V
XAX1 WBL WWL q VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.135p as=0.135p pd=1.5u ps=1.5u
XAX2 WBLB WWL qb VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.135p as=0.135p pd=1.5u ps=1.5u

* read stack, conducts when QB is high
* Long storage device for matching, at 0.2 um2 because its gate leaks 4.8 nA/um2 at ff 85 C
* 1.32 V: sigma(I)/I 4.2 %, 11.1 uA at ss -20 C 0.9 V (200 stacks, mos_ss_mismatch, seed 7).
XRS stack qb VSS VSS sg13_lv_nmos w=0.25u l=0.8u ad=0.075p as=0.075p pd=1.1u ps=1.1u
* access device at minimum length for low off current on the precharged bitline
XRA RBL RWL stack VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
.ends helda_cell
