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
wrapper is now free of delays, d_cosim adds 0.3 ns and XSPICE buffers add the
remaining 1.2 ns to every output but the comparator clock. ngspice can take back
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
