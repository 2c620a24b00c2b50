Design notes
============

Each entry is a failure met while the first cut was built, with its cause and
the fix that was kept. The figures come from development runs of the block's
own deck or of the converter decks, all on the schematic.

Sequencer in ngspice
--------------------

**The co-simulation stalled at the first DAC switching.** The Icarus shim of
d_cosim keeps one 32-bit word for each port and loops for ever on a change in a
wider port. The sequencer wrapper now has one 13-bit input port and two output
ports of 24 and 29 bits.

**The sequencer clocked on the comparator output.** d_cosim maps each bracket
list from the vector's top bit down, the reverse of what the first harness
assumed. The harness lists now run from the top bit down.

**Runs were voided by "time reversal" errors.** With the output delays written
in Verilog, ngspice rejected time steps after an output event that the Icarus
simulation had already passed, and the shim printed an error for each. The
wrapper is now free of delays, d_cosim adds its own delay and XSPICE buffers
add the rest of the 1.5 ns to every output but the comparator clock. ngspice can take back
its own events, so the errors are gone.

Benches
-------

**The trim search ran to the end of the transient.** The code was read at the
same instant as the next conversion's pins were set, so the second stop was in
the past and ngspice ignored it. The code is now read 0.3 cycles into cycle 12.

**The shared ngspice library did not load the compact models.** It does not
read the start-up file by itself. The trim bench now sends each line of the
start-up file as a command before it loads the circuit.

**Loose tolerances cost 0.8 bit.** A sine run at tt with vntol = 10 uV,
abstol = 100 pA and chgtol = 0.1 pC took 6 minutes of CPU time, but its codes
moved by up to 2 LSB and its ENOB fell from 9.26 to 8.49 bits against the run
with the default tolerances and reltol = 1e-3. A reference run with gear and
reltol = 1e-4 took 25 minutes and gave 9.40 bits, with 8 of the 32 codes 1 LSB
away from the reltol = 1e-3 run. The converter decks keep the default
tolerances with reltol = 1e-3, which costs about 0.15 bit of numerical error.

**The sine run at ss_cold stopped with "timestep too small".** With
trapezoidal integration the run stopped at 3.8 us. Gear integration at the same
tolerance finished in 674 s of CPU time with 9.22 bits, so the converter decks
use gear.

**The loop-gain part of the VCM bench ran for over 20 minutes.** Its 1 GH and
1 F loop-break parts pinned the time step. The bench shrinks them with alter
before the transient, which takes about 30 s.

**A comparator bench stopped with "timestep too small" at a clock edge.** Gear
with reltol = 1e-4 needed chgtol = 1e-16 in the comparator decks.

**A 10 ps time step slowed the DAC bench tenfold.** ngspice limits the step to
the print step, so the settling deck took 41 s. A 100 ps print step gave the
same settling figures in 4.6 s, and the converter decks use 1 ns.

Corners and mismatch
--------------------

**The DAC switches made before they broke.** The ground stack's enable was
the inverted park signal, which rose one gate delay before the buffered VCM
gate fell, so VCM and ground conducted together at every switching. The
ground enable and the VCM gate now come from a cross-coupled NOR pair, each
waiting for the other to fall. A first cut with a NOR pair for both stacks
(21 devices a switch) doubled the sine bench's CPU time. The reference stack
shares the VCM gate instead, because the VCM NMOS turns off above 0.5 V plus
its threshold before the PMOS turns on below 1.0 V less its threshold. Both
cuts moved the same charge through VCM on a 16-unit switch with 400 fF, within
1 fC at tt, ss_cold and ff_hot.

**VCM rose each time every plate returned to it.** With break-before-make
switches, the VCM branches of all switches still turn on together at the end
of a conversion and push VCM up, and the class A output, sinking 2.15 uA, took
about 70 ns to bring it back. VCM sat 14.0 mV above its mean at the sampling
instants at ff_hot (sine at ff_hot, extracted DAC). The output now sinks
4.3 uA, and an NMOS on the output, whose gate follows the first-stage node
through 150 fF, sinks the kick while it lasts. The same bench on the same layout with that buffer
gives 5.1 mV at ff_hot, and the vcm deck gives a phase margin of 74.1 to 77.3
degrees and a loop gain of at least 48.5 dB over the four corners.
At ss_cold, however, the sine bench gave 10.66 mV with this buffer against
6.1 mV with the class A one (clean-clone CI run and a run of the earlier
commit).

**VCM was still starting at the first recorded sample at ss_cold.** The
10.66 mV came from one sample, the first of the record, 12.8 mV below the
mean, and every other sample lay within 1.1 mV. The 2 uA bias charged 6.7 pF
of gate on the three L = 8 um mirror devices, so the bias node, and with it
the tail, took about 1 us to settle after a 100 ns ramp, and VCM lagged its
tap by 300 mV at 200 ns. The first return kick then met a boost gate that
had not settled, and VCM fell 10 mV below its mean before the first sample.
With L = 4 um and the same W/L the gate area is a quarter, VCM reaches its
tap by 350 ns, and the sine bench at ss_cold gives 3.06 mV and 9.48 bits
(signoff sim of the sine bench at ss_cold, extracted DAC). The vcm deck gives
a phase margin of 74.1 to 77.3 degrees and a loop gain of 46.7 to 49.5 dB at
the four corners.

**The shorter mirror cost the VCM loop its gain margin.** With the class A
sink at L = 4 um, its output conductance set the second-stage gain, and the
loop gain fell to 45.9 dB at ff_1v08_105c against the 46 dB budget
(crossings run of the vcm deck, schematic). The first cure, 16 um / 8 um,
lifted the gain by 0.7 dB, but its threshold, lower on the longer channel,
let it carry more current than the drive's density matches (inferred from
the DC error, the current was not printed), so the DC error grew to -3.2 mV at ss_1v08_m40c. The sink is
now 14 um / 8 um: the same crossings run gives 47.3 to 52.7 dB, a DC error of
-1.67 to 0.00 mV and a phase margin of at least 71.9 degrees, and its gate
adds about 0.5 pF to the bias node (an estimate from the gate area), with a start-up of at most 0.34 us
(vcm deck, schematic).

**Vrefp drove 56 mA into an unpowered supply.** The reference PMOS had their
n-wells on vdd, so with vrefp up first their junctions conducted. The
reference stack now sits in its own n-well on vrefp. The sequencing deck
finds 16 to 18 uA from vrefp at most with vdd at 0 V, the divider's current.

**The converter's operating point needed the transient fallback.** Every
converter deck now ramps its supply, reference, bias and inputs from 0 V over
100 ns and holds the sequencer in reset until 110 ns. With an ideal supply
source, the sine bench then stopped at 8.6 ns with "timestep too small" at the
supply branch, while vdd was near 0.1 V. The supply now comes through 1 ohm
with 100 pF at the macro, and the run goes through. At ss_cold the operating
point of the unpowered converter still failed gmin and source stepping,
because its top plates and bootstrap capacitors float, so the converter decks
start the transient with uic from that unpowered state.

**The first recorded sample caught VCM still starting.** One warm-up
conversion after the ramp left VCM 25 mV low at the first sampling instant.
The sine bench now discards two conversions.

**Restoring ngspice's truncation tolerance cost accuracy.** XSPICE parts make
ngspice lower trtol from 7 to 1 for the whole circuit. Setting it back with
xtrtol = 7 halved the time points but moved 14 of the 32 codes (by up to 2
LSB) against a gear, reltol = 1e-4 reference run, and the ENOB fell from 9.41
to 8.30 bits. The zero deck also stopped with "timestep too small" at 1.48 us.
xtrtol = 12 moved 30 codes and reltol = 2e-3 with xtrtol = 7 moved 29. The
decks keep ngspice's own choice.

**The sine bench's time goes into the transistor model.** A profile of the
run at tt put about 57% of the CPU time in the PSP model and 12% in the maths
library that it calls, and under 0.1% in the sequencer and its bridges. About
23% of the attempted time points are rejected, all by the truncation error
check. A clock with smooth edges and a breakpoint 2 ps after each crossing
cut the points at the clock edges from 41 to 4 a cycle and kept every code of
the reference run, but saved only 8% of the iterations, so the decks keep
the pulse clock. The sine bench now prints its time points and iterations.

**A trim frame stopped in the past.** Each frame started by running to the
edge where the last one had stopped, and ngspice ignored that stop and ran to
the end of the transient. A frame now starts where the last one ended, and a
stop in the past fails at once.

**The comparator missed its noise budget with a larger MIM load alone.**
Doubling the drain load from 14 to 29 fF cut the noise at ff_hot only to 302 uV
and slowed the decision at ss_cold to 3.84 ns, because the whole decision at
ss_cold scales with the load over the pair current. A shorter and wider pair of
the same gate area carries about twice the current at ss_cold, so the load grew
to about 25 fF of MOS gate without losing speed. The MOS-gate load also tracks
the MOS trim units over process, which narrowed the trim step's spread, and the
step was set to 0.58 LSB at tt so that the range still holds the worst offset
at ss, 27 C.

**The isolated-well input switch stopped converter runs.** Moving the switch,
its follower and its cascode into isolated p-wells cut the worst voltage
between two terminals from 2.16 V to 1.32 to 1.44 V, but the well diode of the
isolation stopped two of 45 trim runs and one of five sine runs with "timestep
too small", and the unpowered operating point at ss_cold with it. The first
switch came back until the overstress was solved without that hazard.

**The kit's well diode has no series resistance above 1.1 V.** The isolbox
model is fitted for reverse bias only. Forward biased, a 9 by 7 um well passes
about 150 uA at 1.1 V through 15 kohm and a 3.4 uA knee. Above that its area
capacitance diodes, with 1e-25 A/um2 of saturation current and no series
resistance, take over and grow tenfold every 60 mV, to 23 mA at 1.3 V and 1 A
at 1.4 V. A forward-biased well therefore has no clamp that ngspice can follow.
The stop itself was not reproduced, and that cut ran the zero deck at ss_cold
to the end with uic. The switch now has a single isolated well, on the
capacitor bottom, which the reset device or the follower always drives. Its
deep n-well is on the local supply, which stays above the capacitor bottom
through the ramp and the conversion.

**Edge overshoot exceeded 1.32 V at ff_hot.** With a 1.32 V supply, a node that
rings past either rail puts more than 1.32 V across some device. The first
isolated cut reached 1.43 V at ff_hot from its logic alone, with the late track
phase 0.1 V below ground. The switch now runs from a local supply fed through
20 kohm and clamped near 1.2 V at ff_hot by three diode-connected NMOS, which
barely conduct at tt and ss. smp reaches the first gate through a 30 and
220 kohm divider, because a full 1.32 V gate over a drain that undershoots by
3 mV already breaks the limit.

**A cascode to ground could not discharge the boosted gate within 1.32 V.** A
cascode with its gate on the supply conducts only once its tail is a threshold
below the supply, while its drain is still at vin plus the boost, so it sees
about vin plus a threshold, 1.4 V at vin = 1 V. The switch gate is now the
output of a latch whose four devices sit between the plates of the bootstrap
capacitor. A 35 fF kick capacitor on the latch input and a 20 fF drop capacitor
on the gate flip it at each edge, and the capacitor bottom is pulled down only
after the gate has fallen to it. The bottom comes down slowly, so that the park
device can bring the latch input down with the top plate against the kick
capacitor.

**Long-channel delay inverters kicked their outputs 0.2 V past the rails.** The
delay before the latch is parked now comes from short-channel inverters loaded
with 30 fF MIM capacitors.

**The latched switch's clamp holds only at fast, hot corners.** The three
diode-connected NMOS on its local supply start to conduct near 1.2 V at
ff_hot, but at a cold or slow 1.32 V crossing their thresholds are higher,
the local supply follows vdd, and edges above it put up to 1.42 V across a
device (bootstrap_switch at the crossings). The four corners of the
specification held at 1.27 V.

**The switches now run from a shunt supply set by vrefp.** The switch_supply
block feeds both switches through 10 kohm and compares 5/8 of its rail with
5/7 of vrefp, and a wide PMOS shunt takes the excess, so the rail sits at
1.14 to 1.15 V at every 1.32 V crossing and 30 mV below vdd at 1.08 V. The
switches lost their own feed resistor and clamp. A set point of 1.2 V still
left 1.327 and 1.329 V at ss, 1.32 V, because the edges there overshoot the
rail by 0.13 V. A first cut ran its comparator from the rail, and the 20 kohm
feed then dropped 94 mV at 1.08 V. A comparator input at the full vrefp put
the tail so high at ff_hot that the mirror had no room at 1.08 V. The shunt
gate is held by 210 fF in series with 95 kohm to ground, which gives 57.7 to
78.2 degrees of phase margin at the four corners. The loop gain is only 13 to
21 dB, so the rail rises 10 mV from 1.25 to 1.32 V. The block and both
switches take 12.8 uW at tt and 36.6 uW at ff_hot, where the shunt carries
most of the 10 kohm current (switch_supply deck, schematic).

**A sine run at ss, 1.32 V, -40 C stops with timestep too small.** With the
switches on their shunt supply, the sine bench at that crossing stopped at
6.68 us of 6.93 us with "timestep too small" at the inner diode of the P-side
switch's isolated well, during the hold at the end of a conversion. On commit
11ebe09, with the longer VCM sink, it stopped at 2.494 us, during a
conversion just after an LSB step, named at the same diode, while the other
21 crossings ran to the end. A rerun of the deck up to 2.6 us, saving the
switch's nodes, showed nothing near the diode's edge: the capacitor bottom,
the isolated p-well, sat within 0.2 mV of ground and the rail at 1.151 V, so
the diode was reverse biased by 1.15 V. The same deck with its largest step
set to 100 ps passed that point and ran to the end, 9.21 bits and VCM
3.61 mV from its mean, which points to ngspice's step control rather than
to a state of the circuit. The bench keeps ngspice's default step,
because the smaller one took 2100 s there against 1300 to 1500 s at the
neighbouring crossings. The crossing stands in the pending list.

**Two converter decks stopped during the supply ramp.** The clean-clone CI
run on commit f9a0cdf, the first with the 14 um / 8 um VCM sink, lost two
figures to "timestep too small" at the isolated well of the P-side input
switch: the zero deck at ss_cold at 93 ns, on the well's reverse-leakage
diode, and the trim search at seed 9 at 56 ns, on its inner diode. The zero
stop repeats when its deck is rerun alone; the trim stop was not rerun with
ngspice's own step. With the largest step held at 100 ps the zero deck at
ss_cold and the trim search at seed 9 ran to the end, as did the sine deck at
ss, 1.32 V, -40 C and a mismatch sample of an earlier switch. The zero and
trim decks now hold the largest step at 100 ps, which costs them CPU time
(see the CPU table of the README). The sine deck keeps ngspice's own step, because
it ran at every corner and seed of that CI run, and the held step takes it
from about 1300 to 2100 s.

**The shunt supply's deck needed leaks on the top plates.** With both
switches holding, their top plates float at DC, and the operating point
failed at -40 C on the well diode of the isolation. 1 Gohm from each top
plate to ground gives them a level, as in the vcm deck.

**A mismatch sample stopped with timestep too small.** On the earlier input
switch, the fourth tt mismatch sample of the sine bench stopped at 3.494 us,
1 ns after a clock edge during the last decision of a conversion, with a time
step of 1.25e-21 s and no node named. The comparator input then held 7 mV, so
the comparator was not metastable. Raising the transient iteration limit to
100 stopped at the same point. A largest step of 100 ps ran to the end, but
at about 15% more CPU time, and the decks keep the 1 ns largest step because
all 8 sine runs with the latched switch finished.

**Top-plate wiring weighed the DAC groups unevenly.** With the first drawn
halves the extracted ENOB at tt fell from 9.50 to 7.89 bits. The top-plate
TopMetal1 straps crossed bottom-plate tracks of other groups, coupling 5.7, 4.4,
2.3, 2.2 and 0.5 fF from 16C down to C. Straps on every row, grounded Metal5
strips in the row gaps and tracks moved off the spare site brought it to 8.82
bits. The LSB dummy, which couples 1.9 fF to the top plate beside the bridge,
is the worst group left.

**The spare site and the bridge route weighed the groups unevenly.** The spare
MSB site had both plates on the top plate, so its bottom plate coupled 0.3 to
0.5 fF into each unit beside it, and the bridge route ran on Metal4 under the
LSB dummy. The spare is now a dummy on vss, the route runs on Metal3 under a
grounded Metal4 cover, grounded Metal5 strips sit in the gaps above and below
the bridge, and the top-plate short moved west of the array. The route's
contact between rows C0 and C1 of column 4 still adds about 0.2 fF to each
unit beside it, so those two sites now hold a 4C and a 16C unit. The worst
group weight error fell from 1.21 to 0.074 LSB, as the mended report below
reads both layouts, and the extracted ENOB at tt
rose from 8.82 to 9.32 bits (sine at tt, extracted DAC).

**The weight report counted the top plate twice over.** It valued a
femtofarad on the top plate at 32/24.6 LSB, but an MSB unit is worth 16 LSB of
the differential code (the 16C step is 256 LSB), so every MSB-side error was
shown at twice its size. It also took the LSB dummy into the common share of
its array, although the dummy switches only in the bridge test. With both
mended, the groups of the earlier layout read at most 1.21 LSB (the dummy) and
0.60 LSB (16C).

**Narrow fingers from the kit's generator failed DRC.** Its gate contacts sat
too close to the source and drain metal. The script lifts the gate contacts
by 0.15 um, turns the generator's gate via off and joins the gates with its own
Metal1 bar.

**The LSB node started at 22 fF of parasitic.** A strapped mesh and shield bars
1.8 um from the LSB straps caused it. The straps now form a tree and the
shields sit 3 to 4.7 um further out.

**A planted fault stopped applying after a comment changed.** The patch of
the bridge fault carried the bridge comment of spice/dac_half.spice as its
context, so once that comment was corrected (finding G8) the patch no longer
applied, which would have voided the fault's run in CI. The patch was made
again from the current sources, and a test now checks that every planted
patch applies and opens by saying that it is a deliberate test bug.

**The sine runs of a loaded CI run hit a wall-clock limit.** With the extracted
DAC a sine run takes about 21 CPU minutes, and with eight runs and other
simulations on eight cores the deck's own 30-minute limit on ngspice stopped
them. The deck runner has no wall-clock limit now, and signoff bounds the sine
bench at 75 minutes.

Simulation cost
---------------

The figures of this section come from signoff sim runs and runs by hand of
the converter decks with the extracted DAC, on an 8-core machine with six to
eight runs sharing the cores, unless another run is named.

**The sine bench's time goes into device evaluation.** In a sine run at
ss, 1.32 V, -40 C on commit b2c6a5e, ngspice's rusage gave 2267 s of matrix
load against 215 s of factoring and 40 s of solving in a 2637 s transient. At
tt on commit bb5309d the run took 910 s of CPU time for 90,904 time points
(21,488 of them rejected) and 302,193 Newton iterations on 2749 equations,
with 86% of the time in the matrix load. About 158 points are accepted in
each clock cycle, with a median step of 23 ps, gathered after the rising and
falling clock edges. Decks of 1.3 us at tt, run by hand, took 54,105
iterations as built, 29,488 with the comparator clock held off, 41,427 with
every DAC switch parked and 48,625 with the input switches held: the
comparator's decisions take about 45% of the iterations, the DAC switching
about 23% and the sampling about 10%. The cure therefore lies in fewer devices
and fewer iterations, not in the matrix solver.

**Wider fingers in the DAC switches saved 13% and were not kept.** The layout
script draws each switch device as fingers of at most 2 um, so an extracted
half holds 248 MOS devices against 175 in the schematic. Fingers of up to
4 um gave 197 devices, with DRC, LVS and the extracted capacitances unchanged
(top plate 56.03 fF, Cp,L 7.15 fF, LSB node to top plate 0.30 fF, worst
group error 0.073 LSB; make layout on commit 36b73bf), but the area grew from
24,477 to 26,411 um2. The converter held 546 MOS devices against 648, 16%
fewer, and its eight sine runs in the clean-clone CI run on commit abc9151
took 858 to 911 s of CPU time against 972 to 1043 s with 2 um fingers in the
run on commit 1d1eef7, with the same iterations and the same two reference
runs sharing the machine: about 13% less. The new parasitics also moved a few codes of the sine bench by 1 LSB,
and since 32 codes hold only 16 independent quantisation errors (finding R7),
the transistor ENOB rose from 9.27 to 9.52 bits at ff_hot and from 9.64 to
9.91 bits at ss_hot, while the model's record did not change. The model
agreement then read 0.362 bit at ff_hot, 0.525 bit at ss_hot and 0.445 bit
at the third mismatch sample at tt, over the row's 0.3 bit (clean-clone CI run
on commit abc9151, stopped after its sine runs). The switches are drawn in
2 um fingers again, and the wider fingers can come back once the model's
sampling instant is mended (finding G4) and the agreement no longer hangs on
single codes.

**A looser truncation tolerance stopped the sine bench.** XSPICE parts make
ngspice lower trtol from 7 to 1 for the whole circuit. On the DAC with 2 um
fingers, xtrtol = 3 cut the iterations of the sine bench by 26% at tt and 28%
at ss_hot, kept every code at tt and moved 2 codes by 1 LSB at ss_hot. On the
DAC with 4 um fingers the same setting stopped the sine bench at tt with
"timestep too small" at 5.818 us, about 1.4 ns after a clock edge, and at
ss, 1.32 V, -40 C at 0.849 us; at ss_hot it ran to the end with the codes of
the run at the default. The tt deck, run by hand, stopped at the same instant
with rshunt = 1e12 and with a transient iteration limit of 50, and ran to the
end with xtrtol = 2 in 731 s against 882 s at the default. The decks keep
ngspice's own choice.

**The bench's own settings against a reference.** The sine bench ran at tt
and at ss_hot with reltol = 1e-4 and a 10 ps largest step (runs by hand
through signoff sim with the bench's --reltol, --largest-step and --xtrtol
options, outside CI), and its codes were compared with the bench's own runs
(reltol = 1e-3, ngspice's own step) of the same circuit. On the circuit of
commit 1d1eef7, against its clean-clone CI run, all 32 codes at tt are the
same (9.605 bits both), and at ss_hot 4 codes differ by 1 LSB and none by
more, with 9.637 bits against 9.566 bits of the reference, 0.071 bit apart.
The reference runs took 6506 and 6315 s of CPU time. At ss_hot the bench's
own settings thus read 0.071 bit high, over the 0.05 bit that a setting may
cost, and the model agreement there against the reference would read 0.185
bit instead of 0.256; the miss stands in the pending list. On the circuit
with 4 um fingers, against its signoff sim runs, one code of 32 differs by
1 LSB at tt (9.546 against 9.605 bits, 0.059 bit apart) and one at ss_hot
(9.906 against 9.901 bits); those references took 5325 and 5184 s. The
settings are those that the converter decks already had, and no new setting
was taken in this work.

**The held time step stays (G3).** The zero, trim and bridge decks hold the
largest step at 100 ps because the converter stopped with "timestep too
small" at an input switch's isolated well. Three changes to how the well is
tied were run against the cases that had stopped: the zero deck at ss_cold
and trim seed 9 on the circuit of commit f9a0cdf, where both had stopped,
and on the later circuit (the first change on that of commit bb5309d, the
other two on that of commit 36b73bf, whose DAC had 4 um fingers), and the
sine bench at ss, 1.32 V, -40 C, all at ngspice's own step.

- A 22 kohm rhigh resistor between the capacitor bottom and the well
  terminal of the isolation, with the MOS bodies on the capacitor bottom.
  Every case ran to the end (sine 9.44 bits at ss, 1.32 V, -40 C), with
  1.287 V of stress at ff_hot. It was not kept, because the MOS bodies are
  the p-well itself: no resistor can be drawn between them and the well's
  junction.
- The same resistor with the bodies of the switch, follower, short and latch
  behind it on the well. The zero deck at ss_cold on commit f9a0cdf stopped
  at 1.264 us and the sine bench at ss, 1.32 V, -40 C at 1.449 us, both at
  the inner diode of the well; trim seed 9 ran to the end on both circuits.
- The deep n-well tied to the p-well on the capacitor bottom, so that the
  well's junction never moves. The zero deck and trim seed 9 ran to the end
  on both circuits, but the sine bench at ss, 1.32 V, -40 C stopped at
  0.618 us at the deep n-well's junction to the substrate.

The stops name whichever diode of the isolation sits on the capacitor
bottom, but the isolation is not their cause: the tt deck of the truncation
test above, run with both isolations removed, stopped at 0.664 us with no
device named. The runs that stopped also carry warnings of the kit's
resistor model about trial voltages beyond its range in the resistors of the
switch supply, whose rail is the isolation's deep n-well; the run with
rshunt = 1e12 had none of them and stopped at the same instant. The cause is
not found. The circuit keeps its well tied as before, and the zero, trim and
bridge decks keep the held step. Trim seed 9 took 179 s of CPU time at its
own step with the third tie, and 272 s with the held step and the well tied
as before (both with xtrtol = 3 and the DAC in 4 um fingers), so the held
step costs the trim search about a third of its time.

Bridge trim
-----------

**The best bridge code sat between two codes and the fitted line missed it.**
An AC run of the extracted DAC half at tt (top-plate step of each group per
volt of Vrefp, at all 8 bridge codes) put the bridge error at -0.35 LSB at
code 3 and +0.40 LSB at code 4, and the rollover step at +0.49 LSB at code 4
at ff_hot. The trim steps are uneven (0.48, 0.51, 0.43, 0.75, 0.34, 0.28 and
0.32 LSB) because a switched-off trim plate floats and couples to the LSB
plates beside it (2.8 fF from bt0 to the 8C plates, 4.6 fF from bt2 to the 4C
plates, 4.8 fF between bt1 and bt2), so a least-squares line over the 8
codes crosses zero at about 3.7 and the tester would pick code 4. The bridge
went from 4.385 um to 4.35 um square (about 0.35 fF less) in schematic and
layout. The same AC run on the new extraction gives -0.08 LSB at code 3 and
+0.66 LSB at code 4 at tt, and a fitted crossing near 3.1. On the earlier
extraction with only the bridge set to 4.35 um, the rollover step at code 3
stayed within 0.07 LSB of ideal at tt, ss_cold and ff_hot.

**Floating trim plates weigh the LSB groups unevenly.** The model bench's
extracted weights at code 3 put the 4C group about 0.2 LSB heavy against half
of the 8C group, and the worst rollover DNL, 0.31 LSB at tt, comes from the
8C group against the rest of its array at codes 16k - 1 and 16k for odd k,
while the bridge error itself is only -0.07 LSB. A switched-off trim plate
floats, and the bottom plates of the 8C, 4C and 2C groups beside it in the
central group couple to it across the 0.3 um gaps (bl2 to bt2 4.6 fF, bl3 to
bt0 2.8 fF, bl3 to bt1 1.8 fF), so a moving group drives the LSB node through
the trim capacitor as well. make layout's weight report counts only direct
coupling and misses it. The rollover DNL stays within 0.5 LSB at tt, ss_cold
and ff_hot, so the layout was kept, but the same errors cost the model about
2 dB of SNDR with noise off (58.4 dB at tt), and the stretch SNDR row misses
58 dB by 0.2 dB at tt. Moving the trim plates out of the LSB rows, or a
grounded Metal5 strip between them and their neighbours as beside the bridge,
would remove the coupling.

Model
-----

**A DAC load in the switch run changed nothing but the CPU time.** The model's
sampling error comes from two input switches on their supply, each loaded
with a MIM of the DAC's size and 30 fF. With the two extracted DAC halves and
the comparator as the load instead, the sampling gain at tt moved from 0.99617
to 0.99622 and the run took 249 s of CPU time against 26 s, so the MIM load
was kept.

**The comparator clock was later on silicon than in the benches.** The routed
sequencer delivers cclk 0.68 ns after clk at the slow corner, clock tree and
output load included, while the converter benches had delayed it by 0.3 ns.
The d_cosim delay is now 0.7 ns and the buffers that follow it add 0.8 ns to
every other output, so the DAC still sees its controls 1.5 ns after the edge.

**A model run at ss_hot lost a DAC weight.** ngspice wrote a gmin-stepping
note on stderr into the middle of a printed weight, and the bench found no
value for it. The block runs now keep ngspice's stderr in a log of its own,
which is searched for errors like the main log.

**The model read the DAC 0.3 bit worse than the transistors at tt.** The
sine bench at tt gave 9.60 bits on transistors and 9.31 bits on the model
(enob_delta_bits 0.29 against 0.3), and the model's codes were about 0.25%
smaller in amplitude, in a pattern of alternating signs. The weight run had
one DAC half with the comparator's other input on VCM, so the capacitance
between the comparator inputs counted once instead of twice for the
difference of the plates. The weight run now holds both halves on the
comparator and drives their references in opposite phase. The weights fell
by 0.11%, and on the same transistor record the model gives 9.48 bits with
no code more than 1 LSB apart. The run takes about 93 s of CPU time at tt
instead of 54 s.

**Integration error moves no code at tt.** The sine bench at tt with
reltol = 1e-4 (2535 s of CPU time, run by hand with signoff's netlists of the
corner, commit 651e1d7's circuit) gave the same 32 codes as the bench's own
reltol = 1e-3 run (1109 s, signoff sim), so the codes that differ between
the model and the transistors at tt are not an artefact of the time step.

Sequencer flow
--------------

**The clock root drove all 16 leaf buffers.** With CTS_BUF_DISTANCE at 100 um
the registers, which spread over about 110 um, got no buffer below the root,
against the kit's fanout limit of 8. A distance of 40 um gives the tree a
second level and the lowest latency.

**Extraction in the timing session did not reach the timer.** 480 drivers
stayed unannotated and the delays read about 0.18 ns optimistic (the shrt
slack read 0.337 ns instead of 0.16 ns). The timing script writes the
extracted parasitics to a file and reads them back.

**The stages of the flow dropped the 5% derate.** Each stage writes its own
constraints without it, so flow/parasitics.tcl, which the flow loads in every
stage, sets it again.

**shrt missed its 1.5 ns budget before repair.** After the clock tree it was
0.055 ns late and 24 endpoints missed hold. The post-tree repair resized two
cells and added 21 hold buffers.
