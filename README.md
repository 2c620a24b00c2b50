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

The DAC halves are drawn (see below) and every converter bench simulates their extraction. The figures below come from the clean-clone CI run on commit fe78b6e, and the run on commit 1d1eef7 gave the same figures (the settling row from its sign-off of dac_half, the others from that of the converter). Each figure says whether it comes from the model, the schematic or the extracted DAC, and [the datasheet](doc/datasheet.md) holds every row at every corner.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|
| Sine-fit ENOB, transistors, extracted DAC (bits) | 9.60 | 9.37 | 9.64 | 9.27 | at least 8.5 | sine |
| Sine-fit ENOB, extracted DAC, 4 mismatch seeds at tt (bits) | 9.27 to 9.64 | | | | at least 8.5 | sine |
| Model against transistors, noise off, ENOB difference (bits) | 0.12 | 0.02 | 0.26 | 0.11 | at most 0.3 | sine |
| Power, extracted DAC (uW) | 81.9 | 62.4 | 66.7 | 119.9 | at most 200 at tt | sine |
| VCM at the sampling instants, extracted DAC (mV from its mean) | 2.51 | 2.83 | 4.51 | 2.68 | at most 10 | sine |
| Offset-mode code against zero input, extracted DAC (LSB) | 0.5 | 0 | 0 | 0 | at most 1 | zero |
| Comparator offset after trim, 20 seeds, extracted DAC (mV) | 1.28 at most, from -4.03 to 9.16 before | | | | at most 1.95 at tt | trim |
| Rollover DNL at the committed bridge code, model, extracted DAC weights (LSB) | 0.31 | 0.28 | 0.29 | 0.34 | at most 0.5 | model |
| SNDR of 1024 conversions with noise, model (dB) | 57.9 | 58.4 | 58.0 | 57.4 | at least 58 (stretch) | model |
| Committed bridge code against the fitted crossing, transistors, extracted DAC (code) | 0.21 | | | | at most 0.6 at tt | bridge |
| DAC settling 6 ns after the 16C step, two extracted halves (LSB) | 0.026 | 0.0097 | 0.018 | 0.017 | at most 0.25 | dac_settling |
| Input switch, worst voltage between two terminals, schematic (V) | 1.260 | 1.175 | 1.155 | 1.221 | at most 1.32 | bootstrap_switch |
| Switch supply phase margin, both switches on the rail, schematic (deg) | 66.6 | 57.7 | 78.2 | 68.5 | at least 50 | switch_supply |
| Comparator noise, an estimate from .noise (uV rms) | 175 | 131 | 221 | 217 | at most 250 | comparator_noise |
| Comparator decision at 0.1 LSB, schematic (ns) | | 2.66 | | | at most 3 at ss_cold | comparator_decision |
| Comparator trim step, schematic (LSB) | 0.58 | 0.31 | 0.55 | 0.85 | at most 1 | comparator_trim |
| VCM buffer phase margin, worse DAC load, schematic buffer and DAC (deg) | 74.8 | 76.5 | 77.3 | 74.0 | at least 50 | vcm |

The sequencer meets its rows in the same run. The logic bench makes 7898 checks over 96 conversions with no failure and no unknown output in reset. The routed sequencer has 0.157 ns of setup slack (the shrt output budget at the slow corner), 0.123 ns of hold slack (at the fast corner) and no routing violation, and its slowest analog control arrives 1.343 ns after the clock edge at the slow corner.

The bridge bench at tt finds flip-code differences of 6, 4, 2, 0, -2, -4, -4 and -6 over the 8 bridge codes, a comparator step of 0.50 LSB and a fitted crossing at 3.21, so the tester sets code 3, the committed one. Its fitted bridge error is 0.09 LSB at code 3. The model's own best code is 3 at every corner. At the other codes the model's rollover DNL grows to 0.51 to 0.52 LSB at code 2 and 0.74 to 0.84 LSB at code 4 (model bench, four corners).

`make trim SEED=7` on the schematic DAC at tt trims the comparator from 11.53 mV to -0.72 mV with code 5, and its bridge search finds flip-code differences of 5, 4, 2, 0, -1, -2, -4 and -5, a comparator step of 0.59 LSB and a crossing at 3.41, so code 3, with a fitted bridge error of 0.18 LSB (a run by hand on commit 74777e0, 1131 s of CPU time). A seeded run writes no code file.

The wiring of the top plate and the LSB node still couples slightly unevenly to the bottom plates of the groups. `make layout` prints each group's weight error from direct coupling, at most 0.073 LSB (the MSB 4C group, extracted, CI run on commit fe78b6e) against a budget of 0.25 LSB. That report misses the coupling through the floating trim plates, which the model's weights include (see Trim below). A femtofarad from a bottom plate to the top plate is worth 16/24.6 LSB and one to the LSB node 1/24.6 LSB. The LSB dummy switches only in the bridge test, so it is judged against the share of the converting LSB groups.

The input switches run from a rail that the switch_supply block holds at 1.14 times Vrefp, so the switch logic sees at most 1.27 V between any two terminals at every crossing of the ranges (see the crossing table). At a 1.08 V supply the rail sits about 30 mV below VDD. At ff_hot the shunt carries most of the 10 kohm feed current, which is why the power there rose from 101 to 120 uW.

At the 22 crossings of the specification's process, supply and temperature ranges (`make crossings`, outside CI, on commit 11ebe09, extracted DAC), the sine bench gives 9.14 to 9.70 bits and VCM within 1.3 to 6.6 mV of its mean at 21 of them. At ss, 1.32 V, -40 C it stopped with "timestep too small"; its deck with a 100 ps largest step, run by hand, gave 9.21 bits. The same circuit as now ran that crossing to the end at the bench's own settings on commit b2c6a5e (9.43 bits, in the design review's finding G3), and so did a signoff sim run on commit a175e3a, whose DAC switches were drawn in 4 um fingers (9.32 bits, VCM within 3.88 mV of its mean). The cause of the stop is not mended (see the held time step in the design notes), so it may come back. The block decks meet their budgets at every crossing; the table is in the Crossings document under doc/. The bridge was drawn 0.35 fF smaller and the benches' comparator clock moved from 0.3 to 0.7 ns after the clock edge since those runs, and the crossings were not run again.

The trim search on 20 mismatch seeds, with the schematic DAC, in `make trim-sweep` runs recorded with commit 55a312f (before the switch supply, the longer VCM sink, the held time step and the later comparator clock; not rerun since), gives an offset after trim of at most 0.97 mV at ss and at most 1.22 mV at ff, both at 1.2 V and 27 C, where the tester trims (`make trim-sweep`, against 1.95 mV).

Every unit capacitor of `dac_half` gets its own mismatch draw. A seeded run of the cell, recorded with commit 55a312f, moved all 52 capacitor instances, each differently, with a sigma of 0.26% for a unit.

## Power-up

Hold rst_n low for at least 1 us after VDD and Vrefp are within their ranges. In reset the sequencer keeps smp low, so the input switches hold while their supply settles. With a 1.32 V supply that rail overshoots its set point by up to 0.12 V for about 200 ns after the ramp, and a sampling edge in that time would put up to 1.35 V across a switch device (switch_supply deck, schematic, and the review's runs in the design review table, W1).

The reference switches sit in n-wells on Vrefp, so the supplies can come up in either order. Take Vrefp and the inputs down with VDD or before it. If VDD falls while Vrefp or an input stays up after the converter has run, a device of the input switch sees more than 1.32 V. With Vrefp up and VDD at 0 V the macro draws only the dividers' 4.6 to 5.7 uA from Vrefp, and at most 26 uA at the edge (sequencing deck, schematic, four corners, in the clean-clone CI runs on commits 97b0629 and fe78b6e). With VDD up and Vrefp still at 0 V, the switch supply takes its rail down to about 0.55 V and draws about 80 uA until Vrefp comes up (review run W2, schematic, on the first set point of 1.2 V).

## Layout

![The drawn P-side DAC half](doc/dac_half_layout.png)

`make layout` draws the P-side `dac_half` with `layout/dac_half.tcl` in Magic from the kit's generators, runs signoff's DRC, LVS and extraction on `signoff/dac_half.toml`, checks LU.b and the wide-metal spacing rules with `sartools/layout_rules.py`, and prints the extracted capacitances against their budgets. The MSB units sit in common centroid around a central group that holds the bridge, the LSB array with its dummy and the bridge trim, inside a ring of dummy units. The spare MSB site is a dummy unit on vss. The switches and their drivers stand in a row below.

The figures below come from `make layout` and the sign-off of dac_half in the clean-clone CI runs on commits fe78b6e and 1d1eef7, on the extracted layout.

| Extracted figure | Value | Budget |
|---|---|---|
| Top-plate parasitic | 56.1 fF | 94.5 fF (12% of 32C) |
| LSB-node parasitic Cp,L | 7.15 fF | 7.38 fF (0.3 C) |
| LSB node to top plate | 0.30 fF | 0.5 fF |
| Worst group weight error, direct coupling only | 0.073 LSB (4C of the MSB array) | 0.25 LSB |
| DRC errors (kit's KLayout deck) | 0 | 0 |
| LVS | match | match |
| Area, as signoff reports it | 24,477 um2 | |

## Running it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with d_cosim and the Icarus shim, Icarus Verilog 13, Magic, KLayout with its Python module, Python 3 with NumPy, pytest and matplotlib (for the datasheet's plots), OpenROAD with the flow scripts in `FLOW_HOME` (default `/opt/orfs/flow`), Yosys, and `signoff`, the sign-off command that judges every row of the specification. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

To convert the sine of the specification on transistors at any process, temperature and supply:

```
make sim CORNER=ss TEMP=105 VDD=1.08
```

It runs the whole converter on transistors with the extracted DAC half in both halves, as every row does, and draws and extracts the half first when `build/extracted/dac_half.spice` is missing. It prints which DAC it ran, the 32 codes, the model's codes of the same record and the ENOB. From a fresh clone of commit 1d1eef7 it took 1209 s of CPU time, drawing and extraction included, and gave 9.637 bits.

To run the tests and the whole sign-off as CI does:

```
make check
```

Other targets:

| Target | What it does |
|---|---|
| `make trim SEED=7` | Plays both trim searches of the tester on one mismatch draw at tt and prints the comparator offset and the bridge error, each before and after trim. It writes no file. |
| `make trim-sweep` | Runs the comparator trim search on 20 seeds at ss and at ff, 1.2 V, 27 C. |
| `make bridge-code` | Runs the bridge bench at tt on nominal devices with the extracted DAC and copies its code to `trim/bridge_code.txt`, the committed bridge code. Nothing else writes that file. |
| `make model CORNER=ss TEMP=105 VDD=1.08` | Runs the block simulations and the model at one corner with the extracted DAC and writes DNL and INL over every code, the 1024-point spectrum, the weights and the parameters to `build/model/`. |
| `make logic` | Runs the sequencer's self-checking testbench around the model, with the reset test. |
| `make flow` | Takes the sequencer through the PDK's stock OpenROAD flow and times it at the slow and fast corners. `make flow-png` redraws its picture. |
| `make datasheet RUN_NAME='...'` | Writes `doc/datasheet.md` and its plots from the sign-off run in `build/signoff` (or the run folders that RUN and DRAWN_RUN name) and the model records of that run. The committed datasheet comes from the clean-clone CI run on commit fe78b6e. |
| `make crossings` | Runs the block decks and the sine bench at the 22 crossings of the specification's ranges. |
| `make layout` | Builds and checks the drawn DAC half. |

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, and `adc.spice`, which wires the blocks |
| `rtl/` | The sequencer, `sar_logic.sv` |
| `model/` | The real-number model of the converter around the sequencer, and its command-line driver |
| `flow/` | The sequencer's configuration, constraints and hooks for the stock OpenROAD flow |
| `trim/` | The committed bridge code, generated by `make bridge-code` |
| `benches/` | ngspice decks, the sequencer harness for d_cosim and its Verilog wrapper |
| `sartools/` | Sine fit and spectrum, code reading, the trim searches, the model's block runs, the datasheet and the command benches |
| `tests/` | Tests of the Python code |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `layout/` | The Magic script of the drawn DAC half and its picture script |
| `doc/` | The datasheet and its template, design review findings, design notes and the crossing table |

## Benches

| Bench | Kind | Figures | Corners |
|---|---|---|---|
| sine | command, then the model's block runs and the model on the same sine | enob, sndr_db, sfdr_db, power_uw, vcm_sample_error_mv, vcm_mean_v, enob_model, enob_delta_bits, codes_differing, cpu_s, model_cpu_s, time_points, accepted_points, rejected_points, iterations | all, and 4 mismatch seeds at tt |
| model | command: DAC weights of both extracted halves at every bridge code, the comparator's trip point and .noise, kT/C, the input switches' sampling error, then the model | rollover_dnl_lsb, rollover_dnl_lsb_b0 to b7, dnl_lsb, inl_lsb, sndr_noise_db, sndr_noise_off_db, btrim_best, btrim_committed, cp_lsb_ff, c_bridge_coupling_ff and the parameters used | all |
| bridge | command, the tester's tm = 10 search in one ngspice session, nominal devices | btrim_code, btrim_crossing, committed_code, code_distance, bridge_error_before_lsb, bridge_error_after_lsb, comparator_step_lsb, flip_difference_b0 to b7 | tt |
| logic | command, the sequencer in the model in Icarus | failures, reset_unknown_outputs, conversions, checks | one run |
| flow | command, the stock OpenROAD flow and a timing session a corner | setup_slack_ns, hold_slack_ns, route_violations, control_delay_ns, cclk_delay_ns | one run |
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

## Model

The model (`model/sar_adc_model.sv`) is a real-number SystemVerilog module around `rtl/sar_logic.sv` itself, run in Icarus. The input is sampled at the falling edge of smp, 1.57 ns after the clock edge as in the transistor benches, plus the switch's delay, with the switch's gain and a cubic term. Every capacitor group that leaves VCM moves the difference of the top plates by its weight times its bottom-plate step, with the weights of the selected bridge code. The comparator decides on the sign of that difference plus its offset at the trim code in use, with a Gaussian noise and kT/C at sampling when noise is on.

Its parameters come from block simulations that the bench runs at the same corner:

| Parameter | Block run |
|---|---|
| Weight of each group at each of the 8 bridge codes | AC run of both extracted DAC halves on the comparator, the P reference driven with +1 V and the N reference with -1 V of AC |
| Comparator offset and trim step | Trip point at trim codes 0, 16 and 31 by bisection |
| Comparator noise | .noise density of the comparator held where integration starts, integrated over the noise bandwidth of its impulse sensitivity, an estimate, stated as one |
| kT/C | Top-plate capacitance from the same AC run |
| Sampling gain, delay and cubic term | Two input switches on a switch supply sampling the sine bench's input through 50 ohm and 5 pF |

The sine bench runs the same block simulations after the transistor run and converts the same source sine in the model with noise off, so `enob_delta_bits` compares the two records. In the mismatch samples the block simulations draw their own mismatch, so there the model does not stand for the same part as the transistor run and its figures are printed without a row.

## Trim

The tester trims at 27 C on the converter's own codes and decisions:

1. With tm = 01 the top plates are shorted to VCM and the comparator trim code is searched one bit a step on the first decision, then compared on the two codes either side of the 511/512 boundary.
2. With tm = 10 the P side moves its MSB unit up and its whole LSB array down in cycle 2, and the reverse in cycle 3. At each bridge code both flip codes of ctrim are found by bisection, each frame ending with a reset after cycle 3. Their difference cancels the offset.
3. A least-squares line over the 8 bridge codes gives the comparator step from its slope and btrim at its zero crossing.

The committed bridge code (`trim/bridge_code.txt`, code 3) is the one that the bridge bench finds at tt on nominal devices with the extracted DAC, with its fitted crossing at 3.21. The code is held over every corner, and the model bench uses it. The bridge bench fails its own row, bridge_code_held, when the committed code lies more than 0.6 code from the crossing that it finds.

The trim plates of the bridge trim float while they are switched off, and the plates of the 8C, 4C and 2C groups beside them couple to them. The trim steps are therefore uneven (0.75 LSB from code 3 to 4 against about 0.45 LSB for the others), and the bridge is drawn 0.35 fF smaller than its middle-code size so that the fitted crossing falls on the best code. The same coupling sets the worst rollover DNL at code 3 (see the design notes).

## Sequencer

`rtl/sar_logic.sv` counts 13 cycles, registers the test mode and trims at cycle 0, registers each decision at the falling edge and moves the next capacitor there. The logic bench converts DC inputs in every test mode against the ideal code in the ideal model, checks the bridge switch map and both bridge decisions, moves the test pins during a conversion, resets in the middle of one, and checks after every change that the N half takes the complement of every plate that has left VCM and that the comparator clock changes only with clk. The reset test counts output bits that are still unknown while rst_n is low.

The flow bench takes the sequencer through the PDK's stock OpenROAD flow at 65 MHz with the slow and fast corners and a 5% derate, and holds each of the 42 analog controls to 1.5 ns from the clk pin at the slow corner, clock tree and a 50 fF load included. It then times the routed block at each corner alone with its extracted parasitics.

![The routed sequencer](doc/sequencer_layout.png)

## CPU time

The clean-clone `.ci/run` on commit 00aaf23, with an empty HOME on an idle 8-core machine, gave SIGNOFF PASS for both configurations in 42.8 minutes of wall time and 270.4 minutes of CPU time in all (16,181 s of user and 43 s of system time, from `/usr/bin/time` around the whole run; `.ci/run` prints the same from its shell). The bar is 60 minutes of wall time and 400 minutes of CPU time, and the plan's goal 30 minutes and about 200. Both bars are met on this machine and neither goal is. Machines differ: the same circuit took 71.5 minutes and 374.7 CPU minutes in the clean-clone run on commit 1d1eef7 on a slower machine (two reference sine runs shared it), and the landing CI run of commit dd9fc89 took 65.9 minutes. The clean-clone run on commit 39a5f61, on the same machine and with the same figures, took 49.0 minutes and 317.7 CPU minutes, and its sine runs took 905 to 962 s and its trim seeds 315 to 342 s, so the sine and trim benches meet their bars in one run and miss them in the other. Each miss stands in `signoff/pending`.

Each figure below is the CPU time of one run on one thread in the run on commit 00aaf23, as the bench prints it: for the sine bench the CPU time of its ngspice process, for the trim and bridge benches that of the bench's own process, in which ngspice runs, for the zero deck ngspice's analysis time, and for the model bench its ngspice and Icarus runs. For the block decks it is the time between the first and last file written in the run's folder, which is about its CPU time on one thread.

| Bench | CPU time a run | Time points, Newton iterations a run | Runs in CI | Bar (goal) a run |
|---|---|---|---|---|
| sine, extracted DAC, transistor run | 702 to 761 s | 86,707 to 91,998; 285,290 to 309,151 | 4 corners and 4 seeds | 900 s (6 min) |
| sine, block runs and the model that follow it | 54 to 80 s | | the same | |
| trim, largest step 100 ps | 269 to 292 s | 40,442 to 40,668; 106,390 to 107,642 | 20 seeds at tt | 300 s (2.5 min) |
| zero, largest step 100 ps | 260 to 279 s | 34,622 to 37,330; 97,395 to 103,978 | 4 corners | 4 min (2 min) |
| bridge, largest step 100 ps | 579 s | 84,801; 240,029 | tt | 600 s (6 min) |
| model | 78 to 136 s | | 4 corners, and 4 more under the planted bridge fault | 240 s (3 min) |
| block decks: vcm, sequencing, bootstrap_switch, switch_supply and the comparator's | 18 to 96 s, about 23 minutes in all | | 4 corners each (the decision at ss_cold) | 20 min in all (15 min) |
| flow | 88 s | | one | |
| faults | 228 s of wall time for the three | | three | |

What sets the cost: the converter benches spend it in the transistor models, at each Newton iteration of each time point (86% of the sine bench's time is the matrix load, and about 45% of its iterations fall in the comparator's decisions). In the run on commit 00aaf23 the sine runs take 40% of the CPU time of the whole run and the 20 trim seeds 34%. The trim, zero and bridge decks hold their largest step at 100 ps, which costs the trim search about a third of its time, because the converter stopped with "timestep too small" at ngspice's own step and three ways of tying the input switch's well did not remove that (finding G3).

What was done: every converter bench, the zero deck too, prints its CPU time, time points and iterations. The DAC switches drawn in 4 um fingers cut the sine bench's CPU time by about 13% but moved the model agreement over its row at three runs, and a truncation tolerance of 3 for the sequencer cut its iterations by about a quarter but stopped the sine bench at tt; neither was kept (design notes, simulation cost). The bridge search is the first of the project's rows, so it starts as soon as the locked rows leave a core; in the run on commit 1d1eef7 it still ran alone for its last minutes, and the three faults ran last. A clean-clone run of commit b2c6a5e, with the same benches and circuit, took 130 minutes and 831 CPU minutes on another 8-core machine, where a sine run took 2311 to 2527 s for the same iterations: the figures above are lower because that machine is faster, not because the benches cost less, and a machine of that speed would still miss both bars.
