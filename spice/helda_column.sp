* helda_column
.subckt helda_column RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D Q RBL WBL WBLB VDDA VDD VSS
* cells
XC0 WWL0 RWL0 WBL WBLB RBL VDDA VSS helda_cell
XC1 WWL1 RWL1 WBL WBLB RBL VDDA VSS helda_cell
XC2 WWL2 RWL2 WBL WBLB RBL VDDA VSS helda_cell
XC3 WWL3 RWL3 WBL WBLB RBL VDDA VSS helda_cell
XC4 WWL4 RWL4 WBL WBLB RBL VDDA VSS helda_cell
XC5 WWL5 RWL5 WBL WBLB RBL VDDA VSS helda_cell
XC6 WWL6 RWL6 WBL WBLB RBL VDDA VSS helda_cell
XC7 WWL7 RWL7 WBL WBLB RBL VDDA VSS helda_cell
XC8 WWL8 RWL8 WBL WBLB RBL VDDA VSS helda_cell
XC9 WWL9 RWL9 WBL WBLB RBL VDDA VSS helda_cell
XC10 WWL10 RWL10 WBL WBLB RBL VDDA VSS helda_cell
XC11 WWL11 RWL11 WBL WBLB RBL VDDA VSS helda_cell
XC12 WWL12 RWL12 WBL WBLB RBL VDDA VSS helda_cell
XC13 WWL13 RWL13 WBL WBLB RBL VDDA VSS helda_cell
XC14 WWL14 RWL14 WBL WBLB RBL VDDA VSS helda_cell
XC15 WWL15 RWL15 WBL WBLB RBL VDDA VSS helda_cell

* periphery
XPC PCHB RBL VDDA helda_precharge
XWD D WBL WBLB VDDA VSS helda_wdriver
XSA ISO SAE RBL REF Q VDD VSS helda_sense

.ends helda_column
