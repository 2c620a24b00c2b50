* Sequencer harness

* The deck defines the d_cosim model sar_sequencer, which loads the compiled
* sequencer and sets its 0.7 ns output delay, because only the deck knows the
* project's path.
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
+ [qup9 qup8 qup7 qup6 qup5 qup4 qup3 qup2 qup1 qup0
+ qpark9 qpark8 qpark7 qpark6 qpark5 qpark4 qpark3 qpark2 qpark1 qpark0
+ qcclk qshrt qlrst qsmp qupn9 qupn8 qupn7 qupn6 qupn5 qupn4
+ qupn3 qupn2 qupn1 qupn0 qvalid qd9 qd8 qd7 qd6 qd5
+ qd4 qd3 qd2 qd1 qd0 qbtrim2 qbtrim1 qbtrim0 qctrim4 qctrim3
+ qctrim2 qctrim1 qctrim0] sar_sequencer

* delay all but the comparator clock to 1.5 ns after the clock edge
* The sequencer's outputs must reach the DAC within 1.5 ns of the clock edge,
* so the bench takes that as the delay. The gated comparator clock keeps the
* 0.7 ns of the sequencer model, the latest that the routed sequencer gives it
* at the slow corner (0.68 ns, clock tree and load included).
abuf_up9 qup9 lup9 late
abuf_up8 qup8 lup8 late
abuf_up7 qup7 lup7 late
abuf_up6 qup6 lup6 late
abuf_up5 qup5 lup5 late
abuf_up4 qup4 lup4 late
abuf_up3 qup3 lup3 late
abuf_up2 qup2 lup2 late
abuf_up1 qup1 lup1 late
abuf_up0 qup0 lup0 late
abuf_park9 qpark9 lpark9 late
abuf_park8 qpark8 lpark8 late
abuf_park7 qpark7 lpark7 late
abuf_park6 qpark6 lpark6 late
abuf_park5 qpark5 lpark5 late
abuf_park4 qpark4 lpark4 late
abuf_park3 qpark3 lpark3 late
abuf_park2 qpark2 lpark2 late
abuf_park1 qpark1 lpark1 late
abuf_park0 qpark0 lpark0 late
abuf_shrt qshrt lshrt late
abuf_lrst qlrst llrst late
abuf_smp qsmp lsmp late
abuf_upn9 qupn9 lupn9 late
abuf_upn8 qupn8 lupn8 late
abuf_upn7 qupn7 lupn7 late
abuf_upn6 qupn6 lupn6 late
abuf_upn5 qupn5 lupn5 late
abuf_upn4 qupn4 lupn4 late
abuf_upn3 qupn3 lupn3 late
abuf_upn2 qupn2 lupn2 late
abuf_upn1 qupn1 lupn1 late
abuf_upn0 qupn0 lupn0 late
abuf_valid qvalid lvalid late
abuf_d9 qd9 ld9 late
abuf_d8 qd8 ld8 late
abuf_d7 qd7 ld7 late
abuf_d6 qd6 ld6 late
abuf_d5 qd5 ld5 late
abuf_d4 qd4 ld4 late
abuf_d3 qd3 ld3 late
abuf_d2 qd2 ld2 late
abuf_d1 qd1 ld1 late
abuf_d0 qd0 ld0 late
abuf_btrim2 qbtrim2 lbtrim2 late
abuf_btrim1 qbtrim1 lbtrim1 late
abuf_btrim0 qbtrim0 lbtrim0 late
abuf_ctrim4 qctrim4 lctrim4 late
abuf_ctrim3 qctrim3 lctrim3 late
abuf_ctrim2 qctrim2 lctrim2 late
abuf_ctrim1 qctrim1 lctrim1 late
abuf_ctrim0 qctrim0 lctrim0 late
.model late d_buffer rise_delay=0.8n fall_delay=0.8n

* drive the analog inputs with 100 ps edges
aout [lup9 lup8 lup7 lup6 lup5 lup4 lup3 lup2 lup1 lup0
+ lpark9 lpark8 lpark7 lpark6 lpark5 lpark4 lpark3 lpark2 lpark1 lpark0
+ qcclk lshrt llrst lsmp lupn9 lupn8 lupn7 lupn6 lupn5 lupn4
+ lupn3 lupn2 lupn1 lupn0 lvalid ld9 ld8 ld7 ld6 ld5
+ ld4 ld3 ld2 ld1 ld0 lbtrim2 lbtrim1 lbtrim0 lctrim4 lctrim3
+ lctrim2 lctrim1 lctrim0]
+ [up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ park9 park8 park7 park6 park5 park4 park3 park2 park1 park0
+ cclk shrt lrst smp upn9 upn8 upn7 upn6 upn5 upn4
+ upn3 upn2 upn1 upn0 valid d9 d8 d7 d6 d5
+ d4 d3 d2 d1 d0 btrim2 btrim1 btrim0 ctrim4 ctrim3
+ ctrim2 ctrim1 ctrim0] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
.ends sequencer
