* Control logic in Icarus through d_cosim, with CLK, RST_N, RANGE and GAIN_CAL fed through 100 Ohm
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tia_ctrl.vvp"]
.model tologic adc_bridge in_low={vddd/2} in_high={vddd/2}
.model fromlogic dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

vclk clk_src 0 pulse(0 {vddd} 2u 5n 5n 1.995u 4u)
rclk clk_src clk 100
cclk clk 0 5f
rrst rst_src rst_n 100
crst rst_n 0 5f
rr2 r2_src range2 100
cr2 range2 0 5f
rr1 r1_src range1 100
cr1 range1 0 5f
rr0 r0_src range0 100
cr0 range0 0 5f
rgc gc_src gain_cal 100
cgc gain_cal 0 5f

ain [clk rst_n range2 range1 range0 gain_cal cmp] [clk_d rstn_d r2_d r1_d r0_d gc_d cmp_d] tologic
actrl [clk_d rstn_d r2_d r1_d r0_d gc_d cmp_d] [done_d iso_d park_d tie_d fol_d cmpe_d calh_d gcon_d
+ t5_d t4_d t3_d t2_d t1_d t0_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d] ctrl
aout [done_d iso_d park_d tie_d fol_d cmpe_d calh_d gcon_d t5_d t4_d t3_d t2_d t1_d t0_d
+ f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d]
+ [cal_done iso park tie fol cmp_en cal_half gain_cal_on trim5 trim4 trim3 trim2 trim1 trim0
+ force7 force6 force5 force4 force3 force2 force1 force0 sense7 sense6 sense5 sense4 sense3 sense2 sense1 sense0] fromlogic
ccaldone cal_done 0 10f

xtia vdda vddd 0 iin vref ibias vout cmp iso park tie fol cmp_en cal_half
+ trim5 trim4 trim3 trim2 trim1 trim0 force7 force6 force5 force4 force3 force2 force1 force0
+ sense7 sense6 sense5 sense4 sense3 sense2 sense1 sense0 gain_cal_on tia
