* sar_ctrl in d_cosim, reaching the analog part through bridges
* outputs leave as standard cells drive them: 0.3 ns edges behind 5 kohm
.subckt sar_ctrl_logic cmp en clk cmp_clkb smp_clkb hiz b7 b6 b5 b4 b3 b2 b1 b0 o7 o6 o5 o4 o3 o2 o1 o0 drdy

aadc [cmp en clk] [d_cmp d_en d_clk] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* input vector {cmp en clk}, output vector {cmp_clkb smp_clkb hiz code dout drdy}
actl [d_cmp d_en d_clk] [d_cmp_clkb d_smp_clkb d_hiz d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_drdy] sar_ctrl
.model sar_ctrl d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so"

adrv [d_cmp_clkb d_smp_clkb d_hiz d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0]
+ [cmp_clkb_o smp_clkb_o hiz_o b7_o b6_o b5_o b4_o b3_o b2_o b1_o b0_o] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
rcmp_clkb cmp_clkb_o cmp_clkb 5k
rsmp_clkb smp_clkb_o smp_clkb 5k
rhiz hiz_o hiz 5k
rb7 b7_o b7 5k
rb6 b6_o b6 5k
rb5 b5_o b5 5k
rb4 b4_o b4 5k
rb3 b3_o b3 5k
rb2 b2_o b2 5k
rb1 b1_o b1 5k
rb0 b0_o b0 5k

* register outputs, observed only
aobs [d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_drdy] [o7 o6 o5 o4 o3 o2 o1 o0 drdy] logic_out

.ends sar_ctrl_logic
