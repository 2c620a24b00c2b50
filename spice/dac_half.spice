* Bridge DAC half

* Three-way bottom-plate switch

* Every switch width scales with the number of unit capacitors on the plate,
* so each group settles with the same time constant. The ground stack is
* enabled only while the VCM gate is low, and the VCM gate rises only once
* that enable has fallen (break before make). The reference stack's PMOS
* shares the VCM gate, so the VCM NMOS turns off above 0.5 V plus its
* threshold before the PMOS turns on below vrefp less its threshold.
.subckt dac_switch bot park up vrefp vcm vdd vss units=1 drive=1

* invert park and up
xparkbn parkb park vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one small NOR input
xparkbp parkb park vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for mobility
xupbn upb up vss vss sg13_lv_nmos w={drive*0.3u} l=0.13u as={drive*0.102p} ad={drive*0.102p} ps={2*(drive*0.3u+0.34u)} pd={2*(drive*0.3u+0.34u)} ; one gate of each stack
xupbp upb up vdd vdd sg13_lv_pmos w={drive*0.6u} l=0.13u as={drive*0.204p} ad={drive*0.204p} ps={2*(drive*0.6u+0.34u)} pd={2*(drive*0.6u+0.34u)} ; twice the NMOS for mobility

* VCM gate, high while parked and the ground enable is low
xvcmgn1 vcmg parkb vss vss sg13_lv_nmos w={drive*0.6u} l=0.13u as={drive*0.204p} ad={drive*0.204p} ps={2*(drive*0.6u+0.34u)} pd={2*(drive*0.6u+0.34u)} ; fast fall turns the VCM branch off
xvcmgn2 vcmg gnden vss vss sg13_lv_nmos w={drive*0.6u} l=0.13u as={drive*0.204p} ad={drive*0.204p} ps={2*(drive*0.6u+0.34u)} pd={2*(drive*0.6u+0.34u)} ; same as xvcmgn1
xvcmgp1 vcmgmid parkb vdd vdd sg13_lv_pmos w={drive*1.2u} l=0.13u as={drive*0.408p} ad={drive*0.408p} ps={2*(drive*1.2u+0.34u)} pd={2*(drive*1.2u+0.34u)} ; series pair, 60 fF of gates on 16C
xvcmgp2 vcmg gnden vcmgmid vdd sg13_lv_pmos w={drive*1.2u} l=0.13u as={drive*0.408p} ad={drive*0.408p} ps={2*(drive*1.2u+0.34u)} pd={2*(drive*1.2u+0.34u)} ; same as xvcmgp1

* ground enable, high once unparked and the VCM gate is low
xgndenn1 gnden park vss vss sg13_lv_nmos w={drive*0.3u} l=0.13u as={drive*0.102p} ad={drive*0.102p} ps={2*(drive*0.3u+0.34u)} pd={2*(drive*0.3u+0.34u)} ; fall is not timed
xgndenn2 gnden vcmg vss vss sg13_lv_nmos w={drive*0.3u} l=0.13u as={drive*0.102p} ad={drive*0.102p} ps={2*(drive*0.3u+0.34u)} pd={2*(drive*0.3u+0.34u)} ; same as xgndenn1
xgndenp1 gndenmid park vdd vdd sg13_lv_pmos w={drive*1.2u} l=0.13u as={drive*0.408p} ad={drive*0.408p} ps={2*(drive*1.2u+0.34u)} pd={2*(drive*1.2u+0.34u)} ; series pair, rise starts the settling
xgndenp2 gnden vcmg gndenmid vdd sg13_lv_pmos w={drive*1.2u} l=0.13u as={drive*0.408p} ad={drive*0.408p} ps={2*(drive*1.2u+0.34u)} pd={2*(drive*1.2u+0.34u)} ; same as xgndenp1

* switches
* The reference stack sits in its own n-well on vrefp, so with vrefp up and vdd
* still down no junction of the stack conducts from vrefp into vdd.
xref1 bot vcmg refmid vrefp sg13_lv_pmos w={units*1u} l=0.13u as={units*0.34p} ad={units*0.34p} ps={2*(units*1u+0.34u)} pd={2*(units*1u+0.34u)} ; stacked, twice the width of one switch
xref2 refmid upb vrefp vrefp sg13_lv_pmos w={units*1u} l=0.13u as={units*0.34p} ad={units*0.34p} ps={2*(units*1u+0.34u)} pd={2*(units*1u+0.34u)} ; 5.8 kohm a unit at ss_cold with xref1, 0.15 ns with 25 fF
xgnd1 bot gnden gndmid vss sg13_lv_nmos w={units*0.6u} l=0.13u as={units*0.204p} ad={units*0.204p} ps={2*(units*0.6u+0.34u)} pd={2*(units*0.6u+0.34u)} ; stacked, twice the width of one switch
xgnd2 gndmid upb vss vss sg13_lv_nmos w={units*0.6u} l=0.13u as={units*0.204p} ad={units*0.204p} ps={2*(units*0.6u+0.34u)} pd={2*(units*0.6u+0.34u)} ; 3.5 kohm a unit at ss_cold with xgnd1
xvcm bot vcmg vcm vss sg13_lv_nmos w={units*0.6u} l=0.5u as={units*0.204p} ad={units*0.204p} ps={2*(units*0.6u+0.34u)} pd={2*(units*0.6u+0.34u)} ; L=0.5u: Vth 0.37 V, 16 kohm a unit at 0.5 V, ss_cold
.ends dac_switch

.subckt dac_half top lsb park_m4 park_m3 park_m2 park_m1 park_m0 park_l3 park_l2 park_l1 park_l0 park_d
+ up_m4 up_m3 up_m2 up_m1 up_m0 up_l3 up_l2 up_l1 up_l0 up_d lrst shrt btrim2 btrim1 btrim0 vrefp vcm vdd vss

* MSB array, 16C to C
xcm4_1 top bm4 cap_cmim w=4u l=4u ; unit C, 24.6 fF, kT/C and matching for 10 bits
xcm4_2 top bm4 cap_cmim w=4u l=4u
xcm4_3 top bm4 cap_cmim w=4u l=4u
xcm4_4 top bm4 cap_cmim w=4u l=4u
xcm4_5 top bm4 cap_cmim w=4u l=4u
xcm4_6 top bm4 cap_cmim w=4u l=4u
xcm4_7 top bm4 cap_cmim w=4u l=4u
xcm4_8 top bm4 cap_cmim w=4u l=4u
xcm4_9 top bm4 cap_cmim w=4u l=4u
xcm4_10 top bm4 cap_cmim w=4u l=4u
xcm4_11 top bm4 cap_cmim w=4u l=4u
xcm4_12 top bm4 cap_cmim w=4u l=4u
xcm4_13 top bm4 cap_cmim w=4u l=4u
xcm4_14 top bm4 cap_cmim w=4u l=4u
xcm4_15 top bm4 cap_cmim w=4u l=4u
xcm4_16 top bm4 cap_cmim w=4u l=4u
xcm3_1 top bm3 cap_cmim w=4u l=4u
xcm3_2 top bm3 cap_cmim w=4u l=4u
xcm3_3 top bm3 cap_cmim w=4u l=4u
xcm3_4 top bm3 cap_cmim w=4u l=4u
xcm3_5 top bm3 cap_cmim w=4u l=4u
xcm3_6 top bm3 cap_cmim w=4u l=4u
xcm3_7 top bm3 cap_cmim w=4u l=4u
xcm3_8 top bm3 cap_cmim w=4u l=4u
xcm2_1 top bm2 cap_cmim w=4u l=4u
xcm2_2 top bm2 cap_cmim w=4u l=4u
xcm2_3 top bm2 cap_cmim w=4u l=4u
xcm2_4 top bm2 cap_cmim w=4u l=4u
xcm1_1 top bm1 cap_cmim w=4u l=4u
xcm1_2 top bm1 cap_cmim w=4u l=4u
xcm0_1 top bm0 cap_cmim w=4u l=4u

* LSB array, 8C to C and the dummy
xcl3_1 lsb bl3 cap_cmim w=4u l=4u
xcl3_2 lsb bl3 cap_cmim w=4u l=4u
xcl3_3 lsb bl3 cap_cmim w=4u l=4u
xcl3_4 lsb bl3 cap_cmim w=4u l=4u
xcl3_5 lsb bl3 cap_cmim w=4u l=4u
xcl3_6 lsb bl3 cap_cmim w=4u l=4u
xcl3_7 lsb bl3 cap_cmim w=4u l=4u
xcl3_8 lsb bl3 cap_cmim w=4u l=4u
xcl2_1 lsb bl2 cap_cmim w=4u l=4u
xcl2_2 lsb bl2 cap_cmim w=4u l=4u
xcl2_3 lsb bl2 cap_cmim w=4u l=4u
xcl2_4 lsb bl2 cap_cmim w=4u l=4u
xcl1_1 lsb bl1 cap_cmim w=4u l=4u
xcl1_2 lsb bl1 cap_cmim w=4u l=4u
xcl0_1 lsb bl0 cap_cmim w=4u l=4u
xcd_1 lsb bd cap_cmim w=4u l=4u

* bridge, top plate on the LSB node
* The bridge is sized for the middle trim code, (16C + Cp,L + 1.75C)/15, so
* its bottom-plate parasitic lands on the MSB top plate where it only
* changes the gain.
* The floating trim plates couple to the LSB plates, so the trim steps are
* uneven (0.75 LSB between codes 3 and 4) and a line fitted over the 8 codes
* lands about 0.2 code above the best one. The bridge is drawn 0.35 fF smaller
* than the middle-code size, which moved the bridge error by +0.27 LSB in the
* AC run of the extraction and puts the best code, 3, under the fitted crossing.
xcb lsb top cap_cmim w=4.35u l=4.35u ; 29.1 fF, 1.18 C

* bridge trim, shunt capacitors on the LSB node
xct0 lsb bt0 cap_cmim w=2.81u l=2.81u ; 0.5 C, 12.3 fF, lowers the LSB weight by about 0.43 LSB
xct1_1 lsb bt1 cap_cmim w=4u l=4u
xct2_1 lsb bt2 cap_cmim w=4u l=4u
xct2_2 lsb bt2 cap_cmim w=4u l=4u
xst0 bt0 btrim0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static, size sets only the off junction on bt0
xst1 bt1 btrim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static
xst2 bt2 btrim2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static

* bottom-plate switches
xsm4 bm4 park_m4 up_m4 vrefp vcm vdd vss dac_switch units=16 drive=2
xsm3 bm3 park_m3 up_m3 vrefp vcm vdd vss dac_switch units=8 drive=2
xsm2 bm2 park_m2 up_m2 vrefp vcm vdd vss dac_switch units=4
xsm1 bm1 park_m1 up_m1 vrefp vcm vdd vss dac_switch units=2
xsm0 bm0 park_m0 up_m0 vrefp vcm vdd vss dac_switch units=1
xsl3 bl3 park_l3 up_l3 vrefp vcm vdd vss dac_switch units=8 drive=2
xsl2 bl2 park_l2 up_l2 vrefp vcm vdd vss dac_switch units=4
xsl1 bl1 park_l1 up_l1 vrefp vcm vdd vss dac_switch units=2
xsl0 bl0 park_l0 up_l0 vrefp vcm vdd vss dac_switch units=1
xsd bd park_d up_d vrefp vcm vdd vss dac_switch units=1

* LSB reset and top-plate short
xlrst lsb lrst vcm vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 5 kohm at ss_cold, 2.3 ns on the 0.45 pF LSB node
xshrt top shrt vcm vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2.5 kohm at ss_cold, 2 ns on the top plate

.ends dac_half
