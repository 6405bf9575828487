* routing between the logic and the analog core, on each control net
cw_smp smp 0 10f
cw_c1_clk c1_clk 0 10f
cw_d1s4 d1s4 0 10f
cw_d1s3 d1s3 0 10f
cw_d1s2 d1s2 0 10f
cw_d1s1 d1s1 0 10f
cw_d1s0 d1s0 0 10f
cw_d1b4 d1b4 0 10f
cw_d1b3 d1b3 0 10f
cw_d1b2 d1b2 0 10f
cw_d1b1 d1b1 0 10f
cw_d1b0 d1b0 0 10f
cw_amp amp 0 10f
cw_c2_clk c2_clk 0 10f
cw_d2s4 d2s4 0 10f
cw_d2s3 d2s3 0 10f
cw_d2s2 d2s2 0 10f
cw_d2s1 d2s1 0 10f
cw_d2s0 d2s0 0 10f
cw_d2b4 d2b4 0 10f
cw_d2b3 d2b3 0 10f
cw_d2b2 d2b2 0 10f
cw_d2b1 d2b1 0 10f
cw_d2b0 d2b0 0 10f
cw_pda pda 0 10f
