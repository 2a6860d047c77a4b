* helda_replica
.subckt helda_replica RWLR PCHB RBLR VDD VSS
* two conducting stacks set the sense instant, k = 2
XS0 RWLR RBLR VDD VSS helda_replica_stack
XS1 RWLR RBLR VDD VSS helda_replica_stack

* fourteen stacks off, as unselected rows
XS2 VSS RBLR VDD VSS helda_replica_stack
XS3 VSS RBLR VDD VSS helda_replica_stack
XS4 VSS RBLR VDD VSS helda_replica_stack
XS5 VSS RBLR VDD VSS helda_replica_stack
XS6 VSS RBLR VDD VSS helda_replica_stack
XS7 VSS RBLR VDD VSS helda_replica_stack
XS8 VSS RBLR VDD VSS helda_replica_stack
XS9 VSS RBLR VDD VSS helda_replica_stack
XS10 VSS RBLR VDD VSS helda_replica_stack
XS11 VSS RBLR VDD VSS helda_replica_stack
XS12 VSS RBLR VDD VSS helda_replica_stack
XS13 VSS RBLR VDD VSS helda_replica_stack
XS14 VSS RBLR VDD VSS helda_replica_stack
XS15 VSS RBLR VDD VSS helda_replica_stack

* precharge as on a data bitline
XPC RBLR PCHB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u

* bitline load as a data bitline: wire, write-bitline coupling taken to ground, sense input
XWIRE RBLR VSS cparasitic c=8f
XCPL RBLR VSS cparasitic c=2.7f
XSIN RBLR VSS cparasitic c=1.5f

* wordline load as a data row: wire, fourteen more cell access gates and the reference row's
XWLW RWLR VSS cparasitic c=11f
XWLG VSS RWLR VSS VSS sg13_lv_nmos w=17.6u l=0.13u ng=22 ad=3.2p as=3.4p pd=26u ps=28u
.ends helda_replica

.subckt helda_replica_stack RWLR RBLR GATE VSS
* the cell's read stack, sized as in helda_cell
XRS stack GATE VSS VSS sg13_lv_nmos w=0.4u l=1.2u ad=0.12p as=0.12p pd=1.4u ps=1.4u
XRA RBLR RWLR stack VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.24p as=0.24p pd=2.2u ps=2.2u
.ends helda_replica_stack
