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
(dac_settling ran with the drawn block's configuration). The VCM columns come
from a run on the buffer with the kick-sinking output device. Every run started
from its supply ramp without ngspice's transient fallback, and no block of this
table stopped working or missed a budget at any crossing.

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
     - 75.0
     - 51.2
     - 3.74
   * - tt_1v08_105c
     - 1.16
     - 0.032
     - 0.32
     - 76.2
     - 48.8
     - 4.47
   * - tt_1v32_m40c
     - 1.37
     - 0.020
     - 0.01
     - 73.9
     - 52.5
     - 3.28
   * - tt_1v32_105c
     - 1.00
     - 0.027
     - 0.01
     - 75.3
     - 49.9
     - 3.92
   * - ss_1v08_m40c
     - 2.66
     - 0.006
     - 2.01
     - 76.4
     - 51.1
     - 4.44
   * - ss_1v08_105c
     - 1.67
     - 0.016
     - 2.43
     - 77.3
     - 49.3
     - 5.37
   * - ss_1v32_m40c
     - 2.40
     - 0.019
     - 0.01
     - 75.3
     - 52.4
     - 3.87
   * - ss_1v32_105c
     - 1.39
     - 0.032
     - 0.02
     - 76.4
     - 50.5
     - 4.68
   * - ff_1v08_m40c
     - 1.04
     - 0.023
     - 0.02
     - 73.3
     - 51.4
     - 3.01
   * - ff_1v08_105c
     - 0.86
     - 0.028
     - 0.04
     - 75.0
     - 47.7
     - 3.55
   * - ff_1v32_m40c
     - 0.91
     - 0.021
     - 0.02
     - 72.2
     - 52.6
     - 2.65
   * - ff_1v32_105c
     - 0.77
     - 0.018
     - 0.02
     - 74.1
     - 48.5
     - 3.14
   * - sf_1v08_m40c
     - 1.89
     - 0.017
     - 0.12
     - 74.8
     - 51.3
     - 3.70
   * - sf_1v08_105c
     - 1.26
     - 0.028
     - 0.70
     - 76.0
     - 49.3
     - 4.47
   * - sf_1v32_m40c
     - 1.72
     - 0.019
     - 0.02
     - 73.8
     - 52.6
     - 3.27
   * - sf_1v32_105c
     - 1.11
     - 0.029
     - 0.02
     - 75.1
     - 50.4
     - 3.95
   * - fs_1v08_m40c
     - 1.35
     - 0.024
     - 0.03
     - 75.1
     - 51.2
     - 3.78
   * - fs_1v08_105c
     - 1.10
     - 0.033
     - 0.16
     - 76.4
     - 48.3
     - 4.48
   * - fs_1v32_m40c
     - 1.14
     - 0.021
     - 0.01
     - 74.0
     - 52.5
     - 3.28
   * - fs_1v32_105c
     - 0.92
     - 0.024
     - 0.01
     - 75.4
     - 49.3
     - 3.89
   * - ss_1v08_m40c_bcs
     - 2.66
     - 0.014
     - 0.66
     - 73.9
     - 51.1
     - 3.36
   * - ff_1v32_105c_wcs
     - 0.77
     - 0.017
     - 0.01
     - 76.5
     - 48.5
     - 4.29

The sine bench, at about 25 CPU minutes a run on the extracted DAC, was not
run at the crossings, and stands in the pending list. The LSB reset error
reaches 2.0 to 2.4 mV at ss and 1.08 V, where the reset switch has the least
gate drive. It has no budget of its own, and its effect on the codes is
covered only where the sine bench runs. The DAC settling column ran on the
layout before the group weights were balanced.

Input switch
------------

The bootstrap_switch deck ran at the same 22 crossings on the latched switch
(``python3 -m sartools.crossings bootstrap_switch``). The switch tracks and
holds at every crossing, with at most 223 ohm and 0.17 LSB of hold droop, but
its worst voltage between two terminals exceeds 1.32 V at 1.32 V supply
everywhere except on ff and fs at 105 C and on ff with wcs passives. The three
diode-connected NMOS that clamp its local supply hold it near 1.2 V only where
their thresholds are low, so at cold or slow 1.32 V crossings the local supply
and the edges above it reach up to 1.42 V. This miss stands in the pending
list with its figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst voltage between two terminals (V, at most 1.32)
     - On-resistance (ohm, at most 300)
     - Hold droop (LSB)
     - Power (uW)
   * - tt_1v08_m40c
     - 1.170
     - 171
     - 0.009
     - 0.88
   * - tt_1v08_105c
     - 1.139
     - 208
     - 0.045
     - 1.76
   * - tt_1v32_m40c
     - 1.405
     - 116
     - 0.007
     - 1.65
   * - tt_1v32_105c
     - 1.334
     - 160
     - 0.043
     - 5.33
   * - ss_1v08_m40c
     - 1.183
     - 189
     - 0.010
     - 0.89
   * - ss_1v08_105c
     - 1.159
     - 223
     - 0.015
     - 1.09
   * - ss_1v32_m40c
     - 1.417
     - 120
     - 0.006
     - 1.36
   * - ss_1v32_105c
     - 1.387
     - 159
     - 0.012
     - 2.69
   * - ff_1v08_m40c
     - 1.149
     - 159
     - 0.010
     - 1.00
   * - ff_1v08_105c
     - 1.097
     - 208
     - 0.173
     - 3.43
   * - ff_1v32_m40c
     - 1.378
     - 118
     - 0.009
     - 3.08
   * - ff_1v32_105c
     - 1.272
     - 169
     - 0.171
     - 9.59
   * - sf_1v08_m40c
     - 1.169
     - 180
     - 0.012
     - 0.86
   * - sf_1v08_105c
     - 1.145
     - 215
     - 0.025
     - 1.32
   * - sf_1v32_m40c
     - 1.415
     - 118
     - 0.008
     - 1.41
   * - sf_1v32_105c
     - 1.362
     - 160
     - 0.021
     - 3.83
   * - fs_1v08_m40c
     - 1.165
     - 163
     - 0.008
     - 0.92
   * - fs_1v08_105c
     - 1.132
     - 205
     - 0.079
     - 2.40
   * - fs_1v32_m40c
     - 1.391
     - 116
     - 0.007
     - 2.14
   * - fs_1v32_105c
     - 1.310
     - 163
     - 0.078
     - 7.08
   * - ss_1v08_m40c_bcs
     - 1.183
     - 190
     - 0.014
     - 0.80
   * - ff_1v32_105c_wcs
     - 1.264
     - 168
     - 0.140
     - 8.92
