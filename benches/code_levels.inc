* trim levels as the shifters give them, at the deck's code, each through 1 kOhm
Vt0 t0_level 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vtb0 t0b_level 0 {vdd*(1 - (floor(code/1) - 2*floor(code/2)))}
Rt0 t0_level t0 1k
Rt0b t0b_level t0b 1k
Vt1 t1_level 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtb1 t1b_level 0 {vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
Rt1 t1_level t1 1k
Rt1b t1b_level t1b 1k
Vt2 t2_level 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtb2 t2b_level 0 {vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
Rt2 t2_level t2 1k
Rt2b t2b_level t2b 1k
Vt3 t3_level 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vtb3 t3b_level 0 {vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
Rt3 t3_level t3 1k
Rt3b t3b_level t3b 1k
Vt4 t4_level 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vtb4 t4b_level 0 {vdd*(1 - (floor(code/16) - 2*floor(code/32)))}
Rt4 t4_level t4 1k
Rt4b t4b_level t4b 1k
