* helda_refcolumn
.subckt helda_refcolumn RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 PCHB ISO SAE REF VDDA VDD VSS
* ISO, SAE and VDD only pass through, on their way to the timing block

* reference rows
XR0 RWL0 REF VDDA VSS helda_refstack
XR1 RWL1 REF VDDA VSS helda_refstack
XR2 RWL2 REF VDDA VSS helda_refstack
XR3 RWL3 REF VDDA VSS helda_refstack
XR4 RWL4 REF VDDA VSS helda_refstack
XR5 RWL5 REF VDDA VSS helda_refstack
XR6 RWL6 REF VDDA VSS helda_refstack
XR7 RWL7 REF VDDA VSS helda_refstack
XR8 RWL8 REF VDDA VSS helda_refstack
XR9 RWL9 REF VDDA VSS helda_refstack
XR10 RWL10 REF VDDA VSS helda_refstack
XR11 RWL11 REF VDDA VSS helda_refstack
XR12 RWL12 REF VDDA VSS helda_refstack
XR13 RWL13 REF VDDA VSS helda_refstack
XR14 RWL14 REF VDDA VSS helda_refstack
XR15 RWL15 REF VDDA VSS helda_refstack

* precharge, sixteen fingers of the data bitline's device
XPC REF PCHB VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=16 ad=1.28p as=1.44p pd=18.4u ps=20.8u

* MIM padding brings C_REF to sixteen data bitlines, so every edge moves REF and RBL alike
XPAD REF VSS cap_cmim w=12.0u l=12.0u
.ends helda_refcolumn
