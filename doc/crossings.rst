Crossings
=========

Each block's shortest deck runs once at every combination of the
specification's process (tt, ss, ff, sf, fs), supply (1.08 and 1.32 V) and
temperature (-40 and 105 C), with wcs passives on ss and bcs on ff, and at two
corners where the passives run against the transistors (ss, 1.08 V, -40 C with
bcs, and ff, 1.32 V, 105 C with wcs). You run them with ``make crossings``,
outside CI. A corner name gives process, supply, temperature and, where set
apart, the passive corner.

The table comes from ``python3 -m sartools.crossings BENCH`` runs of this work
on the schematic comparator and VCM buffer and on the extracted DAC halves
(dac_settling through the converter's configuration, which extracts dac_half). The VCM columns come
from a run on commit 11ebe09, whose class A sink is 14 um / 8 um, twice the
length of its bias device. Every run started from its supply ramp without ngspice's
transient fallback, and no block of this table stopped working or missed a
budget at any crossing. The VCM buffer's DC error in that run lies between
-1.67 and 0.00 mV, worst at ss_1v08_m40c_bcs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision at 0.1 LSB (ns, at most 3)
     - DAC settling in 6 ns (LSB, at most 0.25)
     - LSB reset error (mV)
     - VCM buffer phase margin (deg, at least 50)
     - VCM loop gain (dB, at least 46)
     - First-stage pole over unity gain (at least 2)
   * - tt_1v08_m40c
     - 1.56
     - 0.022
     - 0.07
     - 74.9
     - 51.1
     - 3.78
   * - tt_1v08_105c
     - 1.16
     - 0.032
     - 0.28
     - 76.1
     - 48.5
     - 4.31
   * - tt_1v32_m40c
     - 1.37
     - 0.020
     - 0.02
     - 73.8
     - 52.5
     - 3.32
   * - tt_1v32_105c
     - 1.00
     - 0.026
     - 0.03
     - 75.2
     - 49.5
     - 3.78
   * - ss_1v08_m40c
     - 2.66
     - 0.010
     - 1.67
     - 76.5
     - 50.7
     - 4.58
   * - ss_1v08_105c
     - 1.67
     - 0.018
     - 2.10
     - 77.3
     - 49.0
     - 5.29
   * - ss_1v32_m40c
     - 2.40
     - 0.018
     - 0.02
     - 75.5
     - 52.0
     - 4.02
   * - ss_1v32_105c
     - 1.39
     - 0.031
     - 0.03
     - 76.3
     - 50.2
     - 4.62
   * - ff_1v08_m40c
     - 1.04
     - 0.023
     - 0.03
     - 73.0
     - 51.5
     - 2.97
   * - ff_1v08_105c
     - 0.86
     - 0.028
     - 0.05
     - 75.0
     - 47.3
     - 3.34
   * - ff_1v32_m40c
     - 0.91
     - 0.021
     - 0.02
     - 71.9
     - 52.7
     - 2.62
   * - ff_1v32_105c
     - 0.77
     - 0.017
     - 0.03
     - 74.0
     - 48.1
     - 2.95
   * - sf_1v08_m40c
     - 1.89
     - 0.019
     - 0.23
     - 74.9
     - 51.1
     - 3.79
   * - sf_1v08_105c
     - 1.26
     - 0.029
     - 0.60
     - 75.9
     - 49.0
     - 4.35
   * - sf_1v32_m40c
     - 1.72
     - 0.018
     - 0.02
     - 73.8
     - 52.4
     - 3.36
   * - sf_1v32_105c
     - 1.11
     - 0.028
     - 0.03
     - 75.0
     - 50.1
     - 3.85
   * - fs_1v08_m40c
     - 1.35
     - 0.023
     - 0.04
     - 75.0
     - 51.2
     - 3.77
   * - fs_1v08_105c
     - 1.10
     - 0.033
     - 0.14
     - 76.4
     - 47.9
     - 4.27
   * - fs_1v32_m40c
     - 1.14
     - 0.020
     - 0.02
     - 73.8
     - 52.5
     - 3.28
   * - fs_1v32_105c
     - 0.92
     - 0.022
     - 0.03
     - 75.3
     - 48.9
     - 3.70
   * - ss_1v08_m40c_bcs
     - 2.66
     - 0.017
     - 0.54
     - 74.0
     - 50.7
     - 3.48
   * - ff_1v32_105c_wcs
     - 0.77
     - 0.016
     - 0.02
     - 76.3
     - 48.1
     - 4.07

The LSB reset error reaches 1.7 to 2.1 mV at ss and 1.08 V, where the reset
switch has the least gate drive. It has no budget of its own; its effect on
the codes shows in the sine bench below. The DAC settling and LSB reset
columns come from a run on commit 11ebe09, on the layout with balanced group
weights.

Input switch
------------

The bootstrap_switch deck ran at the same 22 crossings on the latched switch,
with every two switches on a switch_supply as in the converter
(``python3 -m sartools.crossings bootstrap_switch`` on commit 168bc7c). The
switch tracks and holds at every crossing, and no device sees more than
1.270 V between two terminals. Before the switch supply, the latched switch
reached 1.33 to 1.42 V at eight of the 1.32 V crossings, because the clamp of
its local supply held only where thresholds were low. The power column is one
switch with half a switch supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst voltage between two terminals (V, at most 1.32)
     - On-resistance (ohm, at most 300)
     - Hold droop (LSB)
     - Power (uW)
   * - tt_1v08_m40c
     - 1.162
     - 171
     - 0.012
     - 2.80
   * - tt_1v08_105c
     - 1.147
     - 204
     - 0.047
     - 3.98
   * - tt_1v32_m40c
     - 1.252
     - 147
     - 0.014
     - 13.61
   * - tt_1v32_105c
     - 1.227
     - 183
     - 0.050
     - 15.23
   * - ss_1v08_m40c
     - 1.175
     - 190
     - 0.016
     - 2.40
   * - ss_1v08_105c
     - 1.155
     - 223
     - 0.022
     - 3.28
   * - ss_1v32_m40c
     - 1.270
     - 156
     - 0.015
     - 11.88
   * - ss_1v32_105c
     - 1.246
     - 192
     - 0.022
     - 13.03
   * - ff_1v08_m40c
     - 1.154
     - 159
     - 0.010
     - 3.55
   * - ff_1v08_105c
     - 1.132
     - 199
     - 0.170
     - 5.50
   * - ff_1v32_m40c
     - 1.246
     - 141
     - 0.015
     - 15.92
   * - ff_1v32_105c
     - 1.221
     - 180
     - 0.175
     - 18.19
   * - sf_1v08_m40c
     - 1.170
     - 179
     - 0.015
     - 2.73
   * - sf_1v08_105c
     - 1.151
     - 213
     - 0.030
     - 3.93
   * - sf_1v32_m40c
     - 1.252
     - 152
     - 0.016
     - 13.55
   * - sf_1v32_105c
     - 1.230
     - 189
     - 0.031
     - 15.12
   * - fs_1v08_m40c
     - 1.159
     - 163
     - 0.010
     - 2.87
   * - fs_1v08_105c
     - 1.155
     - 198
     - 0.080
     - 4.06
   * - fs_1v32_m40c
     - 1.250
     - 142
     - 0.013
     - 13.65
   * - fs_1v32_105c
     - 1.238
     - 179
     - 0.084
     - 15.30
   * - ss_1v08_m40c_bcs
     - 1.174
     - 191
     - 0.016
     - 3.11
   * - ff_1v32_105c_wcs
     - 1.226
     - 176
     - 0.144
     - 13.77

Switch supply
-------------

The switch_supply deck ran at the 22 crossings on commit 168bc7c
(``python3 -m sartools.crossings switch_supply``). The phase margin is the
worse of the loop at 1.32 V and at 1.25 V with both switches on the rail, and
it does not depend on the crossing's supply. The rail and the settling come
from the start-up at the crossing's own supply, with both switches sampling.
At 1.08 V the shunt stays off and the rail never rises above its ripple, so
the settling time reads 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin (deg, at least 50)
     - Loop gain (dB)
     - Rail at 1.32 V (V)
     - Rail, settled mean (V)
     - Rail peak at start-up (V)
     - Settling after the ramp (ns)
     - Power with both switches (uW)
   * - tt_1v08_m40c
     - 55.5
     - 20.7
     - 1.149
     - 1.058
     - 1.073
     - 0
     - 5.5
   * - tt_1v08_105c
     - 73.7
     - 16.8
     - 1.141
     - 1.054
     - 1.068
     - 0
     - 7.9
   * - tt_1v32_m40c
     - 55.5
     - 20.7
     - 1.149
     - 1.148
     - 1.206
     - 117
     - 27.3
   * - tt_1v32_105c
     - 73.7
     - 16.8
     - 1.141
     - 1.140
     - 1.209
     - 126
     - 30.6
   * - ss_1v08_m40c
     - 57.7
     - 20.6
     - 1.151
     - 1.057
     - 1.073
     - 0
     - 4.6
   * - ss_1v08_105c
     - 78.2
     - 16.5
     - 1.145
     - 1.054
     - 1.070
     - 0
     - 6.4
   * - ss_1v32_m40c
     - 57.7
     - 20.6
     - 1.151
     - 1.151
     - 1.211
     - 141
     - 23.9
   * - ss_1v32_105c
     - 78.2
     - 16.5
     - 1.145
     - 1.145
     - 1.226
     - 161
     - 26.2
   * - ff_1v08_m40c
     - 53.6
     - 20.9
     - 1.146
     - 1.058
     - 1.072
     - 0
     - 7.1
   * - ff_1v08_105c
     - 68.5
     - 16.9
     - 1.135
     - 1.047
     - 1.058
     - 0
     - 11.1
   * - ff_1v32_m40c
     - 53.6
     - 20.9
     - 1.146
     - 1.146
     - 1.236
     - 74
     - 32.0
   * - ff_1v32_105c
     - 68.5
     - 16.9
     - 1.135
     - 1.135
     - 1.216
     - 74
     - 36.6
   * - sf_1v08_m40c
     - 55.9
     - 21.2
     - 1.148
     - 1.058
     - 1.073
     - 0
     - 5.4
   * - sf_1v08_105c
     - 73.7
     - 17.1
     - 1.140
     - 1.054
     - 1.068
     - 0
     - 7.8
   * - sf_1v32_m40c
     - 55.9
     - 21.2
     - 1.148
     - 1.148
     - 1.206
     - 119
     - 27.2
   * - sf_1v32_105c
     - 73.7
     - 17.1
     - 1.140
     - 1.140
     - 1.206
     - 125
     - 30.4
   * - fs_1v08_m40c
     - 55.0
     - 20.4
     - 1.149
     - 1.058
     - 1.073
     - 0
     - 5.7
   * - fs_1v08_105c
     - 73.6
     - 16.6
     - 1.141
     - 1.053
     - 1.067
     - 0
     - 8.2
   * - fs_1v32_m40c
     - 55.0
     - 20.4
     - 1.149
     - 1.149
     - 1.212
     - 118
     - 27.4
   * - fs_1v32_105c
     - 73.6
     - 16.6
     - 1.141
     - 1.140
     - 1.214
     - 128
     - 30.7
   * - ss_1v08_m40c_bcs
     - 60.7
     - 20.4
     - 1.150
     - 1.059
     - 1.072
     - 0
     - 6.2
   * - ff_1v32_105c_wcs
     - 72.5
     - 17.1
     - 1.140
     - 1.139
     - 1.214
     - 149
     - 27.7

Sine bench
----------

The sine bench ran once at the 22 crossings on commit 11ebe09, with the
extracted DAC halves and the schematic input switches, switch supply,
comparator and VCM buffer, through ``python3 -m sartools.crossings sine`` with
six runs at a time on the eight cores. Every run that finished meets the
ENOB limit of 8.5 bits and the VCM limit of 10 mV. The power column is the
whole converter with the reference; the 200 uW limit holds at tt alone. The
CPU column is ngspice's share while six runs shared the machine.

The run at ss_1v32_m40c stopped at 2.494 us of 6.93 us with "timestep too
small", named at the inner diode of the P-side input switch's isolated well,
during a conversion just after an LSB step of the DAC. It is the second
stop of this crossing (the first, on commit 168bc7c, at 6.68 us during a
hold). The same deck, as signoff wrote it, with only
its largest time step set to 100 ps, ran to the end by hand (ngspice alone,
then the bench's own measurement on its table): 9.21 bits, SFDR 61.1 dB,
98.4 uW, VCM 3.61 mV from its mean, 2100 s of analysis time. That figure
comes from outside the bench's settings.

The circuit of commit b2c6a5e, whose DAC, switches and blocks are those of
the current circuit, ran this crossing to the end at the bench's own settings
in a run outside the project's cases (9.43 bits, 2575 s of CPU time; the
design review, finding G3). On commit a175e3a, whose DAC switches were drawn
in fingers of up to 4 um, a signoff sim run of the sine bench at ss_cold with
the supply at 1.32 V (the same crossing: ss, wcs passives, -40 C) ran to the
end as well: 9.32 bits, 99.1 uW, VCM 3.88 mV from its mean and 971 s of CPU
time for the transistor run, while seven other runs shared the machine. The
stop's cause is not mended (design notes, the held time step), so it may
come back with other small changes. The other crossings were not rerun; the
power issue reruns the table on the final circuit.

.. list-table::
   :header-rows: 1

   * - Corner
     - ENOB (bits, at least 8.5)
     - SFDR (dB)
     - Power (uW)
     - VCM at the sampling instants (mV from its mean, at most 10)
     - CPU time (s)
   * - tt_1v08_m40c
     - 9.20
     - 61.9
     - 65.2
     - 1.49
     - 1164
   * - tt_1v08_105c
     - 9.38
     - 63.3
     - 70.2
     - 3.73
     - 1059
   * - tt_1v32_m40c
     - 9.46
     - 65.9
     - 104.2
     - 3.43
     - 1219
   * - tt_1v32_105c
     - 9.40
     - 61.7
     - 110.5
     - 3.99
     - 1167
   * - ss_1v08_m40c
     - 9.33
     - 64.0
     - 62.4
     - 2.82
     - 1170
   * - ss_1v08_105c
     - 9.40
     - 65.2
     - 66.7
     - 4.50
     - 1105
   * - ss_1v32_m40c
     - stopped
     - none
     - none
     - none
     - none
   * - ss_1v32_m40c, 100 ps largest step
     - 9.21
     - 61.1
     - 98.4
     - 3.61
     - 2100
   * - ss_1v32_m40c, commit a175e3a (4 um fingers)
     - 9.32
     - 63.8
     - 99.1
     - 3.88
     - 971
   * - ss_1v32_105c
     - 9.70
     - 65.2
     - 103.4
     - 5.37
     - 1353
   * - ff_1v08_m40c
     - 9.57
     - 61.6
     - 68.7
     - 1.46
     - 1312
   * - ff_1v08_105c
     - 9.14
     - 59.4
     - 75.9
     - 2.99
     - 1247
   * - ff_1v32_m40c
     - 9.19
     - 62.7
     - 111.5
     - 3.40
     - 1425
   * - ff_1v32_105c
     - 9.21
     - 62.8
     - 119.8
     - 2.67
     - 1324
   * - sf_1v08_m40c
     - 9.35
     - 66.2
     - 64.4
     - 1.69
     - 1396
   * - sf_1v08_105c
     - 9.32
     - 62.9
     - 69.4
     - 3.89
     - 1158
   * - sf_1v32_m40c
     - 9.43
     - 65.8
     - 103.2
     - 3.32
     - 1348
   * - sf_1v32_105c
     - 9.50
     - 64.4
     - 109.4
     - 4.63
     - 1305
   * - fs_1v08_m40c
     - 9.64
     - 67.4
     - 65.9
     - 1.33
     - 1251
   * - fs_1v08_105c
     - 9.34
     - 63.9
     - 71.0
     - 3.63
     - 1151
   * - fs_1v32_m40c
     - 9.26
     - 62.9
     - 105.2
     - 3.47
     - 1395
   * - fs_1v32_105c
     - 9.49
     - 63.8
     - 111.6
     - 3.41
     - 1480
   * - ss_1v08_m40c_bcs
     - 9.32
     - 63.2
     - 64.8
     - 1.86
     - 1522
   * - ff_1v32_105c_wcs
     - 9.34
     - 65.0
     - 110.2
     - 6.57
     - 1493
