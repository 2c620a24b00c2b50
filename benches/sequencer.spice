* Sequencer harness

* The deck defines the d_cosim model sar_sequencer, which loads the compiled
* sequencer, because only the deck knows the project's path.
.subckt sequencer clk rst_n tm1 tm0 ci4 ci3 ci2 ci1 ci0 bi2 bi1 bi0 cmp
+ smp lrst shrt cclk
+ park9 park8 park7 park6 park5 park4 park3 park2 park1 park0
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ upn9 upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0
+ ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 btrim2 btrim1 btrim0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid

* sense the inputs at half the supply
ain [clk rst_n tm0 tm1 ci0 ci1 ci2 ci3 ci4 bi0 bi1 bi2 cmp]
+ [dclk drst dtm0 dtm1 dci0 dci1 dci2 dci3 dci4 dbi0 dbi1 dbi2 dcmp] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* run the sequencer, d_cosim takes each list from the vector's top bit down
aseq [dcmp dbi2 dbi1 dbi0 dci4 dci3 dci2 dci1 dci0 dtm1 dtm0 drst dclk]
+ [dup9 dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0
+ dpark9 dpark8 dpark7 dpark6 dpark5 dpark4 dpark3 dpark2 dpark1 dpark0
+ dcclk dshrt dlrst dsmp
+ dupn9 dupn8 dupn7 dupn6 dupn5 dupn4 dupn3 dupn2 dupn1 dupn0
+ dvalid dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ dbtrim2 dbtrim1 dbtrim0 dctrim4 dctrim3 dctrim2 dctrim1 dctrim0] sar_sequencer

* drive the analog inputs with 100 ps edges
aout [dsmp dlrst dshrt dcclk
+ dpark0 dpark1 dpark2 dpark3 dpark4 dpark5 dpark6 dpark7 dpark8 dpark9
+ dup0 dup1 dup2 dup3 dup4 dup5 dup6 dup7 dup8 dup9
+ dupn0 dupn1 dupn2 dupn3 dupn4 dupn5 dupn6 dupn7 dupn8 dupn9
+ dctrim0 dctrim1 dctrim2 dctrim3 dctrim4 dbtrim0 dbtrim1 dbtrim2
+ dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dvalid]
+ [smp lrst shrt cclk
+ park0 park1 park2 park3 park4 park5 park6 park7 park8 park9
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9
+ upn0 upn1 upn2 upn3 upn4 upn5 upn6 upn7 upn8 upn9
+ ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 btrim0 btrim1 btrim2
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 valid] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
.ends sequencer
