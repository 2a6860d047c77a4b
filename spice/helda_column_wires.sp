* helda_column_wires
.subckt helda_column_wires RBL WBL WBLB VSS
* wiring of the drawn column 0 as extracted, each line between its supply tracks
XWRB RBL VSS cparasitic c=17f
XWWB WBL VSS cparasitic c=9f
XWWBB WBLB VSS cparasitic c=19f
.ends helda_column_wires
