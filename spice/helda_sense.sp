* helda_sense
.subckt helda_sense ISO SAE BL REF Q VDD VSS

* Isolation
xiso_bl in_bl ISO BL VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.24p as=0.24p pd=2.2u ps=2.2u $ held gate follows BL with a 40 ps time constant at tt 1.2 V (100 ps at ss 0.9 V), wider adds ISO kickback
xiso_ref in_ref ISO REF VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.24p as=0.24p pd=2.2u ps=2.2u $ same as xiso_bl

* Gate lift and neutralization
xlift_bl in_bl SAE cap_cmim w=1.265u l=1.265u $ 2.4 fF lifts the held gate as SAE rises, against the fall of the common source
xlift_ref in_ref SAE cap_cmim w=1.265u l=1.265u $ same as xlift_bl
xneut_bl mid_ref in_bl mid_ref VDD sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ never inverts, so its two overlaps cancel the pair's gate-drain feedback on the held gate without Vt mismatch
xneut_ref mid_bl in_ref mid_bl VDD sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ same as xneut_bl

* Input pair and tail
xin_bl mid_bl in_bl tail VSS sg13_lv_nmos w=4.8u l=0.4u ad=1.44p as=1.44p pd=10.2u ps=10.2u $ 1.9 um2 gives 2.8 mV Vt sigma; L 0.3 to 0.5 carries 8 to 10 times L 0.13 near threshold at ss -20 C (gmid.csv)
xin_ref mid_ref in_ref tail VSS sg13_lv_nmos w=4.8u l=0.4u ad=1.44p as=1.44p pd=10.2u ps=10.2u $ same as xin_bl
xtail tail SAE VSS VSS sg13_lv_nmos w=6u l=0.2u ad=1.8p as=1.8p pd=12.6u ps=12.6u $ L 0.2 beats L 0.13 at ss -20 C (gmid.csv: 69.6 against 50.1 uA/um at 0.8 V), 6 um pulls the common source down in about 40 ps

* StrongARM latch
xlatch_n_set set_b reset_b mid_bl VSS sg13_lv_nmos w=2.5u l=0.4u ad=0.75p as=0.75p pd=5.6u ps=5.6u $ 1 um2 for 3.9 mV Vt sigma, which the input pair's gain of 2 to 3 divides; L 0.4 for low Vt near VDD/2
xlatch_n_reset reset_b set_b mid_ref VSS sg13_lv_nmos w=2.5u l=0.4u ad=0.75p as=0.75p pd=5.6u ps=5.6u $ same as xlatch_n_set
xlatch_p_set set_b reset_b VDD VDD sg13_lv_pmos w=1.2u l=0.2u ad=0.36p as=0.36p pd=3u ps=3u $ L 0.2 conducts twice L 0.13 at VSG 0.5 V, ss -20 C (gmid.csv)
xlatch_p_reset reset_b set_b VDD VDD sg13_lv_pmos w=1.2u l=0.2u ad=0.36p as=0.36p pd=3u ps=3u $ same as xlatch_p_set

* Precharge while SAE is low
xpre_set set_b SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ restores VDD while SAE is low, small to keep the output load low
xpre_reset reset_b SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as xpre_set
xpre_mid_bl mid_bl SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ small, the node carries little charge
xpre_mid_ref mid_ref SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ same as xpre_mid_bl

* SR latch, srq = nand(set_b, srqb)
xsrq_p_set srq set_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u $ equal sizes in both gates, so neither latch output carries more load
xsrq_p_hold srq srqb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u $ same as xsrq_p_set
xsrq_n_hold srq srqb srq_stack VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u $ 0.6 um in a stack of two matches the 0.6 um pull-up
xsrq_n_set srq_stack set_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u $ at the foot, where its channel sits at VSS whatever the stored value, so set_b and reset_b see equal loads

* SR latch, srqb = nand(reset_b, srq)
xsrqb_p_reset srqb reset_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u $ same as xsrq_p_set
xsrqb_p_hold srqb srq VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u $ same as xsrq_p_set
xsrqb_n_hold srqb srq srqb_stack VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u $ same as xsrq_n_hold
xsrqb_n_reset srqb_stack reset_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u $ same as xsrq_n_set

* Output buffer
xout_n Q srqb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ Q falls two gates after reset_b, so the pull-down can be small
xout_p Q srqb VDD VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.48p as=0.48p pd=3.8u ps=3.8u $ drives about 5 fF of multiplexer input

.ends helda_sense
