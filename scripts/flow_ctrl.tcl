# HELDA routed control to JSON

yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty "$pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# read the kit cells as black boxes and the routed netlist
read_liberty -lib $liberty
read_verilog $::env(CTRL_ROUTED)
hierarchy -check -top helda_ctrl

# check and write
check -assert
tee -o $::env(CTRL_BUILD)/helda_ctrl.stat stat -liberty $liberty
write_json $::env(CTRL_BUILD)/helda_ctrl.json
