* fixed trim code, input select, enable and done from the 1.2 V side, each through 50 Ohm
* the code and the select are static levels, changed only between the code search's trials, so they
* take no kit buffer, which would add 24 MOS devices to every Newton iteration; enable and done each
* change once or twice, through a kit buffer for a logic edge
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

Rbit0 bit0 trim0 50
Rbit1 bit1 trim1 50
Rbit2 bit2 trim2 50
Rbit3 bit3 trim3 50
Rbit4 bit4 trim4 50
Rselect select_source sel 50
Renable enable_source enable_drive 50
Rdone done_source done_drive 50

Xbuffer_enable en enable_drive vddl vss sg13g2_buf_1
Xbuffer_done done done_drive vddl vss sg13g2_buf_1
.ends vfc_drive
