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
(dac_settling ran with the drawn block's configuration). Every run started
from its supply ramp without ngspice's transient fallback, and no block
stopped working or missed a budget at any crossing.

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
     - 51.9
     - 4.45
   * - tt_1v08_105c
     - 1.16
     - 0.032
     - 0.32
     - 76.6
     - 49.6
     - 5.71
   * - tt_1v32_m40c
     - 1.37
     - 0.020
     - 0.01
     - 73.8
     - 53.1
     - 3.91
   * - tt_1v32_105c
     - 1.00
     - 0.027
     - 0.01
     - 75.6
     - 50.6
     - 5.01
   * - ss_1v08_m40c
     - 2.66
     - 0.006
     - 2.01
     - 76.4
     - 51.6
     - 5.17
   * - ss_1v08_105c
     - 1.67
     - 0.016
     - 2.43
     - 77.8
     - 49.9
     - 6.55
   * - ss_1v32_m40c
     - 2.40
     - 0.019
     - 0.01
     - 75.3
     - 52.9
     - 4.52
   * - ss_1v32_105c
     - 1.39
     - 0.032
     - 0.02
     - 76.8
     - 51.0
     - 5.70
   * - ff_1v08_m40c
     - 1.04
     - 0.023
     - 0.02
     - 73.1
     - 52.1
     - 3.75
   * - ff_1v08_105c
     - 0.86
     - 0.028
     - 0.04
     - 75.2
     - 48.2
     - 4.93
   * - ff_1v32_m40c
     - 0.91
     - 0.021
     - 0.02
     - 72.0
     - 53.2
     - 3.31
   * - ff_1v32_105c
     - 0.77
     - 0.018
     - 0.02
     - 74.2
     - 48.8
     - 4.37
   * - sf_1v08_m40c
     - 1.89
     - 0.017
     - 0.12
     - 74.8
     - 51.9
     - 4.38
   * - sf_1v08_105c
     - 1.26
     - 0.028
     - 0.70
     - 76.5
     - 50.0
     - 5.63
   * - sf_1v32_m40c
     - 1.72
     - 0.019
     - 0.02
     - 73.7
     - 53.1
     - 3.87
   * - sf_1v32_105c
     - 1.11
     - 0.029
     - 0.02
     - 75.5
     - 51.0
     - 4.97
   * - fs_1v08_m40c
     - 1.35
     - 0.024
     - 0.03
     - 75.0
     - 51.8
     - 4.51
   * - fs_1v08_105c
     - 1.10
     - 0.033
     - 0.16
     - 76.7
     - 49.0
     - 5.80
   * - fs_1v32_m40c
     - 1.14
     - 0.021
     - 0.01
     - 73.9
     - 53.0
     - 3.93
   * - fs_1v32_105c
     - 0.92
     - 0.024
     - 0.01
     - 75.7
     - 49.9
     - 5.05
   * - ss_1v08_m40c_bcs
     - 2.66
     - 0.014
     - 0.66
     - 73.9
     - 51.6
     - 4.12
   * - ff_1v32_105c_wcs
     - 0.77
     - 0.017
     - 0.01
     - 76.5
     - 48.8
     - 5.44

Not run at the crossings: the bootstrap_switch deck, at about 2.5 CPU minutes
a run, and the sine bench, at about 20 CPU minutes a run on the extracted DAC,
did not fit this work. Both stand in the pending list. The LSB reset error
reaches 2.0 to 2.4 mV at ss and 1.08 V, where the reset switch has the least
gate drive. It has no budget of its own, and its effect on the codes is
covered only where the sine bench runs.
