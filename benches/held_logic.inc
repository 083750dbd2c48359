* test-mode logic of the held-phase stage, in reset so that every DC analysis has defined phases
xlogic vdd 0 clk rst_n test_en test_sel1 test_sel0 clk_gated sel_norm sel_short sel_force sense tamset_logic
vrst rst_s 0 dc 0
vten ten_s 0 dc 0
vsel1 sel1_s 0 dc 0
vsel0 sel0_s 0 dc 0
