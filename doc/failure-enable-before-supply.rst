Enable raised before the analog supply
======================================

The sequencing testbench raises EN at 2 us with only VDDL up, and brings VDD, the references and IBIAS up at 10 to 11 us (tt, on the circuit of commit b3bce69). The preset of C2 acts only while EN is low, so it is released before vfc_compensation has a supply. When VDD arrives, VE rises to 2.21 V and the triangle's mean starts 270 mV low, the same start from an empty C2 that the preset was added to avoid. The loop then takes until 77.0 us after EN to bring the mean within 20 mV, against 20.3 us with the normal sequence and a limit of 80 us.

The limit is still met at tt, but by 3 us, and no other corner was run with this sequence. After the merge of the reworked loop (commit 39a80b9) the same run reads 66.0 us. The fix belongs in vfc_compensation, which is being reworked elsewhere and was not changed here: the preset must also act while VDD is coming up with EN already high, or the sequencing (EN after VDD, VMID and IBIAS) must be stated as a requirement in the README and the datasheet.
