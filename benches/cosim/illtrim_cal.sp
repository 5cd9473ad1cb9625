* the search logic in icarus, in place of its gate netlist
.subckt illtrim_cal vdd vss clk rst_n cmp rst_int reverse steer az share strobe
+ cr0 cr1 cr2 cr3 cr4 cr5 c0 c1 c2 c3 c4 c5 done

* one threshold at half the supply
* A single threshold keeps a slow clock edge from passing through x, which Verilog would
* count as two rising edges. A cmp that is not a clean 1 is taken as 0 by the logic.
ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] cal_in
.model cal_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* vectors are listed MSB first
acal [cmp_d rst_n_d clk_d]
+ [done_d c5_d c4_d c3_d c2_d c1_d c0_d cr5_d cr4_d cr3_d cr2_d cr1_d cr0_d
+ strobe_d share_d az_d steer_d reverse_d rst_int_d] cal_sim
.model cal_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/illtrim_cal_cosim.vvp"] delay=10p

* outputs drive standard-cell buffer inputs only
aout [rst_int_d reverse_d steer_d az_d share_d strobe_d
+ cr0_d cr1_d cr2_d cr3_d cr4_d cr5_d c0_d c1_d c2_d c3_d c4_d c5_d done_d]
+ [rst_int reverse steer az share strobe cr0 cr1 cr2 cr3 cr4 cr5 c0 c1 c2 c3 c4 c5 done] cal_out
.model cal_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=80p t_fall=80p

.ends
