Step on VD at the change to the slow mode
=========================================

The first mode switch cut the fast OTA's tail and drove its mirror gates to the rails at the rising SW edge that followed DONE. In a full-scale run at tt (code 14, DONE at 30 us, schematic) VD stepped 9.4 mV below its period mean at the switch, and the triangle's mean moved from -4.7 mV to -12.2 mV, where the slow loop would hold it for milliseconds.

VD passes its period mean at the SW edges only if the OTA follows the triangle at once. At full scale the fast mirrors' poles delay the output current by about 0.2 us, a fifth of the period, so at the edge VD sits near the end of its ramp.

The fix lets the fast current fade. At the SW edge the tail gate is opened from nbias, and its capacitance of about 0.7 pF is discharged by 50 nA, so the fast current falls to zero over about 4 us, several periods at full scale, and VD ends at its mean. The mirror gates go to the rails about 10 us later, once the current has faded, so that no gate charge decays into VD afterwards. A mirror left to discharge its own gates would feed VD a decaying nA for hundreds of microseconds.
