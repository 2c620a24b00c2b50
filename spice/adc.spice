* arobridgesar converter

.subckt adc vinp vinn smp lrst shrt cclk
+ park9 park8 park7 park6 park5 park4 park3 park2 park1 park0
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ upn9 upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0
+ ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 btrim2 btrim1 btrim0
+ outp outn vrefp ibias vdd vss

* input switches on their own supply, held at 1.2 V or less
xsup vrefp vdd vsw vss switch_supply
xswp vinp topp smp vsw vss bootstrap_switch
xswn vinn topn smp vsw vss bootstrap_switch

* DAC halves, the N half takes the complementary up signals
xdacp topp lsbp park9 park8 park7 park6 park5 park4 park3 park2 park1 park0
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 lrst shrt btrim2 btrim1 btrim0 vrefp vcm vdd vss dac_half
xdacn topn lsbn park9 park8 park7 park6 park5 park4 park3 park2 park1 park0
+ upn9 upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0 lrst shrt btrim2 btrim1 btrim0 vrefp vcm vdd vss dac_half

* comparator and VCM buffer
xcmp topp topn cclk ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 outp outn vdd vss comparator
xvcm vrefp ibias vcm vdd vss vcm_buffer
.ends adc
