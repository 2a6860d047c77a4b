* helda_macro
.subckt helda_macro CLK GO RE WE RA3 RA2 RA1 RA0 WA3 WA2 WA1 WA0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDDA VDD VSS
* timing and replica
XTIM GO CLK RE WE RBLR PCHB RWLE RWLR WWLE ISO SAE VDD VSS helda_timing
XREP RWLR PCHB RBLR VDD VSS helda_replica

* row decoders
XRDEC RA3 RA2 RA1 RA0 RWLE RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 VDD VSS helda_rowdec
XWDEC WA3 WA2 WA1 WA0 WWLE WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 VDD VSS helda_rowdec

* column 0 with the reference column
XS0 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D0 Q0 RBL0 VDDA VDD VSS helda_slice

* columns 1 to 15
XCOL1 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D1 Q1 RBL1 VDDA VDD VSS helda_column
XCOL2 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D2 Q2 RBL2 VDDA VDD VSS helda_column
XCOL3 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D3 Q3 RBL3 VDDA VDD VSS helda_column
XCOL4 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D4 Q4 RBL4 VDDA VDD VSS helda_column
XCOL5 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D5 Q5 RBL5 VDDA VDD VSS helda_column
XCOL6 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D6 Q6 RBL6 VDDA VDD VSS helda_column
XCOL7 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D7 Q7 RBL7 VDDA VDD VSS helda_column
XCOL8 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D8 Q8 RBL8 VDDA VDD VSS helda_column
XCOL9 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D9 Q9 RBL9 VDDA VDD VSS helda_column
XCOL10 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D10 Q10 RBL10 VDDA VDD VSS helda_column
XCOL11 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D11 Q11 RBL11 VDDA VDD VSS helda_column
XCOL12 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D12 Q12 RBL12 VDDA VDD VSS helda_column
XCOL13 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D13 Q13 RBL13 VDDA VDD VSS helda_column
XCOL14 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D14 Q14 RBL14 VDDA VDD VSS helda_column
XCOL15 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 PCHB ISO SAE REF D15 Q15 RBL15 VDDA VDD VSS helda_column

* wordline wires, about 75 um of Metal1 across sixteen columns and the reference column
XWR0 RWL0 VSS cparasitic c=11f
XWR1 RWL1 VSS cparasitic c=11f
XWR2 RWL2 VSS cparasitic c=11f
XWR3 RWL3 VSS cparasitic c=11f
XWR4 RWL4 VSS cparasitic c=11f
XWR5 RWL5 VSS cparasitic c=11f
XWR6 RWL6 VSS cparasitic c=11f
XWR7 RWL7 VSS cparasitic c=11f
XWR8 RWL8 VSS cparasitic c=11f
XWR9 RWL9 VSS cparasitic c=11f
XWR10 RWL10 VSS cparasitic c=11f
XWR11 RWL11 VSS cparasitic c=11f
XWR12 RWL12 VSS cparasitic c=11f
XWR13 RWL13 VSS cparasitic c=11f
XWR14 RWL14 VSS cparasitic c=11f
XWR15 RWL15 VSS cparasitic c=11f
XWW0 WWL0 VSS cparasitic c=11f
XWW1 WWL1 VSS cparasitic c=11f
XWW2 WWL2 VSS cparasitic c=11f
XWW3 WWL3 VSS cparasitic c=11f
XWW4 WWL4 VSS cparasitic c=11f
XWW5 WWL5 VSS cparasitic c=11f
XWW6 WWL6 VSS cparasitic c=11f
XWW7 WWL7 VSS cparasitic c=11f
XWW8 WWL8 VSS cparasitic c=11f
XWW9 WWL9 VSS cparasitic c=11f
XWW10 WWL10 VSS cparasitic c=11f
XWW11 WWL11 VSS cparasitic c=11f
XWW12 WWL12 VSS cparasitic c=11f
XWW13 WWL13 VSS cparasitic c=11f
XWW14 WWL14 VSS cparasitic c=11f
XWW15 WWL15 VSS cparasitic c=11f
.ends helda_macro
