* fixed trim code, input select, enable and done, each from the 1.2 V side through 50 Ohm and a kit buffer
* done rises at finish, and a deck that sets done_low and done_high lowers it and raises it again

.subckt vfc_drive trim0 trim1 trim2 trim3 trim4 sel en done vddl vss params: code=14 select=0 enable=2u finish=1
+ done_low=2 done_high=3
Vbit0 bit0 vss {vddl*(code - 2*floor(code/2))}
Vbit1 bit1 vss {vddl*(floor(code/2) - 2*floor(code/4))}
Vbit2 bit2 vss {vddl*(floor(code/4) - 2*floor(code/8))}
Vbit3 bit3 vss {vddl*(floor(code/8) - 2*floor(code/16))}
Vbit4 bit4 vss {vddl*(floor(code/16) - 2*floor(code/32))}
Vselect select_source vss {vddl*select}
Venable enable_source vss pwl(0 0 {enable} 0 {enable+0.5n} {vddl})
Vdone done_source vss pwl(0 0 {finish} 0 {finish+0.5n} {vddl}
+ {done_low} {vddl} {done_low+0.5n} 0 {done_high} 0 {done_high+0.5n} {vddl})

Rbit0 bit0 drive0 50
Rbit1 bit1 drive1 50
Rbit2 bit2 drive2 50
Rbit3 bit3 drive3 50
Rbit4 bit4 drive4 50
Rselect select_source select_drive 50
Renable enable_source enable_drive 50
Rdone done_source done_drive 50

Xbuffer0 trim0 drive0 vddl vss sg13g2_buf_1
Xbuffer1 trim1 drive1 vddl vss sg13g2_buf_1
Xbuffer2 trim2 drive2 vddl vss sg13g2_buf_1
Xbuffer3 trim3 drive3 vddl vss sg13g2_buf_1
Xbuffer4 trim4 drive4 vddl vss sg13g2_buf_1
Xbuffer_select sel select_drive vddl vss sg13g2_buf_1
Xbuffer_enable en enable_drive vddl vss sg13g2_buf_1
Xbuffer_done done done_drive vddl vss sg13g2_buf_1
.ends vfc_drive
