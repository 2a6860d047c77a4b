# HELDA control synthesis

yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty "$pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
set out_dir [expr {[info exists ::env(CTRL_BUILD)] ? $::env(CTRL_BUILD) : "build/ctrl"}]

# read the kit cells as black boxes and elaborate
read_liberty -lib $liberty
read_slang rtl/helda_ctrl.sv --top helda_ctrl
hierarchy -check -top helda_ctrl
synth -top helda_ctrl -flatten

# map flops and logic to the kit
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# tie constants and split port aliases
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# check and write
check -assert -mapped
tee -o $out_dir/helda_ctrl.stat stat -liberty $liberty
write_json $out_dir/helda_ctrl.json
