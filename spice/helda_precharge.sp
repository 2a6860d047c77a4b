* helda_precharge
.subckt helda_precharge PCHB BL VDDA
* restores a 300 mV read swing on 18 fF within 0.3 ns at ss 0.9 V
XM1 BL PCHB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
.ends helda_precharge
