Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand and reported only faults that they could
show. A second reading of the plan added S1 to S3. The table keeps each finding,
its severity, the fix and the test or run that covers it. A review of the first
circuit added F1 to F9, a review of the plan change P1 to P5, a review of
the input switches' shunt supply W1 to W3, a review of the built
specification G1 to G8, a review of the next plan G9 to G13, and runs of the
built circuit outside the project's own cases G14 to G16. A finding whose
fix belongs to later work names that work and stands in the pending list
until it is done. The figures
come from signoff sim and make runs of this work, each marked schematic or
extracted. 

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold (1.08 V, -40 C) the VCM branches, the LSB reset and the
       top-plate short have 0.5 to 0.58 V of gate drive against thresholds
       of 0.62 to 0.70 V, so parked plates settle in 5 to 55 ns against 6 ns.
     - high
     - Long-channel NMOS branches (L = 0.5 um, 0.37 V threshold at ss_cold),
       sized for 16 kohm a unit capacitor.
     - dac_settling deck at ss_cold: the parked plates and the 16C step
       settle to 0.015 LSB of the differential top-plate voltage in 6 ns
       with two halves in complement on the VCM buffer, and the LSB node
       comes within 1.2 mV of VCM in one reset cycle. The sine bench at
       ss_cold converts the specification's sine.
   * - R2
     - The comparator's input pair sits below threshold at 0.5 V common mode
       at ss_cold.
     - high
     - Long-channel input pair.
     - comparator_decision bench at ss_cold: 2.65 ns at 0.47 V and 2.17 ns at 0.50 V common mode, trim code 16.
   * - R3
     - A trim capacitor beside the bridge needs 0.8 fF steps, below the
       smallest MIM.
     - high
     - Shunt capacitors of 0.5 C, C and 2 C from the LSB node to ground, the
       bridge sized for the middle code (1.2 C).
     - The model bench prints the rollover DNL at every bridge code
       (rollover_dnl_lsb_b0 to b7) and the bridge_dnl row holds the
       committed code to 0.5 LSB at every corner: 0.29 to 0.34 LSB at code 3
       in signoff sim runs of the model bench at the four corners (model,
       extracted weights).
   * - R4
     - 3.7 fF of coupling from the LSB node to the MSB top plate moves the
       rollover DNL by -1.6 LSB, beyond the trim range.
     - high
     - At most 0.5 fF of extracted coupling, a compact shielded LSB node.
       The schematic carries a 0.3 fF estimate.
     - make layout and the model bench print the extracted Cp,L (7.1 fF
       against 7.4 fF) and the LSB-node coupling to the top plate (0.30 fF
       against 0.5 fF).
   * - R5
     - A comparator step of 0.6 LSB quantises the bridge measurement to
       +-0.3 LSB, so the rollover DNL after trim reaches 0.52 LSB.
     - high
     - The committed bridge code minimises the model's rollover DNL, and the
       tester fits a line over all 8 bridge codes.
     - The bridge bench at tt (fitted crossing 3.21, code 3, extracted DAC)
       and make trim's bridge search on a seeded draw. The model's own best
       code, btrim_best, is 3 at every corner.
   * - R6
     - With a 26 dB buffer VCM sits at 0.476 V, so a trim at VCM misses the
       input common mode by 1.2 LSB.
     - medium
     - VCM within +-10 mV including offset, loop gain at least 46 dB.
     - vcm bench at every corner (vcm_error_mv, dc_gain_db) and the zero
       bench at two trim codes several LSB off centre: vcm_error_mv within +-0.53 mV and dc_gain_db at least 48.8 dB, and the offset-mode codes equal the zero-input codes at every corner. The sine bench's vcm_sample_error_mv holds VCM at the sampling instants within 10 mV of its mean at every corner (F1).
   * - R7
     - 32 conversions hold only 16 independent quantisation errors, so
       model and transistor ENOB differ by luck.
     - medium
     - Feed the model the run's own sampled voltages and count differing
       codes. S2 limits this fix.
     - The sine bench's enob_model, enob_delta_bits and codes_differing at
       every corner and seed.
   * - R8
     - A first-stage pole at 1.2 times the unity-gain frequency leaves about
       47 degrees at ff_hot.
     - medium
     - First-stage pole at least twice the unity-gain frequency, 10 pF of
       decoupling.
     - vcm bench with the sampling and conversion loads of two real DAC
       halves: 74.2 to 77.8 degrees at the four corners.
   * - R9
     - 0.35 mV of comparator noise with a 0.5 LSB rollover sawtooth leaves
       57.8 dB for the stretch SNDR.
     - medium
     - Comparator noise at most 0.25 mV rms at the worst corner.
     - comparator_noise deck: 131 to 221 uV at the four corners (clean-clone
       CI run on commit 97b0629, an estimate from .noise). The model bench's
       sndr_noise_db, the stretch row, reads 57.8 to 58.4 dB in signoff sim
       runs at the four corners, short of 58 dB at tt, ss_hot and ff_hot,
       because of the floating trim plates' coupling (design notes, bridge
       trim).
   * - R10
     - The benches need about 182 CPU minutes, 23 minutes of CI on 8 cores.
     - medium
     - Sine run within 6 minutes on one thread, 3-cycle first-decision steps
       in the trim bisection.
     - The CPU time of each bench and the wall time of the CI run, recorded
       in the README: 105 minutes on commit fe78b6e, over the plan's 30
       minutes and listed as pending with the CPU times of the sine, trim,
       bridge and model benches.
   * - S1
     - The bridge row uses the model's best code, so a broken tm = 10 search
       that would set code 7 instead of 3 ships 1.7 LSB of rollover DNL
       while the row passes.
     - high
     - The bridge_dnl row must use the code that the tester's tm = 10 search
       finds on transistors at tt.
     - The bridge bench plays the tester's tm = 10 search on the
       transistor converter with the extracted DAC at tt, writes the
       committed code (trim/bridge_code.txt, code 3) through make
       bridge-code, and its own row bridge_code_held fails when the code lies
       more than 0.6 code from the fitted crossing (0.21 code). The model
       bench uses that code at every corner.
   * - S2
     - Feeding the model the transistors' sampled voltages cancels sampling
       distortion in the comparison, so the agreement row passes while the
       model is 1.1 bit optimistic.
     - medium
     - Feed the model the bench's input sine at the sampling instants, and
       give it a sampling error from a bootstrap_switch run if they disagree.
     - The sine bench runs the blocks and the model at the same corner and
       feeds the model the bench's source sine at its own sampling instants,
       with the gain, delay and cubic term of a bootstrap_switch run.
   * - S3
     - The 1.5 ns logic delay is neither simulated nor constrained, so routed
       outputs at 3 ns leave the DAC 1.1 LSB short of settled.
     - medium
     - The benches delay every sequencer output but the comparator clock by
       1.5 ns from the clock edge. The flow must constrain the routed
       clock-to-output delay to 1.5 ns at the slow corner.
     - Sine, zero, trim and bridge benches (simulated delay), and the flow
       bench, whose SDC holds all 42 analog controls to 1.5 ns from the clk
       pin at the slow corner (worst 1.343 ns, shrt).
   * - F1
     - Each DAC switch let its VCM branch and its reference or ground stack
       conduct together at every switching, which kicked VCM 13 mV high at
       the sampling instant at ff_hot.
     - high
     - Break before make: the ground enable and the VCM gate come from a
       cross-coupled NOR pair, and the reference stack shares the VCM gate,
       whose thresholds do not overlap.
     - vcm_sample_error_mv of the sine bench at every corner (own row,
       at most 10 mV). The switches no longer overlap, but the VCM branches
       still kick VCM when every plate returns to it, 14.0 mV at ff_hot with
       the class A buffer. A buffer output device that sinks the kick gives
       3.66, 10.66, 5.68 and 5.16 mV at tt, ss_cold, ss_hot and ff_hot on
       the extracted DAC (clean-clone CI run), so the row stands in the
       pending list for ss_cold.
   * - F2
     - Comparator noise of 279 to 358 uV at tt, ss_hot and ff_hot against
       250 uV.
     - medium
     - More integrating capacitance on MOS-gate loads behind a shorter and
       wider input pair of the same gate area, the trim units scaled in step.
     - comparator_noise deck at every corner (own row, at most 250 uV): 131
       to 221 uV. comparator_decision gives 2.66 ns at ss_cold and
       comparator_trim a step of 0.31 to 0.85 LSB, all schematic.
   * - F3
     - The gate-discharge cascode of the input switch saw up to 1.59 V drain
       to source at each sampling edge.
     - high
     - The switch gate is a latch between the bootstrap capacitor plates,
       flipped by capacitors, so no cascode ties it to ground. One isolated
       p-well on the capacitor bottom, its deep n-well on the switch's
       supply, and smp through a divider. Both switches run from the
       switch_supply block, a shunt that holds their rail at 1.14 times
       vrefp.
     - stress_max_v of the bootstrap_switch deck, schematic, every terminal
       and the well included: 1.279, 1.174, 1.155 and 1.267 V at tt,
       ss_cold, ss_hot and ff_hot (2.16 V with the first switch), and the
       same deck at the 22 crossings (see the crossing table). A first cut
       with isolated wells on vdd reached 1.32 to 1.44 V, and its well diode
       stopped converter runs. The latched switch on a local supply clamped
       by three diode-connected NMOS still reached 1.33 to 1.42 V at the
       1.32 V crossings.
   * - F4
     - The converter decks converged only through ngspice's transient
       fallback, which failed at one corner of the grid.
     - high
     - Every converter and block deck ramps its supplies from 0 V.
     - Every deck of the CI run starts from its ramp. The converter decks
       start with uic because the unpowered operating point still failed at
       ss_cold. The block decks and the sine bench ran at the 22 crossings.
       The sine run at ss, 1.32 V, -40 C stops with "timestep too small" (at
       6.68 us, then at 2.494 us on commit 11ebe09); with a 100 ps largest
       step its deck runs to the end (listed as pending).
   * - F5
     - The trim range was shown at typical process only.
     - medium
     - The trim step follows MOS-gate units, about 0.58 LSB at tt and 0.48
       LSB at ss, 27 C.
     - make trim-sweep, 20 seeds at ss and ff, 1.2 V, 27 C, outside CI,
       schematic DAC: every seed trims, to at most 0.97 mV at ss and 1.22 mV
       at ff, against 1.95 mV.
   * - F6
     - The settling deck loaded the top plate with 30 fF, and the vcm deck
       held copies of the buffer's divider and capacitor.
     - medium
     - The decks instantiate the real cells.
     - dac_settling (two extracted halves, the real buffer and comparator)
       and vcm decks at every corner and at the 22 crossings.
   * - F7
     - With vrefp up and vdd down, the reference switches drew 56 mA.
     - medium
     - The reference stack sits in an n-well on vrefp.
     - sequencing deck at every corner, schematic: with vdd at 0 V Vrefp
       supplies only the divider, 4.6 to 5.7 uA, and at most 18 uA at the
       edge (own row, at most 0.1 mA).
   * - F8
     - The sine bench took 536 to 578 s a corner against 6 minutes.
     - medium
     - The trim search runs on first decisions in short frames. Faster
       integration settings moved too many codes against the reference and
       were not kept. A clock with smooth edges kept every code but saved
       only 8% of the iterations, because most of the time goes into the
       transistor model.
     - CPU times, time points and iterations in the README. The sine bench
       (1774 to 1928 s for the transistor run with eight runs on eight
       cores) and the CI run (105 minutes of wall time on commit fe78b6e,
       with the model, bridge, flow and fault runs added) stay over budget
       and are listed as pending.
   * - F9
     - The covered-by cells of R1 and R10 were garbled.
     - low
     - Rewritten.
     - This table.
   * - P1
     - Lower comparator noise shrinks the trim range.
     - high
     - Trim units scaled with the integrating capacitance.
     - comparator_trim at every corner, the trim bench at tt and make
       trim-sweep.
   * - P2
     - One DAC half on the real buffer measures a VCM kick that the other
       half cancels.
     - high
     - The settling deck runs two halves in complement and reports the
       differential error.
     - The settling row of the drawn block at every corner: 0.0065 to 0.027
       LSB extracted.
   * - P3
     - The bridge bench in whole frames would not fit CI.
     - high
     - Short frames for every trim search.
     - The trim and bridge benches, whose frames end after the first
       decisions (68 frames of 4 cycles for the bridge search). Their CPU
       times stand in the README and the pending list.
   * - P4
     - The committed bridge code came from a mismatch draw.
     - medium
     - Only the nominal bridge run writes the code.
     - The bridge bench at tt writes the candidate code only on nominal
       devices; make trim SEED=7 prints its code and writes nothing.
   * - P5
     - The suggested model-moving fault escaped every row.
     - medium
     - The fault moves the rollover itself.
     - fault_circuit_model: the bridge drawn 0.1 C too large in schematic
       and layout gives missing codes at the rollovers (rollover_dnl_lsb 1
       LSB at tt, signoff sim on a patched copy), so bridge_dnl fails.
   * - W1
     - With the sample clock running while the supply ramps to 1.32 V at
       -40 C, the switch rail overshoots to 1.25 to 1.27 V for about 100 ns
       before the shunt takes over, and an edge in that time puts up to
       1.353 V across a switch device (tt, 100 ns ramp, first edge at
       200 ns).
     - high
     - The power-up rule holds rst_n low for 1 us after VDD and Vrefp are
       within their ranges. In reset the sequencer holds smp low, so the
       switches stay in hold while the rail settles, and no device sees
       more than the rail.
     - settle_ns of the switch_supply deck, the time from the end of the
       ramp until the rail is within 10 mV of its ripple peaks, schematic,
       and the review's own runs. The bootstrap_switch deck's first edges
       fall at 20 and 43 ns, while the rail is still below its set point.
   * - W2
     - With VDD up and Vrefp absent, the reference tap is at 0 V, the shunt
       turns fully on, and the rail falls to 0.52 to 0.58 V while the block
       draws 76 to 81 uA.
     - low
     - None. Nothing is overstressed, and the current stops when Vrefp
       comes up. The power-up section of the README gives the figure.
     - The review's own runs.
   * - W3
     - The switch_supply deck ran ff only at 105 C, where the phase margin
       is 67 degrees, while ff at -40 C with wcs passives gives 51.3 degrees.
     - low
     - None, the margin holds 50 degrees. The crossings run the deck at ff
       -40 C with bcs passives.
     - switch_supply deck at the 22 crossings and the review's own run at
       ff, -40 C, wcs.
   * - G1
     - An off bridge-trim plate floats next to the 8C, 4C and 2C bottom
       plates and carries a share of their steps onto the LSB node: steps of
       0.75 LSB between codes 3 and 4 against about 0.45 LSB elsewhere, and
       0.31 to 0.34 LSB of rollover DNL at the held code.
     - high
     - Not built yet: the trim issue shields every trim bottom plate from
       the switching plates with its switch at ground (G9) and recentres the
       bridge.
     - Nothing yet; the model bench's trim steps at every corner and
       sndr_model will cover it. Listed in the pending list.
   * - G2
     - CI took 105 of its 120 minutes: 8 sine runs at 1774 to 1928 s of CPU
       time, 20 trim seeds at 588 to 636 s, the bridge search at 1367 s.
     - high
     - Not reached. Measured first (see the design notes, simulation cost):
       the time goes into device evaluation at each Newton iteration, 45% of
       it in the comparator's decisions. DAC switches in 4 um fingers cut the
       extracted devices of a half from 248 to 197 and the sine bench's CPU
       time by about 13%, but took 8% more area and moved the model
       agreement over its row at three runs, so they wait for the mend of G4. A looser truncation tolerance
       stopped the sine bench and was not kept. The held step stays (G3).
     - Every converter bench prints its CPU time, time points and Newton
       iterations, the zero deck too, and the README's CPU table gives the
       clean-clone CI run's wall and CPU time. The budgets that are still
       missed stand in the pending list.
   * - G3
     - The zero, trim and bridge decks hold a 100 ps step because the
       converter stops with "timestep too small" at the input switch's
       isolated well.
     - medium
     - Not found. Three ways of tying the well were run against the cases
       that had stopped; one could not be drawn and two still stopped (design
       notes, the held time step). A run with the isolation removed stopped
       as well, so the well is where the stop is named, not its cause. The
       held step stays.
     - The runs in the design notes. Listed in the pending list.
   * - G4
     - The model samples about 0.3 ns away from the transistors at slow
       process, so 17 and 20 of the 32 codes differ by more than 1 LSB at
       ss_cold and ss_hot.
     - medium
     - Not built yet: the trim issue takes the model's sampling delay and
       gain from the smp path that the transistors see.
     - enob_delta_bits and codes_differing of the sine bench at every corner
       will cover it. Listed in the pending list.
   * - G5
     - Power doubled to 82 uW at tt with no breakdown by block.
     - medium
     - Not built yet: the power issue prints the power of each block and
       meets 60 uW at tt.
     - Listed in the pending list.
   * - G6
     - The crossing table and the trim sweeps predate the circuit.
     - medium
     - Not built yet: both are rerun on the final circuit in the power
       issue.
     - Listed in the pending list.
   * - G7
     - make sim ran the schematic DAC, which no row uses.
     - low
     - make sim draws and extracts the DAC half when the extraction is
       missing, runs the sine bench on it and prints which DAC it ran.
     - make sim CORNER=ss TEMP=105 VDD=1.08 from a fresh clone of commit
       1d1eef7 drew and extracted the DAC half, said "DAC halves extracted",
       and gave 9.637 bits on transistors (1209 s of CPU time for the whole
       command).
   * - G8
     - The datasheet called the offset-mode row "model against
       transistors", and the netlist called the bridge "0.3 LSB smaller".
     - low
     - The datasheet's source column reads "transistors, extracted DAC" for
       the offset-mode row, and the netlist gives the 0.35 fF smaller bridge
       and its +0.27 LSB shift in the AC run.
     - A test of the datasheet's source column, and reading the netlist.
   * - G9
     - A trim plate held at a fixed potential loads the LSB node like an on
       plate, so every code would weigh the same.
     - high
     - Not built yet: the trim issue keeps the switch at ground and shields
       the plates.
     - Listed in the pending list.
   * - G10
     - The isolated well cannot go: with the body on ground the boosted gate
       sits 2.16 V above it.
     - high
     - The isolated well stays, and the held step stays until a remedy runs
       the stopped cases at ngspice's own step.
     - The bootstrap_switch deck's stress row at every corner, and the runs
       of G3.
   * - G11
     - A 15 uW VCM line leaves no current for its pole or its kick.
     - high
     - Not built yet: the power issue sets the buffer's currents from the
       pole ratio and the kick first.
     - Listed in the pending list.
   * - G12
     - outp and outn cannot serve as the ready signal of asynchronous
       timing.
     - high
     - Not built yet: the comparator gains a ready port before it is drawn.
     - Listed in the pending list.
   * - G13
     - The drawn comparator's wiring would use the whole decision-time
       margin.
     - medium
     - Not built yet: estimated wire loads before drawing the comparator.
     - Listed in the pending list.
   * - G14
     - Both codes that bracket the offset flip read 511 or 512, so the
       search's residual is one-sided, up to one step.
     - low
     - Not built yet: the trim issue prints the signed residual and its mean
       over the 20 seeds.
     - The trim bench already prints offset_after_signed_mv. Listed in the
       pending list.
   * - G15
     - make sim CORNER=ss TEMP=105 VDD=1.08 stopped on a fresh clone,
       because iverilog and Python took TEMP=105 as their folder for
       temporary files.
     - high
     - The Makefile keeps TEMP out of the environment of the commands that
       it runs, and the model build and the sequencer build drop a TEMP or
       TMP that names no folder.
     - tests/test_temperature_variable.py builds the sequencer and the model
       with TEMP=105 in the environment, and make sim CORNER=ss TEMP=105
       VDD=1.08 from a fresh clone of commit 1d1eef7 printed its codes, the
       model's codes and an ENOB of 9.637 bits, and exited with 0 (see G7).
   * - G16
     - The datasheet claimed ±1.0 V full scale and no power-down order,
       though VDD falling under a held Vrefp overstresses the input switch.
     - medium
     - The datasheet states the full scale and the power-down order.
     - Documents only, no bench.
