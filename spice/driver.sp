.subckt driver VDDA VSSA CLK d tm gp gn
* Twice these widths cut the drivers' mismatch skew at the slow corner from 34 to 22 ps, but at the fast
* corner the rising CLK edge then pushed a cell's current more than half a unit off for about 0.2 ns.

* local clock
Xopen_down open CLK VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u $ the only gate on CLK
Xopen_up open CLK VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ twice the n for equal edges
Xhold_down hold open VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u $ drives 1.5u of latch gates
Xhold_up hold open VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ its fall opens the latch pull-ups

* inputs
Xinverse_down d_inverse d VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum, settled long before the latch opens
Xinverse_up d_inverse d VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ minimum at 2:1
Xnormal_down normal tm VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u $ static, minimum
Xnormal_up normal tm VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ static, minimum

* latch, open while CLK is low
* Both sides are clocked inverters fed by d and its inverse, which settle while CLK is high,
* so the rising and falling codes take mirror paths from the clock edge.
Xselect_p_up_data select_p_up d_inverse VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ series pair sets the latch delay
Xselect_p_up_clock select_p hold select_p_up VDDA sg13_lv_pmos w=0.6u l=0.13u $ clock next to the output so it switches at once
Xselect_p_down_clock select_p open select_p_down VSSA sg13_lv_nmos w=0.3u l=0.13u $ half the p for equal edges
Xselect_p_down_data select_p_down d_inverse VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u $ half the p for equal edges
Xselect_n_up_data select_n_up d VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ mirror of select_p
Xselect_n_up_clock select_n hold select_n_up VDDA sg13_lv_pmos w=0.6u l=0.13u $ mirror of select_p
Xselect_n_down_clock select_n open select_n_down VSSA sg13_lv_nmos w=0.3u l=0.13u $ mirror of select_p
Xselect_n_down_data select_n_down d VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u $ mirror of select_p

* keepers, on while CLK is high
Xkeep_p_up_data keep_p_up select_n VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, holds against leakage only
Xkeep_p_up_clock select_p open keep_p_up VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum
Xkeep_p_down_clock select_p hold keep_p_down VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum
Xkeep_p_down_data keep_p_down select_n VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum
Xkeep_n_up_data keep_n_up select_p VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum
Xkeep_n_up_clock select_n open keep_n_up VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum
Xkeep_n_down_clock select_n hold keep_n_down VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum
Xkeep_n_down_data keep_n_down select_p VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum

* output stage
* A gate may rise only once the other gate is below the n threshold, and its series
* pull-up is slower than the other's fall, so gp and gn cross near ground.
Xgp_down_select gp select_p gp_foot VSSA sg13_lv_nmos w=1u l=0.13u $ fast fall into the 8u switch gate
Xgp_down_other gp gn gp_foot VSSA sg13_lv_nmos w=1u l=0.13u $ holds gp low until gn falls
Xgp_foot gp_foot normal VSSA VSSA sg13_lv_nmos w=2u l=0.13u $ twice a branch so the fall barely slows
Xgp_up_select gp_up select_p VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u $ series pair weaker than the fall
Xgp_up_other gp gn gp_up VDDA sg13_lv_pmos w=0.8u l=0.13u $ crossing 34 mV at slow, 0.15 V allowed
Xgp_test gp normal VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ static hold high in test mode
Xgn_down_select gn select_n gn_foot VSSA sg13_lv_nmos w=1u l=0.13u $ mirror of gp
Xgn_down_other gn gp gn_foot VSSA sg13_lv_nmos w=1u l=0.13u $ mirror of gp
Xgn_foot gn_foot normal VSSA VSSA sg13_lv_nmos w=2u l=0.13u $ mirror of gp
Xgn_up_select gn_up select_n VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u $ mirror of gp
Xgn_up_other gn gp gn_up VDDA sg13_lv_pmos w=0.8u l=0.13u $ mirror of gp
Xgn_test gn normal VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ mirror of gp
.ends driver
