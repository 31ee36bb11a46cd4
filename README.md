# fenrampvfc

fenrampvfc is a ratiometric voltage-to-frequency converter IP for bridge sensors, built on IHP SG13G2 with sg13_hv devices. It runs from 3.0 to 3.6 V and from -40 to 125 C, and its logic sits on a 1.2 V rail. A Miller integrator ramps a triangle up and down at a slope set by the input, and a Schmitt trigger of CMOS inverters reverses the ramp at thresholds VDD·R5/R6 apart. The output frequency is

    f = R6·Vin / (4·R5·R1·C1·VDD)

so an input that tracks the supply gives the same frequency at any supply. A slow loop moves the switching threshold of the Schmitt trigger's first inverter so that the triangle stays centred on mid-rail (threshold automatic compensation, after Harada et al., "Design of a Threshold Automatic Compensation Circuit for a Voltage Controlled Oscillator Using a Schmitt-Trigger Circuit with CMOS Inverters", section 3.3). After enable, a calibration block on the 1.2 V rail trims C1 in 5 bits until eight output periods last 256 cycles of the 32 MHz clock, which sets 1.000 MHz at full scale. It applies digitally the idea of Linares-Barranco et al., "Frequency Tuning Loop for VCOs", section II.

```
                        vfc_oscillator (drawn)
 VIN ──┐              R1                 C1 + trim
 VFS ──┴─[select]──┬──/\/\──┬──────────────┤├─────────┐
          (SEL)    │          │ V−                      │
                   R2         ├──(−)\                   │
                   │          │       opamp ───────────┴──── TRI
                   ├──────────┼──(+)/
                   R3         R4
                   │          │
                  VMID        M1 ──── VMID        (gate: SW)

       ┌─ Cs ─┐
 TRI ──┴─ R5 ─┴─┬── X ──[INV1]──[INV2]──┬── Q ──[buffers]──── SW, FOUT_HV
                └────────── R6 ─────────┘
                 INV1's NMOS source ── M4 (gate: VE) ── VSS

                        vfc_compensation
 TRI, VMID ──[OTA, fast until DONE, then slow]── VD (C2 to VSS) ──[inverting stage]──── VE
                                    hold on VD from a replica of INV1, after DONE

                        1.2 V logic
 CLK, EN ────────────[vfc_calibration]──── TRIM[4:0], SEL, DONE
 FOUT_HV ─[vfc_shift_down]─ FOUT ─┘   TRIM[4:0], SEL, EN, DONE ─[vfc_shift_up ×8]─ trim, select, C2 preset, mode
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
| CLK | input | VDDL logic | 32 MHz reference clock, needed until DONE rises; it may stop after that |
| EN | input | VDDL logic | low holds the calibration in reset and presets C2; its rise starts calibration, and must follow VDD, VMID and IBIAS once they have settled |
| FOUT | output | VDDL logic | output square wave |
| DONE | output | VDDL logic | calibration done, trim held |
| TRIM[4:0] | output | VDDL logic | calibrated code, for test |

VIN and VFS each load their source with about 45 to 56 kOhm to VMID over the corners, and VMID takes the input's current back, 13 to 19.5 uA on the mean at full scale, with spikes at each reversal. A source resistance on VIN that VFS does not share reads as a gain error of its ratio to that load, so it must stay under 44 Ohm for 0.1%. The datasheet's section on the analog pins gives each pin's load at every corner (CI run of commit 89038a7).

C2 is preset only while EN is low, and a preset while VDD is still down leaves C2 empty. EN must therefore rise after the analog supply and references. With EN raised 8 us ahead of them the part still calibrated and settled within the limits at tt (DONE 66.6 us and the mean within 20 mV 66.0 us after EN, `signoff sim benches/crossings.toml sequencing --corner tt`, extracted core, commit 39a80b9, before the VMID decoupling), but no other corner was run that way.

## Results

Figures from `.ci/run` on a clean clone of commit 89038a7 with an empty HOME (26 December 2026, 15:11 to 15:54 UTC, with nothing else on the machine), which met every row, caught both planted faults of the configuration and ended SIGNOFF PASS for the IP and for both drawn cells. The drawn core (op-amp, ramp resistors and switch, trim array, Schmitt trigger with M4) is simulated from its extracted netlist. The compensation loop, the bias, the level shifters and the kit cells are schematic, since they are not drawn. Worst is the corner value nearest its limit over tt, ss_hot, ss_cold, ff_cold and sf_cold. The datasheet (`doc/datasheet.rst`) gives every row at every corner.

The jitter row comes from `signoff sim signoff/fenrampvfc.toml jitter --corner CORNER` on commit 49e0b5e at each of the five corners (27 December 2026), with the estimate taken over the three reversals of a full-scale period; its noise analyses take the extracted op-amp with the ramp, trim array and Schmitt trigger from their schematics, and the code search takes the extracted core. The threshold noise of node X enters as √6 times its rms, the bound for noise independent from one reversal to the next, which lies within 0.03 % of the same noise taken as stationary through the second difference, since under 0.6 % of its power lies below 1 MHz at every corner.

| Row | Limit | tt | Worst | Bench |
|---|---|---|---|---|
| fs_frequency | 0.98 to 1.02 MHz | 1.0122 MHz | 1.0158 MHz (ff_cold) | startup, logic co-simulated |
| calibration_time | at most 80 us | 61.8 us | 67.3 us (ss_hot) | startup |
| mean_settling | at most 80 us | 22.7 us | 63.2 us (sf_cold) | startup, against the slow mode's settled mean |
| function_typical | -2 to 2 %FS | 0.89 %FS | (tt only) | startup |
| function | -2 to 2 %FS | 0.89 %FS | 0.995 %FS (ff_cold) | startup |
| inl | at most 0.5 %FS | 0.134 %FS | 0.163 %FS (ss_hot) | linearity, calibrated code |
| duty_cycle | 48 to 52 % | 49.38 % | 49.15 % (ss_hot) | fullscale, calibrated code |
| supply_current | at most 1 mA | 0.364 mA | (tt only) | fullscale, calibrated code |
| jitter | at most 500 ps | 356 ps | 427 ps (ss_hot) | jitter, estimate from .noise; single runs on commit 49e0b5e (above) |
| mean_offset | -20 to 20 mV, 3 sigma | 4.0 to 15.3 mV | (tt, 30 samples) | mismatch, the slow mode's settled balance |
| opamp_stability | at least 45 deg | 64.0 deg | 49.9 deg (ss_cold) | opamp, drawn op-amp extracted |
| loop_stability | at least 45 deg | 75.0 deg | 74.2 deg (ss_cold) | loop, fast mode |
| model_fullscale | -1.5 to 1.5 % | -0.17 % | -0.64 % (ss_hot) | model against the extracted core |
| model_midscale | -1.5 to 1.5 % | -0.12 % | -0.39 % (ss_hot) | model against the extracted core |
| model_inl_64 (stretch) | at most 0.2 %FS | 0.213 %FS | 0.375 %FS (ss_hot): missed, gates nothing | model, 64 points |
| logic_bench | 0 failures | 0 | (no corners) | Verilator testbench around the model |
| logic_reset | 0 unknown outputs | 0 | (no corners) | Icarus reset test |
| flow_setup_slack | at least 0 ns | 4.64 ns | (slow and fast in one run) | OpenROAD flow, routed |
| flow_hold_slack | at least 0 ns | 0.124 ns | (slow and fast in one run) | OpenROAD flow, routed |
| flow_violations | 0 | 0 | | OpenROAD flow, routed |
| low_input_ripple (own row) | at most 30 mV | 16.0 mV | 17.3 mV (ff_cold) | low_input |
| low_input_inl (own row) | at most 0.5 %FS | 0.186 %FS | 0.186 %FS (tt) | low_input |
| zero_return_edge (own row) | at most 2 us | 1.02 us | 1.02 us (tt) | low_input, after the transfer |
| zero_return_frequency (own row) | -0.5 to 0.5 % | 0.06 % | 0.08 % (ss_cold) | low_input, after the transfer |

The drawn cells pass their own configurations in the same run (SIGNOFF PASS for `signoff/vfc_opamp.toml` and `signoff/vfc_oscillator.toml`): zero DRC errors, an LVS match, the drawn core's frequency at its calibrated code within 0.98 to 1.02 MHz at every corner, and each planted fault caught. The four planted faults of the IP are all caught in that run: R6 drawn as one unit (LVS), the Miller capacitor on VSS (opamp_stability), trim bits 3 and 4 crossed in the core (model_fullscale) and the neighbour step keeping the farther count (logic_bench). The core measures 116.7 by 611.9 um (`vfc_oscillator.area_um2` 71404 um2), the op-amp 75.9 by 101.4 um (7695 um2), and the routed calibration logic 162.7 by 162.7 um (26,486 um2). `doc/layout.rst` describes the floorplan and `doc/model.rst` the real-number model and its records.

Calibrated codes: 14 at tt, 3 at ss_hot, 5 at ss_cold, 28 at ff_cold and 15 at sf_cold (startup bench, logic co-simulated). At tt codes 14 and 15 lie about equally far from 256 counts and the logic keeps the lower on a tie, which gives 1.0122 MHz.

### The triangle's mean after calibration

The part runs in the slow mode from DONE on, so the rows on the triangle's mean refer to where that mode settles. The fullscale bench finds it at every corner from VD held by a bench source at two levels, where the net current into VD vanishes (see the note on the slow mode's balance). The mismatch bench holds each sample's VD near its own balance, found by shifting the hold on the sample's own mean, and reads the sample's offset from the held current (see the note on the mismatch sample's start). The fast mode's balance, the mean in the first 10 us after DONE and the slow mode's balance, all without mismatch, at each corner's calibrated code:

| Figure | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|
| fast mode's balance, 36 to 40 us (mV from VDD/2) | +2.9 | -1.0 | +3.2 | +5.5 | +3.0 |
| mean 12 to 22 us after DONE (mV) | -3.3 | -3.8 | -4.5 | -4.4 | -2.7 |
| slow mode's balance (mV) | +9.0 | +9.4 | +7.0 | +9.8 | +7.4 |
| slow path's transconductance (nS) | 87 | 69 | 94 | 101 | 97 |
| VMID pin (mV from VDD/2) | +8.2 | +6.7 | +6.9 | +10.0 | +7.5 |

At the change of mode the mean steps down by 3 to 10 mV, and then moves up to the slow mode's balance with a time constant of a few hundred microseconds. It stays within 10 to 14 mV of its final value on the way, inside the 20 mV of mean_settling. The input divider and the ramp switch push about 16 uA into VMID, which lifts the pin by 7 to 10 mV on the bench's 500 Ohm source, so against the pin itself the slow mode balances within 3 mV and the fast mode 4 to 8 mV below it. The fullscale bench prints the VMID row as vmid_offset_mv in the same run. Preset at the balance that the fullscale bench predicts, the mean stayed within 0.2 mV of it over 200 us at tt and ss_cold (balance_check in the crossings note, outside CI).

### Run times

The sign-off is budgeted by the sum of its bench runs, since CI may run on a machine of this kind with only 2 cores, where the runs share 2 cores instead of 8: at most 11,000 s in a CI run on 8 cores, aim 8,000 s, and `.ci/run` within 35 minutes, aim 30. The cost is kept in device evaluations, the transient Newton iterations that every deck prints with `rusage all` times the MOS devices of its netlist (the ledger in the note on the CI run time). Wall time of each bench in the run of commit 89038a7 above, eight simulations at once on an 8-core machine with nothing else running, against the CI run of commit 3990d73 on a machine of the same kind:

| Bench | Runs | Slowest run (s) | Sum (s) | Newton iterations | Device evaluations (millions) | Sum, 3990d73 (s) |
|---|---|---|---|---|---|---|
| mismatch | 30 | 123 (sample 18) | 3,259 | 2,478,218 | 597 | 5,240 |
| startup | 5 | 655 (ff_cold) | 2,971 | 1,986,816 | 527 | 2,689 |
| fullscale | 5 | 491 (ff_cold) | 2,147 | 1,706,865 | 411 | 2,309 |
| low_input | 3 | 618 (ff_cold) | 1,738 | 1,360,495 | 328 | 1,099, and zero_return 1,404 |
| linearity | 5 | 294 (tt) | 1,375 | 1,009,632 | 243 | 1,523 |
| model | 5 | 211 (ff_cold) | 828 | 1,056,023 | 140 | 983 |
| loop | 5 | 143 (ff_cold) | 555 | 391,378 | 94 | 755 |
| flow | 1 | 172 | 172 | | | 167 |
| jitter | 5 | 29 (ff_cold) | 128 | 351,340 | 21 | 821 |
| logic | 1 | 19 | 19 | | | |
| opamp | 5 | 5 (ss_hot) | 11 | (AC only) | | |
| total | | | 13,202 | 10,340,767 | 2,362 | 17,020 |

The sum fell by 22% and the device evaluations by about 17% (the run of 3990d73 took 10.8 million iterations over about 265 MOS devices, about 2,860 million, without the jitter deck's search and the model's earlier transients, which printed none). The whole `.ci/run` took 42 minutes, against 47.6 for commit 3990d73; the signoff spec phase of the IP took 2,023 s and its planted faults 267 s, after the two drawn cells' configurations. A run of commit d420fde, with the same decks except the mismatch deck (3 us longer, its second shift at 9 us), summed 12,641 s and took 40 minutes, and the startup bench alone, unchanged, took 2,790 s there against 2,971 s here, so the machine's own speed still moves the sum by about 6%. The sum misses the target of 11,000 s and `.ci/run` the target of 35 minutes; both stay in `signoff/pending` as bench_runtime. On 2 cores of the same machine the bench runs alone would take about 110 minutes, and with the planted faults' reruns (about 870 CPU-s), the drawn core's own bench (about 400 CPU-s) and the rest of `.ci/run` about 122 minutes, just past CI's 120; on the machine that ran the same decks 1.45 times as long it would be about 178 minutes. The startup bench is the largest single cost left after the mismatch samples: its clock's edges double the time points until DONE, its start cannot be shared, and its slowest corner took 655 s against its 8-minute budget (startup_runtime in the pending list). Signoff starts the benches in the order of the locked rows, so low_input, whose rows are the project's own, starts last. The cuts, each confirmed on a single run with its figures and Newton iterations, and the attempts that were not kept are in the note on the CI run time.

## Use

    make sim         # startup bench at the typical corner, prints its figures
    make test        # what CI runs: unit tests, the layout and its rule check, then signoff run on every configuration
    make layout      # writes build/gds/vfc_oscillator.gds and vfc_opamp.gds from layout/oscillator.py
    make rules       # the project's own check of LU.b and the wide-metal spacing rules on both GDS
    make extracted   # Magic's netlist of the drawn core with its fingers merged, which the benches simulate
    make plot        # remakes doc/vfc_oscillator.png from the GDS
    make logic       # the calibration logic's Verilator testbench around the model and its Icarus reset test
    make flow        # vfc_calibration through the OpenROAD flow at the slow and fast corners
    make model-params    # model/params_tt.txt from the model bench at tt
    make model-records   # the model's records, too long for CI (doc/model.rst)
    make plots       # the datasheet's curves, from the startup bench at tt and the model's records
    make -j2 -k crossings   # every block's bench at the crossing corners, outside CI (doc/crossings.rst)
    make slow-start  # benches/slow_start.inc, the mismatch deck's start of the slow path, from a settled run at tt

The slow mode's balance that the fullscale bench predicts is checked by hand with `signoff sim benches/crossings.toml balance_check --corner CORNER --at code=N --at vd_offset=V`, where N and V are that bench's trim_code and vd_slow_mv (in volts) at the corner.

`make tables` remakes the sizing tables in `fenrampvfc/tables/` from ngspice sweeps, and `make cosim` builds the Verilator library of the calibration logic that the benches load through d_cosim.

The project needs the `signoff` command, which judges every bench at every corner against the specification's limits, and runs DRC, LVS and extraction of the drawn cells with KLayout, Magic and netgen. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list `signoff/pending`, which `make test` prints first.

Other tools used where they lie on the machine: ngspice 45 with the kit's OSDI models and KLU, Verilator 5, Icarus Verilog 13, Yosys and the OpenROAD flow in `$FLOW_HOME`, and Python 3 with NumPy, pytest, gdstk, matplotlib and the klayout module (`requirements.txt`).

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | SPICE subcircuits, one block a file |
| `rtl/` | calibration logic and its d_cosim wrapper |
| `model/` | real-number model of the oscillator and its loop, its testbenches, the tt parameter set and the records' make targets |
| `tb/` | the calibration logic's testbench around the model, and its reset test |
| `benches/` | ngspice decks and their fixtures, the model bench's block decks in `benches/model/`, and `slow_start.inc`, written by `make slow-start` from a settled run |
| `fenrampvfc/` | measurement code, post-processing of the benches, the model bench, the flow's report reader, sizing tables, datasheet table and curves |
| `layout/` | gdstk script of the drawn core, the rule script, the finger merge of the extracted netlist, the plot |
| `flow/` | OpenROAD flow script, configuration and constraints of the calibration logic, and the build of the co-simulation library |
| `signoff/` | configurations (the whole IP, the drawn core, the drawn op-amp), the copied limits, the project's own rows, `pending` |
| `doc/` | datasheet, design review, model, layout, crossings, design failure notes |
| `tests/` | unit tests, `cases/` (rule-check cases written by a generator, model and logic parameter sets), `faults/` (planted faults) |
