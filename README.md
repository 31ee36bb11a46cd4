# fenrampvfc

fenrampvfc is a ratiometric voltage-to-frequency converter IP for bridge sensors, built on IHP SG13G2 with sg13_hv devices. It runs from 3.0 to 3.6 V and from -40 to 125 C, and its logic sits on a 1.2 V rail. A Miller integrator ramps a triangle up and down at a slope set by the input, and a Schmitt trigger of CMOS inverters reverses the ramp at thresholds VDD·R5/R6 apart. The output frequency is

    f = R6·Vin / (4·R5·R1·C1·VDD)

so an input that tracks the supply gives the same frequency at any supply. A slow loop moves the switching threshold of the Schmitt trigger's first inverter so that the triangle stays centred on mid-rail (threshold automatic compensation, after Harada et al., "Design of a Threshold Automatic Compensation Circuit for a Voltage Controlled Oscillator Using a Schmitt-Trigger Circuit with CMOS Inverters", section 3.3). After enable, a calibration block on the 1.2 V rail trims C1 in 5 bits until eight output periods last 256 cycles of the 32 MHz clock, which sets 1.000 MHz at full scale. It applies digitally the idea of Linares-Barranco et al., "Frequency Tuning Loop for VCOs", section II.

```
                        vfc_integrator
 VIN ──┐              R1                 C1 + trim
 VFS ──┴─[select]──┬──/\/\──┬──────────────┤├─────────┐
          (SEL)    │          │ V−                      │
                   R2         ├──(−)\                   │
                   │          │       opamp ───────────┴──── TRI
                   ├──────────┼──(+)/
                   R3         R4
                   │          │
                  VMID        M1 ──── VMID        (gate: SW)

                        vfc_schmitt
 TRI ── R5 ──┬── X ──[INV1]──[INV2]──┬── Q ──[buffers]──── SW, FOUT_HV
             └────────── R6 ─────────┘
                 INV1's NMOS source ── M4 (gate: VE) ── VSS

                        vfc_compensation
 TRI, VMID ──[OTA]── VD (C2 to VSS) ──[inverting stage]──── VE

                        1.2 V logic
 CLK, EN ────────────[vfc_calibration]──── TRIM[4:0], SEL, DONE
 FOUT_HV ─[vfc_shift_down]─ FOUT ─┘   TRIM[4:0], SEL, EN ─[vfc_shift_up ×7]─ trim, select, C2 preset
```

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and common ground |
| VDDL | supply | 1.08 to 1.32 V | logic supply |
| VIN | input | VMID to VMID + VDD/4 | signal |
| VFS | input | VMID + VDD/4 | full-scale calibration input |
| VMID | input | VDD/2 | mid-rail reference |
| IBIAS | input | 10 uA into the pin | bias current |
| CLK | input | VDDL logic | 32 MHz reference clock |
| EN | input | VDDL logic | low holds the calibration in reset and presets C2; its rise starts calibration |
| FOUT | output | VDDL logic | output square wave |
| DONE | output | VDDL logic | calibration done, trim held |
| TRIM[4:0] | output | VDDL logic | calibrated code, for test |

## Results

The results table is filled from the sign-off run at the end of this change.

## Use

    make sim     # startup bench at the typical corner, prints its figures
    make test    # what CI runs: unit tests, then signoff run on every configuration

`make tables` remakes the sizing tables in `fenrampvfc/tables/` from ngspice sweeps, and `make cosim` builds the Verilator library of the calibration logic that the benches load through d_cosim.

The project needs the `signoff` command, which judges every bench at every corner against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list `signoff/pending`, which `make test` prints first.

Other tools used where they lie on the machine: ngspice 45 with the kit's OSDI models, Verilator, and Python 3 with NumPy and pytest (`requirements.txt`).

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | SPICE subcircuits, one block a file |
| `rtl/` | calibration logic and its d_cosim wrapper |
| `benches/` | ngspice decks and their fixtures |
| `fenrampvfc/` | measurement code, post-processing of the benches, sizing tables |
| `flow/` | build of the co-simulation library |
| `signoff/` | configuration, the copied limits, `pending` |
| `doc/` | design review, design failure notes |
| `tests/` | unit tests |
