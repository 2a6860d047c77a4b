* helda_refstack
.subckt helda_refstack RWL REF VDDA VSS
* Sixteen half-strength stacks are drawn as one stack of eight cell fingers, so each finger
* is the cell's own device and the row sinks exactly eight cell currents into sixteen bitline loads.
XRS stack VDDA VSS VSS sg13_lv_nmos w=3.2u l=1.2u ng=8 ad=0.58p as=0.67p pd=6.4u ps=7.5u
XRA REF RWL stack VSS sg13_lv_nmos w=6.4u l=0.13u ng=8 ad=1.15p as=1.34p pd=9.6u ps=11.2u
.ends helda_refstack
