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

* RBLR and RWLR are drawn as long as a data bitline and a data row, so their wire loads
* come from extraction. The gate load of a row stays as devices: fifteen columns, fourteen
* more access gates and the reference row's.
XWLG VSS RWLR VSS VSS sg13_lv_nmos w=13.2u l=0.13u ng=22 ad=2.4p as=2.5p pd=24u ps=26u
.ends helda_replica

.subckt helda_replica_stack RWLR RBLR GATE VSS
* the cell's read stack, sized as in helda_cell
XRS stack GATE VSS VSS sg13_lv_nmos w=0.25u l=0.8u ad=0.075p as=0.075p pd=1.1u ps=1.1u
XRA RBLR RWLR stack VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
.ends helda_replica_stack
