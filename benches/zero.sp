Offset test mode against zero input

.include spice/adc.spice
.include benches/sequencer.spice
.model sar_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"] delay=0.7n

* ramp the supply, reference and bias from 0 V
vdd vdd_source 0 pwl(0 0 100n {vdd})
rdd vdd_source vdd 1
cdd vdd 0 100p
vref vrefp_source 0 pwl(0 0 100n {vrefp})
rref vrefp_source vrefp 10
cref vrefp 0 100p
ibias vdd ibias pwl(0 0 100n 2u)

* zero differential input at 0.5 V through the source impedance
vin in_source 0 pwl(0 0 100n 0.5)
rinp in_source vinp 50
cinp vinp 0 5p
rinn in_source vinn 50
cinn vinn 0 5p

* clock and reset
vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 7.59231n 15.3846n)
rclk clk_source clk 50
cclk clk 0 20f
vrst rst_source 0 pwl(0 0 110n 0 110.1n {vdd})
rrst rst_source rst_n 1k
crst rst_n 0 100f

* conversions start every 200 ns from 124.13 ns, once the supplies are up
* Conversion 0 warms up and 1 and 2 are normal at trim code 6, 3 and 4 are in
* offset mode at code 6, 5 and 6 normal at code 25, 7 and 8 in offset mode at
* code 25. Pins change 100 ns ahead of the conversion that takes them.
vtm0 tm0_source 0 pwl(0 0 624.1n 0 624.2n {vdd} 1024.1n {vdd} 1024.2n 0 1424.1n 0 1424.2n {vdd})
vcode_up code_up_source 0 pwl(0 0 1024.1n 0 1024.2n {vdd})
vcode_down code_down_source 0 pwl(0 0 100n {vdd} 1024.1n {vdd} 1024.2n 0)
rtm0 tm0_source tm0 1k
ctm0 tm0 0 100f
rcode_up code_up_source code_up 1k
ccode_up code_up 0 100f
rcode_down code_down_source code_down 1k
ccode_down code_down 0 100f

* sequencer and converter, ctrim4..0 = 00110 then 11001, bridge trim 3
xseq clk rst_n 0 tm0 code_up code_up code_down code_down code_up 0 vdd vdd outp smp lrst shrt cclk
+ park9 park8 park7 park6 park5 park4 park3 park2 park1 park0 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ upn9 upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0 ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 btrim2 btrim1 btrim0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid sequencer
xadc vinp vinn smp lrst shrt cclk
+ park9 park8 park7 park6 park5 park4 park3 park2 park1 park0 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ upn9 upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0 ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 btrim2 btrim1 btrim0
+ outp outn vrefp ibias vdd 0 adc

.options method=gear reltol=1e-3
* The largest step is held at 100 ps, as in the trim bench's deck: with
* ngspice's own step control this deck stopped at ss_cold with "timestep too
* small" at an input switch's isolated well during the ramp.
.tran 1n 1.932u 0 100p uic

.control
save v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
run
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata zero.dat v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
