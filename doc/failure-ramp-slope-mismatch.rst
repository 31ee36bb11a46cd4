Integrator ramp slopes differ by about 3%
=========================================

The ramp_check bench at code 14 and full scale read the rising ramp 2.7 to 3.5% slower than the falling ramp across the corners (2.9% at tt, 3.5% at ss_hot), against a 2% target that counts M1 alone.

M1 was first W 40u, 290 Ohm at ss_hot. It is now W 60u, under 0.8% of R4 at every corner, which leaves about 1.2% of slope difference. Two further terms remain. M1 returns twice the ramp current into VMID while TRI rises, and the 500 Ohm VMID source lifts mid-rail by about 8 mV, which cuts the rising current by about 1.2% (a run with a 1 Ohm VMID source read 2.1% at tt). The op-amp also lags a ramp by slope·Cc/gm1, about 2 mV at full scale, and that error drives R1 ∥ R4 while TRI rises but R1 alone while it falls, which adds about 0.9%. The difference is proportional to the input, so it moves the duty cycle by about 0.8% of the period and leaves the linearity alone. A VMID buffer or a lower VMID source impedance would remove the largest term.
