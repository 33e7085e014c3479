.subckt sar_interface clk rst_n cmp cmp_clk code0 code1 code2 code3 code4 code5 cal_en done vdd vss

* INPUT BRIDGES
ain [%vd(clk vss) %vd(rst_n vss) %vd(cmp vss)] [clk_d rst_n_d cmp_d] sar_in
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* SEARCH LOGIC
* Each later analysis would start the cosimulation again, and Icarus can't
* rerun in the same process, so the logic is left out of the netlist in the
* hold. The output bridges then see unknown inputs and put out held levels.
.if (hold == 0)
alogic [clk_d rst_n_d cmp_d] [code5_d code4_d code3_d code2_d code1_d code0_d done_d cal_en_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_cosim.vvp"] delay=50p
.endif

* HELD LEVELS
* With hold=1 every output bridge puts out its level after calibration. The
* bench sets hold and held_code (the searched code) by alterparam before the
* reset that precedes .op, .ac and .noise.
.param level0 = {vdd*(floor(held_code/1)  - 2*floor(held_code/2))}
.param level1 = {vdd*(floor(held_code/2)  - 2*floor(held_code/4))}
.param level2 = {vdd*(floor(held_code/4)  - 2*floor(held_code/8))}
.param level3 = {vdd*(floor(held_code/8)  - 2*floor(held_code/16))}
.param level4 = {vdd*(floor(held_code/16) - 2*floor(held_code/32))}
.param level5 = {vdd*(floor(held_code/32) - 2*floor(held_code/64))}

* OUTPUT BRIDGES
abit0 [code0_d] [%vd(code0_b vss)] bridge_bit0
abit1 [code1_d] [%vd(code1_b vss)] bridge_bit1
abit2 [code2_d] [%vd(code2_b vss)] bridge_bit2
abit3 [code3_d] [%vd(code3_b vss)] bridge_bit3
abit4 [code4_d] [%vd(code4_b vss)] bridge_bit4
abit5 [code5_d] [%vd(code5_b vss)] bridge_bit5
acal [cal_en_d] [%vd(cal_en_b vss)] bridge_cal_en
adone [done_d] [%vd(done_b vss)] bridge_done
.model bridge_bit0 dac_bridge out_low={hold*level0} out_high={hold*level0 + (1-hold)*vdd} out_undef={hold*level0 + (1-hold)*vdd/2} t_rise=50p t_fall=50p
.model bridge_bit1 dac_bridge out_low={hold*level1} out_high={hold*level1 + (1-hold)*vdd} out_undef={hold*level1 + (1-hold)*vdd/2} t_rise=50p t_fall=50p
.model bridge_bit2 dac_bridge out_low={hold*level2} out_high={hold*level2 + (1-hold)*vdd} out_undef={hold*level2 + (1-hold)*vdd/2} t_rise=50p t_fall=50p
.model bridge_bit3 dac_bridge out_low={hold*level3} out_high={hold*level3 + (1-hold)*vdd} out_undef={hold*level3 + (1-hold)*vdd/2} t_rise=50p t_fall=50p
.model bridge_bit4 dac_bridge out_low={hold*level4} out_high={hold*level4 + (1-hold)*vdd} out_undef={hold*level4 + (1-hold)*vdd/2} t_rise=50p t_fall=50p
.model bridge_bit5 dac_bridge out_low={hold*level5} out_high={hold*level5 + (1-hold)*vdd} out_undef={hold*level5 + (1-hold)*vdd/2} t_rise=50p t_fall=50p
.model bridge_cal_en dac_bridge out_low=0 out_high={(1-hold)*vdd} out_undef={(1-hold)*vdd/2} t_rise=50p t_fall=50p
.model bridge_done dac_bridge out_low={hold*vdd} out_high={vdd} out_undef={hold*vdd + (1-hold)*vdd/2} t_rise=50p t_fall=50p

* OUTPUT DRIVERS
xdrv0 code0 code0_b vdd vss sg13g2_buf_2  ; one DAC switch pair
xdrv1 code1 code1_b vdd vss sg13g2_buf_2  ; one DAC switch pair
xdrv2 code2 code2_b vdd vss sg13g2_buf_2  ; one DAC switch pair
xdrv3 code3 code3_b vdd vss sg13g2_buf_2  ; one DAC switch pair
xdrv4 code4 code4_b vdd vss sg13g2_buf_2  ; one DAC switch pair
xdrv5 code5 code5_b vdd vss sg13g2_buf_2  ; one DAC switch pair
xdrvcal cal_en cal_en_b vdd vss sg13g2_buf_4  ; both replica branches and the clock gate
xdrvdone done done_b vdd vss sg13g2_buf_1  ; test output, light load

* COMPARATOR CLOCK
* cmp_clk is high while clk is low and cal_en is high. clk is taken from the
* pin, not from the logic, so the clock edges keep their analog timing.
xgate cmp_clk_g clk cal_en_b vdd vss sg13g2_nor2b_1
xdrvclk cmp_clk cmp_clk_g vdd vss sg13g2_buf_4  ; latch clock and precharge gates

* ESTIMATED WIRE LOADS
cw0 code0 vss 5f
cw1 code1 vss 5f
cw2 code2 vss 5f
cw3 code3 vss 5f
cw4 code4 vss 5f
cw5 code5 vss 5f
cwcal cal_en vss 10f
cwdone done vss 5f
cwclk cmp_clk vss 10f

.ends sar_interface
