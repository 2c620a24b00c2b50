* VCM buffer

.subckt vcm_amp inp inm ibias out vdd vss

* mirror the bias current
* The 2 uA bias charges the gates of all three devices. With L=8u they held
* 6.7 pF, and VCM still lagged its tap 450 ns after a 100 ns supply ramp at
* ss_cold. L=4u quarters that.
xbias ibias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; takes the 2 uA bias, L=4u keeps the bias node near 2.3 pF (estimate from the gate areas, with the 8u sink)
xtail tail ibias vss vss sg13_lv_nmos w=48u l=4u ng=12 as=10.08p ad=9.12p ps=61.04u pd=52.56u ; 12x, 60 mV over Vdsat at ss_cold
xsink out ibias vss vss sg13_lv_nmos w=14u l=8u ng=4 as=3.01p ad=3.01p ps=19.72u pd=19.72u ; L=8u lowers the gds that sets the loop gain; W=14u, not 16u, because the longer channel's lower threshold drew more current and gave -3.2 mV DC error

* compare inp with the output
* The pair is kept narrow, because a wider pair couples more of the tail swing
* into the 1 pF tap and pulls the first-stage pole down.
xinm diode inm tail vss sg13_lv_nmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; L=2u: Vth 0.30 V at ss_cold, 48 um2 for offset
xinp first inp tail vss sg13_lv_nmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; L=2u: Vth 0.30 V at ss_cold, 48 um2 for offset

* load the pair
* The shunt diode takes a tenth of the first-stage current. It sets the gain
* near 9 by a width ratio that tracks over corners, where the output
* resistance of the long pair alone would give about 30 and move with temperature.
xload diode diode vdd vdd sg13_lv_pmos w=15u l=1u ng=20 as=3.075p ad=2.85p ps=24.7u pd=22.6u ; 20 fingers, matches mirror plus shunt
xmirror first diode vdd vdd sg13_lv_pmos w=13.5u l=1u ng=18 as=2.79p ad=2.565p ps=22.44u pd=20.34u ; 18 of the 20 load fingers
xshunt first first vdd vdd sg13_lv_pmos w=1.5u l=1u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u ; 2 of the 20 load fingers

* drive the output
xdrive out first vdd vdd sg13_lv_pmos w=5.25u l=1u ng=7 as=1.11p ad=1.11p ps=8.96u pd=8.96u ; load current density at 4.3 uA, no systematic offset

* sink the return kick
* xcb copies the first-stage rise onto xboost, which sinks the kick of the
* VCM branches at the end of a conversion far faster than the class A sink.
* At rest xrb holds the boost gate at the bias voltage, where the short
* channel keeps xboost below 0.2 uA.
xboost out boost vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum L for a high threshold, W=1u limits its gds at ff_hot
xcb first boost cap_cmim w=10u l=10u ; 150 fF, passes over 80% of the first-stage swing to the boost gate
xrb boost ibias vss rhigh w=0.5u l=310u b=0 ; 0.9 Mohm, 140 ns with xcb, holds over the kick and settles after start-up

* compensate
* The decoupling capacitor sets the dominant pole, so Cc only loads the
* first-stage node. Keep it small and let Rz hide it above 20 MHz.
xcc first zero cap_cmim w=4u l=4u ; 25 fF
xrz zero out vss rppd w=0.5u l=600u b=0 ; 310 kohm, zero near the 20 MHz first-stage pole
.ends vcm_amp

.subckt vcm_divider vrefp half vss

* divide the reference
xtop1 vrefp top2 vss rppd w=1u l=96u b=0 ; 25 kohm units, 5 uA from vrefp
xtop2 top2 top3 vss rppd w=1u l=96u b=0
xtop3 top3 top4 vss rppd w=1u l=96u b=0
xtop4 top4 half vss rppd w=1u l=96u b=0
xbottom1 half bottom2 vss rppd w=1u l=96u b=0
xbottom2 bottom2 bottom3 vss rppd w=1u l=96u b=0
xbottom3 bottom3 bottom4 vss rppd w=1u l=96u b=0
xbottom4 bottom4 vss vss rppd w=1u l=96u b=0

* filter the tap
* Without it the tail swing reaches inp through the pair's gate capacitance
* and the 50 kohm tap, a pole near 20 MHz. It also keeps reference kicks off inp.
xfilter half vss cap_cmim w=26u l=26u ; 1 pF, 50 ns with the divider
.ends vcm_divider

.subckt vcm_decap vcm vss
xdecap1 vcm vss cap_cmim w=41u l=41u ; four 2.5 pF plates, 10 pF sets the dominant pole
xdecap2 vcm vss cap_cmim w=41u l=41u
xdecap3 vcm vss cap_cmim w=41u l=41u
xdecap4 vcm vss cap_cmim w=41u l=41u
.ends vcm_decap

.subckt vcm_buffer vrefp ibias vcm vdd vss
xdivider vrefp half vss vcm_divider
xamp half vcm ibias vcm vdd vss vcm_amp
xdecap vcm vss vcm_decap
.ends vcm_buffer
