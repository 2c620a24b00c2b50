# arobridgesar

arobridgesar is a 10-bit, 5 MS/s differential SAR ADC hard macro on IHP SG13G2 for the per-channel IF path of an FMCW radar receiver. The input is sampled on the top plates of a bridge-capacitor DAC whose bottom plates use VCM-based switching, so 9 switched capacitors per side resolve 10 bits. A 65 MHz clock runs 13 cycles per conversion. A production test mode lets a tester trim the comparator offset and the bridge weight.

```
VINP -[bootstrap_switch]- TOPP --+-- MSB array 16C 8C 4C 2C C --- bottom-plate switches (Vrefp / VCM / gnd)
                                 +-- CB (+ bridge trim) -- LSBP -- LSB array 8C 4C 2C C + dummy C
                                 +-- comparator INP
VINN -[bootstrap_switch]- TOPN -- the same, mirrored, with the complementary up signals -- comparator INN
VREFP -- rppd divider -- vcm_buffer -- VCM (10 pF) -- both dac_half
clk, rst_n, tm[1:0], ctrim[4:0], btrim[2:0] -- sar_logic -- smp, lrst, shrt, cclk, park/up per capacitor, data[9:0], valid
```

## Results

Every figure below is a schematic simulation, with junction areas and estimated wire loads on the DAC. None comes from an extracted layout or from the model yet. The converter rows come from `signoff run signoff/arobridgesar.toml` on commit 81e09ab, the CI run of this landing. The block figures come from `signoff sim signoff/arobridgesar.toml BENCH --corner CORNER` on the same commit.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|
| Sine-fit ENOB, 32 conversions (bits) | 9.39 | 9.19 | 9.07 | 9.52 | at least 8.5 | sine |
| SFDR (dB) | 65.5 | 63.8 | 63.9 | 67.2 | | sine |
| Power, analog supply plus Vrefp (uW) | 38.5 | 32.5 | 34.1 | 47.2 | at most 200 at tt | sine |
| Offset-mode code against zero input (LSB) | 0 | 0 | 0 | 0 | at most 1 | zero |
| VCM buffer phase margin, worse DAC load (deg) | 75.2 | 76.4 | 77.8 | 74.2 | at least 50 | vcm |
| VCM buffer loop gain (dB) | 51.6 | 51.6 | 49.9 | 48.8 | at least 46 | vcm |
| VCM error at DC (mV) | -0.19 | -0.53 | -0.22 | 0.23 | +-10 with offset | vcm |
| VCM start-up (us) | 0.04 | 0.03 | 0.12 | 0.64 | | vcm |
| DAC settling in 6 ns after the 16C step (LSB) | 0.021 | 0.027 | 0.027 | 0.024 | 0.25 | dac_settling |
| Comparator decision at 0.1 LSB, 0.47 V common mode (ns) | 1.40 | 2.65 | 2.09 | 0.96 | 3 at ss_cold | comparator_decision |
| Comparator trim step (LSB) | 0.49 | 0.25 | 0.42 | 0.79 | at most 1 | comparator_trim |
| Comparator input noise, estimate from .noise (uV rms) | 279 | 205 | 337 | 358 | 250 at the worst corner | comparator_noise |
| Input switch on-resistance, 0.1 to 0.9 V (ohm) | | 226 | | 160 | 300 at ss_cold | bootstrap_switch |
| Input switch hold droop over 177 ns (LSB) | | 0.0002 | | 0.178 | 0.25 at ff_hot | bootstrap_switch |

The trim search on the 20 mismatch seeds at tt (trim bench) found an offset of 1.16 mV mean and 4.81 mV sigma before trim, 13.8 mV at most, and at most 1.34 mV after trim against the limit of 1.95 mV, with trim codes from 2 to 22.

Four figures miss their budget and stand in `signoff/pending`: the comparator noise, the VCM ripple during conversions at ff_hot, the CPU time of the sine bench, and a short drain-source overstress in the bootstrap switch. The model, the layout, the bridge test mode, the logic bench, the flow and the datasheet are not built yet.

## Running it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with d_cosim and the Icarus shim, Icarus Verilog 13, Python 3 with NumPy and pytest, and `signoff`, the sign-off command that judges every row of the specification. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

To convert the sine of the specification on transistors at any process, temperature and supply:

```
make sim CORNER=ss TEMP=105 VDD=1.08
```

To run the tests and the whole sign-off as CI does:

```
make check
```

`make trim SEED=7` plays the tester's comparator trim search on one mismatch draw at tt. `make layout`, `make model` and `make datasheet` are not built yet.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, and `adc.spice`, which wires the blocks |
| `rtl/` | The sequencer, `sar_logic.sv` |
| `benches/` | ngspice decks, the sequencer harness for d_cosim and its Verilog wrapper |
| `sartools/` | Sine fit and spectrum, code reading, the trim search and the command benches |
| `tests/` | Tests of the Python code |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review findings and design notes |

## Benches

| Bench | Kind | Figures | Corners |
|---|---|---|---|
| sine | command | enob, sndr_db, sfdr_db, power_uw, cpu_s | all |
| zero | deck with a post script | code_delta_lsb | all |
| trim | command, one ngspice session per seed | offset_before_mv, offset_after_mv, ctrim_code | tt, 20 seeds |
| vcm | deck | pm_deg, ugf_hz, dc_gain_db, vcm_error_mv, startup_us | all |
| dac_settling | deck | settle_m4_lsb, settle_l3_lsb, lsb_reset_mv | all |
| comparator_decision | deck | decide_ns_cm470, decide_ns_cm500, decide_ns | all |
| comparator_trim | deck | trip_mv, trim_step_lsb, trim_range_lsb | all |
| comparator_noise | deck | noise_uv_rms, an estimate from .noise | all |
| bootstrap_switch | deck | ron_max_ohm, track_error_lsb, hold_droop_lsb, injection_mv, sine_fit_error_lsb | all |

The sequencer runs inside ngspice through d_cosim and Icarus Verilog. Its outputs reach the analog blocks 1.5 ns after the clock edge and the gated comparator clock 0.3 ns after it, which is the logic delay that the DAC settling window allows.

## CPU time

Each figure is the CPU time of one run on one thread, from the CI run on commit 81e09ab. The whole CI run took 909 s of wall time on 8 cores and 6760 s of CPU time.

| Bench | CPU time a run | Runs in CI |
|---|---|---|
| sine | 536 to 578 s | 4 corners |
| trim | 177 to 213 s | 20 seeds at tt |
| zero | about 135 s | 4 corners |
| vcm | about 30 s | 4 corners |

The sine bench misses the 6-minute budget of the plan. The block benches run outside CI in 5 to 95 s each, except bootstrap_switch, which simulates 6.2 us and takes 7 to 15 minutes.
