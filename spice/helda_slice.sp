* helda_slice
.subckt helda_slice RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D Q RBL WBL WBLB VDDA VDD VSS
* column 0
XCOL RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D Q RBL WBL WBLB VDDA VDD VSS helda_column

* reference column beside it
XREF RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 PCHB ISO SAE REF VDDA VDD VSS helda_refcolumn
.ends helda_slice
