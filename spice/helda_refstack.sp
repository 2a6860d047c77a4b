* helda_refstack
.subckt helda_refstack RWL REF VDDA VSS
* Sixteen half-strength stacks are drawn as one stack of eight cell fingers, so each finger
* is the cell's own device and the row sinks exactly eight cell currents into sixteen bitline loads.
XRS stack VDDA VSS VSS sg13_lv_nmos w=2.0u l=0.8u ng=8 ad=0.36p as=0.42p pd=5.2u ps=6.2u
XRA REF RWL stack VSS sg13_lv_nmos w=4.8u l=0.13u ng=8 ad=0.86p as=1.0p pd=8.0u ps=9.4u
.ends helda_refstack
