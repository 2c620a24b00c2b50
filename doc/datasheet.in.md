# arobridgesar datasheet

arobridgesar is a 10-bit, 5 MS/s differential SAR ADC hard macro on IHP SG13G2 for the IF path of an FMCW radar receiver channel. The input is sampled on the top plates of a bridge-capacitor DAC through bootstrapped switches, and the bottom plates switch between Vrefp, VCM and ground, so 9 switched capacitors per side resolve 10 bits. A 65 MHz clock runs 13 cycles per conversion. With Vrefp = 1.0 V the full scale is ±0.93 V differential at tt and ±0.93 to ±0.94 V at the other corners. That is 1.0 V times the sum of the nine switched weights of the extracted DAC over the ideal 511 LSB (476.8 LSB at tt, printed by the model bench in the clean-clone CI run on commit 00aaf23). It is below ±1.0 V because the top plates' parasitic capacitance does not switch, and inputs beyond it read 0 or 1023. The rows give their LSB as the specification's 1.95 mV (2 V over 1024 codes).

The figures in this datasheet come from @RUN@. Each figure says whether it comes from the model, the schematic or the extracted DAC. In the converter benches both DAC halves are the extraction of the drawn layout and the other analog blocks are schematic. The model takes its DAC weights from that extraction.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | Differential input, 0.5 V common mode, each pin swinging half the differential full scale |
| vrefp | analog in | Reference, 1.0 V, also feeds the VCM divider and the input switches' supply |
| ibias | analog in | Bias current of the VCM buffer, 2 uA into the pin |
| vdd, vss | supply | Analog and logic supply, 1.08 to 1.32 V |
| clk | in | Conversion clock, 65 MHz |
| rst_n | in | Asynchronous reset, active low |
| tm[1:0] | in | Test mode, taken at cycle 0 of each conversion |
| ctrim[4:0] | in | Comparator trim code, taken at cycle 0 |
| btrim[2:0] | in | Bridge trim code, taken at cycle 0 |
| data[9:0] | out | Offset-binary result, 512 at zero differential input |
| valid | out | High for one cycle when data is loaded |

## Conversion timing

| Cycle | Action |
|---|---|
| 0 and 1 | The top plates track the input while every bottom plate sits at VCM and the LSB node is held at VCM. The input is sampled at the falling edge of cycle 1. |
| 2 to 11 | The comparator decides while clk is high. At the falling edge the decision is registered and the next capacitor leaves VCM for Vrefp or ground, so the DAC settles while clk is low. Cycle 2 decides bit 9 with no capacitor switched. |
| 12 | data is loaded, valid is high, and every capacitor returns to VCM. |

Every control reaches the DAC within 1.5 ns of its clock edge. The conversion rate is the clock rate divided by 13, 5 MS/s at 65 MHz.

## Test modes

The test-mode pins change only the switch map of a conversion.

| tm | Mode | Conversion |
|---|---|---|
| 00 | Normal | The input is sampled and converted. |
| 01 | Offset | The input switches stay open and both top plates are shorted to VCM in cycles 0 and 1. The code is 512 plus the comparator offset in LSB. |
| 10 | Bridge | The top plates are shorted as in the offset mode. In cycle 2 the P side moves its MSB unit up and its whole LSB array with the dummy down (the N side the reverse), and the comparator decides. In cycle 3 both polarities are swapped and it decides again. data[9] and data[8] hold the two decisions and the other bits are 0. |
| 11 | Normal | Same as 00. |

## Trim procedure

The tester trims each part at 27 C and holds both codes over temperature and supply.

1. Set tm = 01 and search ctrim from the codes, one bit a step on the first decision, then compare the codes on either side of the 511/512 boundary. The search takes at most 8 conversions.
2. Set tm = 10. At each of the 8 bridge codes, find the ctrim codes at which each of the two decisions flips (t+ and t-) by bisection, with a reset after cycle 3 of each frame. The difference t- minus t+ cancels the comparator offset.
3. Fit a straight line to t- minus t+ over the 8 bridge codes. Its slope gives the comparator trim step, and its zero crossing gives btrim, rounded to the nearest code.

One trim step of the comparator is two of its trim units, about 0.5 LSB at tt. One bridge step lowers the LSB-array weight by about 0.43 LSB.

## Power-up

Hold rst_n low for at least 1 us after vdd and vrefp are within their ranges. The supplies can come up in either order. Take vrefp and the inputs down with vdd or before it. If vdd falls while vrefp or an input stays up after the converter has run, a device of the input switch sees more than 1.32 V. With vrefp up and vdd at 0 V the macro draws at most 26 uA from vrefp (sequencing deck, schematic). In reset the sequencer keeps the input switches open and every bottom plate at VCM.

## Performance

Every row of the specification at every corner. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_hot (1.32 V, 105 C), with the matching capacitor and resistor corners. Mismatch samples are given as their range and count. The logic and flow rows are judged once, in the tt column.

@PERFORMANCE@

## Curves

![Spectrum of 32 conversions on transistors](plots/spectrum_transistors_tt.png)

![Spectrum of 1024 conversions of the model](plots/spectrum_model_tt.png)

![DNL and INL of the model](plots/linearity_model_tt.png)

![Comparator offset before and after trim](plots/trim_offset_tt.png)

![VCM buffer loop gain and phase](plots/vcm_loop_tt.png)

## Layout

![The drawn P-side DAC half](dac_half_layout.png)

![The routed sequencer](sequencer_layout.png)
