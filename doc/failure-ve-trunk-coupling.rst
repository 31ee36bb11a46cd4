VE kicked by SW in the drawn core
=================================

The low_input bench read VE's peak-to-peak ripple at 1% of full scale as 36.8 mV at ss_cold and 48.6 mV at ff_cold, against the project's row of 30 mV, while VD rippled 20 to 26 mV as planned. Read from the ff_cold waveform, VE followed VD smoothly at 0.69 times its swing (about 18 mV peak to peak), and the rest was a spike of about 24 mV at each output edge, positive at one reversal and negative at the other, decaying within a microsecond. The extracted netlist put 10.9 fF between VE and SW and 2.0 fF between VE and FOUT. Their Metal3 trunks ran side by side along the whole height of the core, so each 3 V step on SW put some 33 fC into the 2 pF bypass on VE.

Fix: VE's trunk sits between VDD and VPOS, two quiet nets, and SW keeps VMID and SWB beside it. The coupling to SW fell to 0.8 fF and to FOUT below 0.5 fF, and DRC and LVS still pass (``signoff run signoff/vfc_oscillator.toml``). With that layout and the same circuit the ripple reads 16.5 mV at tt, 15.4 mV at ss_cold and 17.5 mV at ff_cold (``signoff sim signoff/fenrampvfc.toml low_input --corner CORNER``, extracted core), and the eight-point INL 0.19, 0.19 and 0.15 %FS against 0.10 and 0.04 %FS before at the cold corners, all within the row of 0.5 %FS.
