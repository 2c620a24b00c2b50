* comparator

.subckt comparator inp inn clk ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 outp outn vdd vss

* buffer the clock
xclkinvn clkbar clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small load on clk
xclkinvp clkbar clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice nmos for mobility
xclkbufn clkbuf clkbar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tail and precharge gates, 7 fF
xclkbufp clkbuf clkbar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; tail on within 0.15 ns at ss_cold

* switch the tail
xtail tail clkbuf vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 7 mV drop at ss_cold

* integrate on the pair drains
xinputp drainp inp tail vss sg13_lv_nmos w=3.4u l=0.7u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u ; L=0.7u: Vth 0.35 V at ss_cold, 29 fF gate
xinputn drainn inn tail vss sg13_lv_nmos w=3.4u l=0.7u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u ; matches xinputp

* load the drains
* A fixed load keeps the trip point free of the decision history. It sets the
* trim step below 1 LSB at the hot corners, where the pair is fastest.
xloadp drainp vss cap_cmim w=3u l=3u ; 14 fF, trim step and integration time
xloadn drainn vss cap_cmim w=3u l=3u ; matches xloadp

* regenerate
xlatchnp latchp latchn drainp vss sg13_lv_nmos w=1u l=0.3u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u ; L=0.3u: Vth 0.41 V leaves pmos headroom
xlatchnn latchn latchp drainn vss sg13_lv_nmos w=1u l=0.3u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u ; matches xlatchnp
xlatchpp latchp latchn vdd vdd sg13_lv_pmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; L=0.5u: Vth 0.46 V at ss_cold
xlatchpn latchn latchp vdd vdd sg13_lv_pmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; matches xlatchpp

* precharge while clk is low
xresetdp drainp clkbuf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drain back within 1 mV in 3 ns
xresetdn drainn clkbuf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xresetdp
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
* A unit is the gate of a 0.15u by 0.13u nmos on a drain. Its channel counts while its
* source and drain sit at vss and drops out while they sit at vdd, so a 1 loads drainp.
xtrimp4 trimbar4 drainp trimbar4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u ; 16 units, 0.5 LSB step at tt
xtrimn4 trimbuf4 drainn trimbuf4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u ; 16 units
xtrimp3 trimbar3 drainp trimbar3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u ; 8 units
xtrimn3 trimbuf3 drainn trimbuf3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u ; 8 units
xtrimp2 trimbar2 drainp trimbar2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u ; 4 units
xtrimn2 trimbuf2 drainn trimbuf2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u ; 4 units
xtrimp1 trimbar1 drainp trimbar1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u ; 2 units
xtrimn1 trimbuf1 drainn trimbuf1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u ; 2 units
xtrimp0 trimbar0 drainp trimbar0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 1 unit
xtrimn0 trimbuf0 drainn trimbuf0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 1 unit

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
