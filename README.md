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

Every figure below is a schematic simulation of the whole converter or of one block, with junction areas and estimated wire loads. None comes from an extracted layout or the model yet. RESULTS_TABLE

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
| comparator_decision | deck | decide_ns | all |
| bootstrap_switch | deck | ron_max_ohm, track_error_lsb, hold_droop_lsb, injection_mv | all |

The sequencer runs inside ngspice through d_cosim and Icarus Verilog. Its outputs reach the analog blocks 1.5 ns after the clock edge and the gated comparator clock 0.3 ns after it, which is the logic delay that the DAC settling window allows.

CPU_TABLE
