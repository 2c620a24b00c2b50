* comparator

.subckt comparator inp inn clk ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 outp outn vdd vss

* buffer the clock
xclkinvn clkbar clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small load on clk
xclkinvp clkbar clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice nmos for mobility
xclkbufn clkbuf clkbar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tail and precharge gates, 7 fF
xclkbufp clkbuf clkbar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; tail on within 0.15 ns at ss_cold

* switch the tail
xtail tail clkbuf vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 15 mV drop at ss_cold

* integrate on the pair drains
xinputp drainp inp tail vss sg13_lv_nmos w=7.9u l=0.3u ng=4 as=2.094p ad=1.501p ps=13.97u pd=9.42u ; gate area of the 0.7u pair, 2.4x its current at ss_cold
xinputn drainn inn tail vss sg13_lv_nmos w=7.9u l=0.3u ng=4 as=2.094p ad=1.501p ps=13.97u pd=9.42u ; matches xinputp

* load the drains
* The load is the gate of an nmos, like the trim units, so the trim step follows the
* units over process and supply. A MIM load grows at the slow corners and shrinks at the
* fast ones, which widened the spread of the step. The drains are reset every cycle, so
* the load keeps the trip point free of the decision history.
xloadp vss drainp vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 25 fF, noise at ff_hot against decision time at ss_cold
xloadn vss drainn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matches xloadp

* regenerate
xlatchnp latchp latchn drainp vss sg13_lv_nmos w=1u l=0.3u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u ; L=0.3u: Vth 0.41 V leaves pmos headroom
xlatchnn latchn latchp drainn vss sg13_lv_nmos w=1u l=0.3u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u ; matches xlatchnp
xlatchpp latchp latchn vdd vdd sg13_lv_pmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; L=0.5u: Vth 0.46 V at ss_cold
xlatchpn latchn latchp vdd vdd sg13_lv_pmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; matches xlatchpp

* precharge while clk is low
xresetdp drainp clkbuf vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; drain back within 1 mV in 3 ns
xresetdn drainn clkbuf vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; matches xresetdp
xresetlp latchp clkbuf vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light latch node
xresetln latchn clkbuf vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; matches xresetlp

* decode the trim bits
xtrimbarn4 trimbar4 ctrim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static line, minimum
xtrimbarp4 trimbar4 ctrim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static line, minimum
xtrimbufn4 trimbuf4 trimbar4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; same drive as trimbar4
xtrimbufp4 trimbuf4 trimbar4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; same drive as trimbar4
xtrimbarn3 trimbar3 ctrim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static line, minimum
xtrimbarp3 trimbar3 ctrim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static line, minimum
xtrimbufn3 trimbuf3 trimbar3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; same drive as trimbar3
xtrimbufp3 trimbuf3 trimbar3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; same drive as trimbar3
xtrimbarn2 trimbar2 ctrim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static line, minimum
xtrimbarp2 trimbar2 ctrim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static line, minimum
xtrimbufn2 trimbuf2 trimbar2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; same drive as trimbar2
xtrimbufp2 trimbuf2 trimbar2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; same drive as trimbar2
xtrimbarn1 trimbar1 ctrim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static line, minimum
xtrimbarp1 trimbar1 ctrim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static line, minimum
xtrimbufn1 trimbuf1 trimbar1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; same drive as trimbar1
xtrimbufp1 trimbuf1 trimbar1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; same drive as trimbar1
xtrimbarn0 trimbar0 ctrim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static line, minimum
xtrimbarp0 trimbar0 ctrim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static line, minimum
xtrimbufn0 trimbuf0 trimbar0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; same drive as trimbar0
xtrimbufp0 trimbuf0 trimbar0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; same drive as trimbar0

* trim the drain capacitance
* A unit is the gate of a 0.53u by 0.13u nmos on a drain. Its channel counts while its
* source and drain sit at vss and drops out while they sit at vdd, so a 1 loads drainp.
xtrimp4 trimbar4 drainp trimbar4 vss sg13_lv_nmos w=8.48u l=0.13u ng=16 as=1.77p ad=1.611p ps=16.22u pd=14.56u ; 16 units, 0.58 LSB step at tt keeps the range at ss, 27 C
xtrimn4 trimbuf4 drainn trimbuf4 vss sg13_lv_nmos w=8.48u l=0.13u ng=16 as=1.77p ad=1.611p ps=16.22u pd=14.56u ; 16 units
xtrimp3 trimbar3 drainp trimbar3 vss sg13_lv_nmos w=4.24u l=0.13u ng=8 as=0.9646p ad=0.8056p ps=8.94u pd=7.28u ; 8 units
xtrimn3 trimbuf3 drainn trimbuf3 vss sg13_lv_nmos w=4.24u l=0.13u ng=8 as=0.9646p ad=0.8056p ps=8.94u pd=7.28u ; 8 units
xtrimp2 trimbar2 drainp trimbar2 vss sg13_lv_nmos w=2.12u l=0.13u ng=4 as=0.5618p ad=0.4028p ps=5.3u pd=3.64u ; 4 units
xtrimn2 trimbuf2 drainn trimbuf2 vss sg13_lv_nmos w=2.12u l=0.13u ng=4 as=0.5618p ad=0.4028p ps=5.3u pd=3.64u ; 4 units
xtrimp1 trimbar1 drainp trimbar1 vss sg13_lv_nmos w=1.06u l=0.13u ng=2 as=0.3604p ad=0.2014p ps=3.48u pd=1.82u ; 2 units
xtrimn1 trimbuf1 drainn trimbuf1 vss sg13_lv_nmos w=1.06u l=0.13u ng=2 as=0.3604p ad=0.2014p ps=3.48u pd=1.82u ; 2 units
xtrimp0 trimbar0 drainp trimbar0 vss sg13_lv_nmos w=0.53u l=0.13u ng=1 as=0.1802p ad=0.1802p ps=1.74u pd=1.74u ; 1 unit
xtrimn0 trimbuf0 drainn trimbuf0 vss sg13_lv_nmos w=0.53u l=0.13u ng=1 as=0.1802p ad=0.1802p ps=1.74u pd=1.74u ; 1 unit

* sense the latch nodes
* Keep these inverters between the latch and the hold gates. Driving the output stage from
* the latch nodes directly gave a state-dependent load and 1.2 mV of hysteresis at ff_hot.
xsensenp setp latchp vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; low threshold, losing node dips to 0.5 V
xsensepp setp latchp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pull-up lowers the threshold
xsensenn setn latchn vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; matches xsensenp
xsensepn setn latchn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches xsensepp

* hold the decision through reset
xholdpa holdstackp setn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, internal load only
xholdpb heldp heldn holdstackp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, internal load only
xholdna heldp setn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; fast pull-down sets the latch
xholdnb heldp heldn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; matches xholdna
xholdpc holdstackn setp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, internal load only
xholdpd heldn heldp holdstackn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, internal load only
xholdnc heldn setp vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; fast pull-down sets the latch
xholdnd heldn heldp vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; matches xholdnc

* drive the outputs
xoutnp outp heldn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 5 fF logic load
xoutpp outp heldn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; rising edge is the timed one
xoutnn outn heldp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 5 fF logic load
xoutpn outn heldp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; rising edge is the timed one

.ends comparator
