* helda_column_wires
.subckt helda_column_wires RBL WBL WBLB VSS
* about 38 um of Metal2 for each bitline over sixteen rows
XWRB RBL VSS cparasitic c=8f
XWWB WBL VSS cparasitic c=6f
XWWBB WBLB VSS cparasitic c=6f

* The write bitline beside RBL couples to it directly, not to ground.
XCPL RBL WBL cparasitic c=2.7f
.ends helda_column_wires
