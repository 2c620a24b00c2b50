* Supply of the input switches

* The input switches run from vsw, which follows vdd up to 1.14 times vrefp and
* is held there by a shunt, so that at a 1.32 V supply no node of a switch
* rises far enough above its local rail to put more than 1.32 V across a device.
* A clamp of diode-connected NMOS did this at ff_hot but not where the
* thresholds are high; the set point here comes from vrefp at every corner.

.subckt switch_supply_rail vdd vsw vss

* feed the rail
xfeed vdd vsw vss rppd w=0.5u l=19u b=0 ; 10 kohm, 30 mV drop at 1.08 V with both switches and the divider, 15 uA at 1.32 V
xdecap vsw vss cap_cmim w=26u l=26u ; 1 pF, carries the switches' refill pulses
.ends switch_supply_rail

.subckt switch_supply_taps vsw vrefp fb ref_in vss

* divide the rail, 3 to 5 units, so that fb meets the reference tap at vsw = 1.14 V
xfb_top1 vsw fb2 vss rhigh w=0.5u l=52u b=0 ; 150 kohm unit, 1 uA at 1.2 V
xfb_top2 fb2 fb1 vss rhigh w=0.5u l=52u b=0 ; same unit, the ratio tracks over corners
xfb_top3 fb1 fb vss rhigh w=0.5u l=52u b=0
xfb_bot1 fb fb_b1 vss rhigh w=0.5u l=52u b=0
xfb_bot2 fb_b1 fb_b2 vss rhigh w=0.5u l=52u b=0
xfb_bot3 fb_b2 fb_b3 vss rhigh w=0.5u l=52u b=0
xfb_bot4 fb_b3 fb_b4 vss rhigh w=0.5u l=52u b=0
xfb_bot5 fb_b4 vss vss rhigh w=0.5u l=52u b=0

* divide vrefp, 2 to 5 units, to 0.714 V
* At 1.0 V the pair's tail rose so high at ff_hot that its mirror had no room
* left at a 1.08 V supply. The set point of 1.14 V leaves the edges of the
* switch logic 0.13 V of overshoot at ss.
xref_top1 vrefp ref_t1 vss rhigh w=0.5u l=86u b=0 ; 250 kohm unit, 0.57 uA from vrefp
xref_top2 ref_t1 ref_in vss rhigh w=0.5u l=86u b=0 ; same unit, the ratio tracks over corners
xref_bot1 ref_in ref_b1 vss rhigh w=0.5u l=86u b=0
xref_bot2 ref_b1 ref_b2 vss rhigh w=0.5u l=86u b=0
xref_bot3 ref_b2 ref_b3 vss rhigh w=0.5u l=86u b=0
xref_bot4 ref_b3 ref_b4 vss rhigh w=0.5u l=86u b=0
xref_bot5 ref_b4 vss vss rhigh w=0.5u l=86u b=0
.ends switch_supply_taps

.subckt switch_supply_shunt fb ref_in vsw vdd vss

* compare the two taps
* Below the set point xref takes the tail, the mirror lifts sense to vdd and the
* shunt is off. Above it xsense takes the tail and pulls the shunt gate down.
* The comparator runs from vdd, so that its current does not pass the feed.
xsense sense fb tail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.88p ad=1.52p ps=17.44u pd=8.76u ; W/L=8 keeps Vgs low, 8 um2 for about 1.5 mV of offset
xref mirror ref_in tail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.88p ad=1.52p ps=17.44u pd=8.76u ; W/L=8 keeps Vgs low, 8 um2 for about 1.5 mV of offset
xtail tail vss vss rhigh w=0.5u l=35u b=0 ; 100 kohm, 3.7 to 5.3 uA over the corners, slews the shunt gate at about 20 V/us
xmirror_in mirror mirror vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long for output resistance
xmirror_out sense mirror vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long for output resistance

* shunt the excess current
xshunt vss sense vsw vsw sg13_lv_pmos w=10u l=0.13u ng=2 as=3.6p ad=1.9p ps=21.44u pd=10.76u ; wide, sinks 10 uA with its gate above the tail at ss_cold
xcomp sense zero cap_cmim w=12u l=12u ; 210 fF, dominant pole; sense starts at 0 V, so the shunt holds vsw down until the comparator takes over
xzero zero vss vss rhigh w=0.5u l=33u b=0 ; 95 kohm, a zero near 8 MHz, below the pole of vsw
.ends switch_supply_shunt

.subckt switch_supply vrefp vdd vsw vss
xrail vdd vsw vss switch_supply_rail
xtaps vsw vrefp fb ref_in vss switch_supply_taps
xshunt fb ref_in vsw vdd vss switch_supply_shunt
.ends switch_supply
