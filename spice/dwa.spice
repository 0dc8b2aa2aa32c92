.subckt dwa q0 q1 q2 q3 q4 q5 q6 q7 ph1d ph2 rst_n dwa_en d0 d1 d2 d3 d4 d5 d6 d7 vdd vss

* INPUT BRIDGES
Aqbridge [q0 q1 q2 q3 q4 q5 q6 q7] [qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7] dwa_sense
Acontrol [ph1d ph2 rst_n dwa_en] [ph1d_b ph2_b rst_n_b dwa_en_b] dwa_sense

* SHIFTER DELAY
* q is delayed by the shifter alone and the clocks not at all, so a late decision misses
* the latch here as it would in silicon.
Aqdelay0 qb0 qd0 dwa_shifter
Aqdelay1 qb1 qd1 dwa_shifter
Aqdelay2 qb2 qd2 dwa_shifter
Aqdelay3 qb3 qd3 dwa_shifter
Aqdelay4 qb4 qd4 dwa_shifter
Aqdelay5 qb5 qd5 dwa_shifter
Aqdelay6 qb6 qd6 dwa_shifter
Aqdelay7 qb7 qd7 dwa_shifter

* LOGIC
* Vector bits are listed from the most significant down.
Alogic [dwa_en_b rst_n_b ph2_b ph1d_b qd7 qd6 qd5 qd4 qd3 qd2 qd1 qd0]
+ [dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0] dwa_logic

* LATCH AND OUTPUT DELAY
Addelay0 dl0 dd0 dwa_latch
Addelay1 dl1 dd1 dwa_latch
Addelay2 dl2 dd2 dwa_latch
Addelay3 dl3 dd3 dwa_latch
Addelay4 dl4 dd4 dwa_latch
Addelay5 dl5 dd5 dwa_latch
Addelay6 dl6 dd6 dwa_latch
Addelay7 dl7 dd7 dwa_latch
Adbridge [dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7] [do0 do1 do2 do3 do4 do5 do6 do7] dwa_drive

* OUTPUT RESISTANCE
* The ideal bridge output on a bare driver gate stalls the transient solver at clock edges,
* so it drives through a resistor. The bridge ramp is already the Liberty edge at the driver
* load, so the resistor is kept small (2.6 ps into 26 fF) to avoid slowing it a second time.
Rout0 do0 d0 100
Rout1 do1 d1 100
Rout2 do2 d2 100
Rout3 do3 d3 100
Rout4 do4 d4 100
Rout5 do5 d5 100
Rout6 do6 d6 100
Rout7 do7 d7 100

.model dwa_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model dwa_shifter d_buffer rise_delay={dwa_q_delay} fall_delay={dwa_q_delay}
.model dwa_logic d_cosim simulation="$ROOT/build/dwa/dwa_cosim.so" delay=1p

* The bridge starts its ramp at the event, while STA times d to the middle of the edge, so
* the latch delay gives back half a ramp.
.model dwa_latch d_buffer rise_delay={dwa_d_delay - dwa_d_edge/2} fall_delay={dwa_d_delay - dwa_d_edge/2}
.model dwa_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={dwa_d_edge} t_fall={dwa_d_edge}
.ends dwa
