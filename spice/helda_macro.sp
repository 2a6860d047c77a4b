* helda_macro
.subckt helda_macro CLK GO RE WE RA3 RA2 RA1 RA0 WA3 WA2 WA1 WA0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDDA VDD VSS
* timing and replica
XTIM GO CLK RE WE RBLR PCHB RWLE RWLR WWLE ISO SAE VDD VSS helda_timing
XREP RWLR PCHB RBLR VDD VSS helda_replica

* row decoders
XRDEC RA3 RA2 RA1 RA0 RWLE RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 VDD VSS helda_rowdec
XWDEC WA3 WA2 WA1 WA0 WWLE WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 VDD VSS helda_rowdec

* column 0 with the reference column
XS0 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D0 Q0 RBL0 WBL0 WBLB0 VDDA VDD VSS helda_slice

* columns 1 to 15
XCOL1 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D1 Q1 RBL1 WBL1 WBLB1 VDDA VDD VSS helda_column
XCOL2 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D2 Q2 RBL2 WBL2 WBLB2 VDDA VDD VSS helda_column
XCOL3 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D3 Q3 RBL3 WBL3 WBLB3 VDDA VDD VSS helda_column
XCOL4 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D4 Q4 RBL4 WBL4 WBLB4 VDDA VDD VSS helda_column
XCOL5 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D5 Q5 RBL5 WBL5 WBLB5 VDDA VDD VSS helda_column
XCOL6 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D6 Q6 RBL6 WBL6 WBLB6 VDDA VDD VSS helda_column
XCOL7 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D7 Q7 RBL7 WBL7 WBLB7 VDDA VDD VSS helda_column
XCOL8 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D8 Q8 RBL8 WBL8 WBLB8 VDDA VDD VSS helda_column
XCOL9 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D9 Q9 RBL9 WBL9 WBLB9 VDDA VDD VSS helda_column
XCOL10 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D10 Q10 RBL10 WBL10 WBLB10 VDDA VDD VSS helda_column
XCOL11 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D11 Q11 RBL11 WBL11 WBLB11 VDDA VDD VSS helda_column
XCOL12 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D12 Q12 RBL12 WBL12 WBLB12 VDDA VDD VSS helda_column
XCOL13 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D13 Q13 RBL13 WBL13 WBLB13 VDDA VDD VSS helda_column
XCOL14 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D14 Q14 RBL14 WBL14 WBLB14 VDDA VDD VSS helda_column
XCOL15 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D15 Q15 RBL15 WBL15 WBLB15 VDDA VDD VSS helda_column

* bitline wires of columns 1 to 15, which are not drawn
XBW1 RBL1 WBL1 WBLB1 VSS helda_column_wires
XBW2 RBL2 WBL2 WBLB2 VSS helda_column_wires
XBW3 RBL3 WBL3 WBLB3 VSS helda_column_wires
XBW4 RBL4 WBL4 WBLB4 VSS helda_column_wires
XBW5 RBL5 WBL5 WBLB5 VSS helda_column_wires
XBW6 RBL6 WBL6 WBLB6 VSS helda_column_wires
XBW7 RBL7 WBL7 WBLB7 VSS helda_column_wires
XBW8 RBL8 WBL8 WBLB8 VSS helda_column_wires
XBW9 RBL9 WBL9 WBLB9 VSS helda_column_wires
XBW10 RBL10 WBL10 WBLB10 VSS helda_column_wires
XBW11 RBL11 WBL11 WBLB11 VSS helda_column_wires
XBW12 RBL12 WBL12 WBLB12 VSS helda_column_wires
XBW13 RBL13 WBL13 WBLB13 VSS helda_column_wires
XBW14 RBL14 WBL14 WBLB14 VSS helda_column_wires
XBW15 RBL15 WBL15 WBLB15 VSS helda_column_wires

* REF along the sense amplifier row of columns 1 to 15, about 60 um of Metal2
XWREF REF VSS cparasitic c=12f

* wordline wires across columns 1 to 15, at the 0.35 fF/um of the drawn slice's rows
XWR0 RWL0 VSS cparasitic c=35f
XWR1 RWL1 VSS cparasitic c=35f
XWR2 RWL2 VSS cparasitic c=35f
XWR3 RWL3 VSS cparasitic c=35f
XWR4 RWL4 VSS cparasitic c=35f
XWR5 RWL5 VSS cparasitic c=35f
XWR6 RWL6 VSS cparasitic c=35f
XWR7 RWL7 VSS cparasitic c=35f
XWR8 RWL8 VSS cparasitic c=35f
XWR9 RWL9 VSS cparasitic c=35f
XWR10 RWL10 VSS cparasitic c=35f
XWR11 RWL11 VSS cparasitic c=35f
XWR12 RWL12 VSS cparasitic c=35f
XWR13 RWL13 VSS cparasitic c=35f
XWR14 RWL14 VSS cparasitic c=35f
XWR15 RWL15 VSS cparasitic c=35f
XWW0 WWL0 VSS cparasitic c=35f
XWW1 WWL1 VSS cparasitic c=35f
XWW2 WWL2 VSS cparasitic c=35f
XWW3 WWL3 VSS cparasitic c=35f
XWW4 WWL4 VSS cparasitic c=35f
XWW5 WWL5 VSS cparasitic c=35f
XWW6 WWL6 VSS cparasitic c=35f
XWW7 WWL7 VSS cparasitic c=35f
XWW8 WWL8 VSS cparasitic c=35f
XWW9 WWL9 VSS cparasitic c=35f
XWW10 WWL10 VSS cparasitic c=35f
XWW11 WWL11 VSS cparasitic c=35f
XWW12 WWL12 VSS cparasitic c=35f
XWW13 WWL13 VSS cparasitic c=35f
XWW14 WWL14 VSS cparasitic c=35f
XWW15 WWL15 VSS cparasitic c=35f
.ends helda_macro
