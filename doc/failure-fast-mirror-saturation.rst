Fast OTA mirrors out of saturation
==================================

The triangle saturates the fast OTA of vfc_compensation, so a gain error e between its two output paths moves the balance by e·VDD/8. At W/L 0.1 the NMOS output device left saturation under its cascode, and the balance moved 36 mV.

Fix: the PMOS loads and mirrors run at W/L 0.2 at L 20u, near 0.6 V overdrive, which gives e near 0.2% a pair (sigma 0.5 mV over 80 um2). The NMOS mirror follows the same reasoning, at 0.35 V overdrive with a sigma of 0.8 mV over 80 um2.
