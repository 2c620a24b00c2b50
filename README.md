# arobridgesar

arobridgesar is a 10-bit, 5 MS/s differential SAR ADC hard macro on IHP SG13G2 for the per-channel IF path of an FMCW radar receiver. The input is sampled on the top plates of a bridge-capacitor DAC whose bottom plates use VCM-based switching, so 9 switched capacitors per side resolve 10 bits. A 65 MHz clock runs 13 cycles per conversion. A production test mode lets a tester trim the comparator offset and the bridge weight.

```
VINP -[bootstrap_switch]- TOPP --+-- MSB array 16C 8C 4C 2C C --- bottom-plate switches (Vrefp / VCM / gnd)
                                 +-- CB (+ bridge trim) -- LSBP -- LSB array 8C 4C 2C C + dummy C
                                 +-- comparator INP
VINN -[bootstrap_switch]- TOPN -- the same, mirrored, with the complementary up signals -- comparator INN
VREFP -- rppd divider -- vcm_buffer -- VCM (10 pF) -- both dac_half
VDD -- switch_supply (shunt, 1.14 x VREFP) -- VSW -- both bootstrap_switch
clk, rst_n, tm[1:0], ctrim[4:0], btrim[2:0] -- sar_logic -- smp, lrst, shrt, cclk, park/up per capacitor, data[9:0], valid
```

## Results

The DAC halves are drawn (see below) and every converter bench simulates their extraction. The converter and block figures below come from the signoff runs of a clean-clone CI run on commit 97b0629 (the settling row from its sign-off of dac_half, the others from that of the converter). Each figure says whether it is schematic or extracted. None comes from a model yet.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|
| Sine-fit ENOB, extracted DAC (bits) | 9.57 | 9.33 | 9.40 | 9.21 | at least 8.5 | sine |
| Sine-fit ENOB, extracted DAC, 4 mismatch seeds at tt (bits) | 9.20 to 9.41 | | | | at least 8.5 | sine |
| Power, extracted DAC (uW) | 81.9 | 62.4 | 66.7 | 119.8 | at most 200 at tt | sine |
| VCM at the sampling instants, extracted DAC (mV from its mean) | 2.51 | 2.82 | 4.50 | 2.67 | at most 10 | sine |
| Offset-mode code against zero input, extracted DAC (LSB) | 0 | 0 | 0.5 | 0 | at most 1 | zero |
| Comparator offset after trim, 20 seeds, extracted DAC (mV) | 1.28 at most, from -4.03 to 9.16 before | | | | at most 1.95 at tt | trim |
| DAC settling 6 ns after the 16C step, two extracted halves (LSB) | 0.026 | 0.0097 | 0.018 | 0.017 | at most 0.25 | dac_settling |
| Input switch, worst voltage between two terminals, schematic (V) | 1.260 | 1.175 | 1.155 | 1.221 | at most 1.32 | bootstrap_switch |
| Input switch on-resistance, schematic (ohm) | 161 | 190 | 223 | 180 | at most 300 at ss_cold | bootstrap_switch |
| Switch supply phase margin, both switches on the rail, schematic (deg) | 66.6 | 57.7 | 78.2 | 68.5 | at least 50 | switch_supply |
| Comparator noise, an estimate from .noise (uV rms) | 175 | 131 | 221 | 217 | at most 250 | comparator_noise |
| Comparator decision at 0.1 LSB, schematic (ns) | 1.20 | 2.66 | 1.67 | 0.77 | at most 3 at ss_cold | comparator_decision |
| Comparator trim step, schematic (LSB) | 0.58 | 0.31 | 0.55 | 0.85 | at most 1 | comparator_trim |
| VCM buffer phase margin, worse DAC load, schematic buffer and DAC (deg) | 74.8 | 76.5 | 77.3 | 74.0 | at least 50 | vcm |
| VCM buffer loop gain, schematic buffer and DAC (dB) | 51.0 | 50.7 | 49.0 | 48.1 | at least 46 | vcm |

The wiring of the top plate and the LSB node still couples slightly unevenly to the bottom plates of the groups. `make layout` prints each group's weight error, at most 0.074 LSB (the 4C group) against a budget of 0.25 LSB. A femtofarad from a bottom plate to the top plate is worth 16/24.6 LSB and one to the LSB node 1/24.6 LSB. The LSB dummy switches only in the bridge test, so it is judged against the share of the converting LSB groups.

The input switches run from a rail that the switch_supply block holds at 1.14 times Vrefp, so the switch logic sees at most 1.27 V between any two terminals at every crossing of the ranges (see the crossing table). At a 1.08 V supply the rail sits about 30 mV below VDD. At ff_hot the shunt carries most of the 10 kohm feed current, which is why the power there rose from 101 to 120 uW.

At the 22 crossings of the specification's process, supply and temperature ranges (`make crossings`, outside CI, on commit 11ebe09, extracted DAC), the sine bench gives 9.14 to 9.70 bits and VCM within 1.3 to 6.6 mV of its mean at 21 of them. At ss, 1.32 V, -40 C it stops with "timestep too small"; its deck with a 100 ps largest step, run by hand, gives 9.21 bits, and the crossing stands in `signoff/pending`. The block decks meet their budgets at every crossing; the table is in the Crossings document under doc/.

The trim search on 20 mismatch seeds, with the schematic DAC, in `make trim-sweep` and `make trim` runs recorded with commit 55a312f (before the switch supply, the longer VCM sink and the held time step; not rerun since), gives an offset after trim of at most 0.97 mV at ss and at most 1.22 mV at ff, both at 1.2 V and 27 C, where the tester trims (`make trim-sweep`, against 1.95 mV). Seed 7 at tt trims from 1.53 mV to 0.28 mV with code 14.

Every unit capacitor of `dac_half` gets its own mismatch draw. A seeded run of the cell, recorded with commit 55a312f, moved all 52 capacitor instances, each differently, with a sigma of 0.26% for a unit.

## Power-up

Hold rst_n low for at least 1 us after VDD and Vrefp are within their ranges. In reset the sequencer keeps smp low, so the input switches hold while their supply settles. With a 1.32 V supply that rail overshoots its set point by up to 0.12 V for about 200 ns after the ramp, and a sampling edge in that time would put up to 1.35 V across a switch device (switch_supply deck, schematic, and the review's runs in the design review table, W1).

The reference switches sit in n-wells on Vrefp, so the supplies can come up in either order. With Vrefp up and VDD at 0 V the macro draws only the dividers' 4.6 to 5.7 uA from Vrefp, and at most 26 uA at the edge (sequencing deck, schematic, four corners, in the clean-clone CI run on commit 97b0629). With VDD up and Vrefp still at 0 V, the switch supply takes its rail down to about 0.55 V and draws about 80 uA until Vrefp comes up (review run W2, schematic, on the first set point of 1.2 V).

## Layout

![The drawn P-side DAC half](doc/dac_half_layout.png)

`make layout` draws the P-side `dac_half` with `layout/dac_half.tcl` in Magic from the kit's generators, runs signoff's DRC, LVS and extraction on `signoff/dac_half.toml`, checks LU.b and the wide-metal spacing rules with `sartools/layout_rules.py`, and prints the extracted capacitances against their budgets. The MSB units sit in common centroid around a central group that holds the bridge, the LSB array with its dummy and the bridge trim, inside a ring of dummy units. The spare MSB site is a dummy unit on vss. The switches and their drivers stand in a row below.

The figures below come from `make layout` and the sign-off of dac_half in the clean-clone CI run on commit 97b0629, on the extracted layout.

| Extracted figure | Value | Budget |
|---|---|---|
| Top-plate parasitic | 56.2 fF | 94.5 fF (12% of 32C) |
| LSB-node parasitic Cp,L | 7.14 fF | 7.38 fF (0.3 C) |
| LSB node to top plate | 0.30 fF | 0.5 fF |
| Worst group weight error | 0.074 LSB (4C) | 0.25 LSB |
| DRC errors (kit's KLayout deck) | 0 | 0 |
| LVS | match | match |
| Area, as signoff reports it | 24,477 um2 | |

## Running it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with d_cosim and the Icarus shim, Icarus Verilog 13, Magic, KLayout with its Python module, Python 3 with NumPy and pytest, and `signoff`, the sign-off command that judges every row of the specification. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

To convert the sine of the specification on transistors at any process, temperature and supply:

```
make sim CORNER=ss TEMP=105 VDD=1.08
```

To run the tests and the whole sign-off as CI does:

```
make check
```

`make trim SEED=7` plays the tester's comparator trim search on one mismatch draw at tt. `make trim-sweep` runs it on 20 seeds at ss and at ff, 1.2 V, 27 C. `make crossings` runs the block decks and the sine bench at the 22 crossings of the specification's ranges. `make layout` builds and checks the drawn DAC half. `make model` and `make datasheet` are not built yet.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, and `adc.spice`, which wires the blocks |
| `rtl/` | The sequencer, `sar_logic.sv` |
| `benches/` | ngspice decks, the sequencer harness for d_cosim and its Verilog wrapper |
| `sartools/` | Sine fit and spectrum, code reading, the trim search and the command benches |
| `tests/` | Tests of the Python code |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `layout/` | The Magic script of the drawn DAC half and its picture script |
| `doc/` | Design review findings, design notes and the crossing table |

## Benches

| Bench | Kind | Figures | Corners |
|---|---|---|---|
| sine | command | enob, sndr_db, sfdr_db, power_uw, vcm_sample_error_mv, vcm_mean_v, cpu_s, time_points, accepted_points, rejected_points, iterations | all, and 4 mismatch seeds at tt |
| zero | deck with a post script | code_delta_lsb | all |
| trim | command, one ngspice session per seed | offset_before_mv, offset_after_mv, ctrim_code, slow_decisions | tt, 20 seeds |
| vcm | deck | pm_deg, ugf_hz, dc_gain_db, vcm_error_mv, first_pole_ratio, startup_us | all |
| dac_settling | deck, two DAC halves in complement on the VCM buffer with the comparator as load | settle_m4_lsb, settle_l3_lsb, lsb_reset_mv, vcm_kick_mv | all |
| comparator_decision | deck | decide_ns_cm470, decide_ns_cm500, decide_ns | all |
| comparator_trim | deck | trip_mv, trim_step_lsb, trim_range_lsb | all |
| comparator_noise | deck | noise_uv_rms, an estimate from .noise | all |
| comparator_memory | deck | memory_uv | all |
| bootstrap_switch | deck, every two switches on a switch_supply | stress_max_v, ron_max_ohm, track_error_lsb, hold_droop_lsb, injection_mv, sine_fit_error_lsb, sample_gain, sample_delay_ps | all |
| switch_supply | deck, loop opened at the comparator input with both switches on the rail, and a start-up | pm_deg, ugf_hz, dc_gain_db, vsw_at_1v32_v, vsw_peak_v, settle_ns, power_uw | all |
| vcm_kick | deck, both DAC halves returning to VCM at the end of a conversion | vcm_sample_error_mv, vcm_return_peak_mv, vcm_convert_error_mv, vcm_rest_drift_mv | outside CI |
| sequencing | deck, both power-up orders | peak and settled currents from Vrefp and VDD | all |

The sequencer runs inside ngspice through d_cosim and Icarus Verilog. Its outputs reach the analog blocks 1.5 ns after the clock edge and the gated comparator clock 0.7 ns after it. The first is the logic delay that the DAC settling window allows, and the second is the latest that the routed sequencer gives the comparator clock at the slow corner. Every converter deck ramps its supply, reference, bias and inputs from 0 V over 100 ns and starts the transient from that unpowered state, and holds the sequencer in reset until 110 ns. Each trim search step is a short frame that pulses the reset, so the offset-mode search and the offset bisection run on first decisions.

## CPU time

Each figure is the CPU time of one run on one thread, from `signoff sim` and `make sim` runs of this work on a loaded machine.

| Bench | CPU time a run | Runs in CI |
|---|---|---|
| sine, extracted DAC | 1216 to 1338 s in the clean-clone CI run on 97b0629 | 4 corners and 4 seeds |
| trim, largest step 100 ps | 434 to 575 s in the same run | 20 seeds at tt |
| zero, largest step 100 ps | not printed by the deck; about 180 s before the step was held | 4 corners |
| dac_settling, extracted | 49 to 64 s | 4 corners in each configuration |
| vcm, sequencing | about 60 s | 4 corners |
| bootstrap_switch | about 200 s | 4 corners |
| switch_supply | 30 to 50 s | 4 corners |

The sine bench misses the 6-minute budget of the plan, and stands in `signoff/pending` with the four settings that were tried. The clean-clone CI run on 97b0629 took 54 minutes of wall time on the eight cores, against the plan's 30 minutes; that miss stands in `signoff/pending` as well.
