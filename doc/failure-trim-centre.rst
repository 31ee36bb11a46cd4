Trim centre moved by the loop delay
===================================

The trim was planned with a fixed C1 of 0.75 C_nom, so that the typical corner lands near code 14 with a loop delay of about 5 ns and ss_hot and ff_cold keep about two codes of margin. With the first-cut Schmitt trigger and op-amp, the fullscale bench at tt read 0.949 MHz at code 14, a td of 7.7 ns and a hysteresis 0.5% above VDD/2. That puts tt near code 11, and ss_hot, whose R1·C1 is 23.5% high, below code 0.

The fixed part of C1 is now 0.70 C_nom (cap_cmim of 34.1 um square), and the trim spans 0.70 to 1.20 C_nom. The fullscale bench at tt then reads 0.9995 MHz at code 14.
