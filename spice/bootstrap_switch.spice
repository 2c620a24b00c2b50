* Bootstrapped sampling switch

.subckt bootstrap_switch vin vout smp vdd vss

* Buffer the sample clock
xmp_in0 smp_n smp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small load on the sequencer
xmn_in0 smp_n smp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small load on the sequencer
xmp_in1 smp_buf smp_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; balanced edges
xmn_in1 smp_buf smp_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; balanced edges

* Start tracking once the late hold phase is low
xmp_track0 track_stack smp_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked, twice the inverter width
xmp_track1 track_raw hold_late track_stack vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked, twice the inverter width
xmn_track0 track_raw smp_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum pull-down
xmn_track1 track_raw hold_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum pull-down

* Drive the track phase
xmp_track2 track_n track_raw vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; light gate load
xmn_track2 track_n track_raw vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; light gate load
xmp_track3 track track_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives two small gates
xmn_track3 track track_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives two small gates

* Delay the track phase
xmp_track4 track_late_n track vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, delay only
xmn_track4 track_late_n track vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, delay only
xmp_track5 track_late track_late_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, delay only
xmn_track5 track_late track_late_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, delay only

* Start holding once the late track phase is low
xmp_hold0 hold_stack smp_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked, twice the inverter width
xmp_hold1 hold_raw track_late hold_stack vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked, twice the inverter width
xmn_hold0 hold_raw smp_buf vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum pull-down
xmn_hold1 hold_raw track_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum pull-down

* Drive the hold phase
xmp_hold2 hold_n hold_raw vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; sized for the next stage
xmn_hold2 hold_n hold_raw vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; sized for the next stage
xmp_hold3 hold hold_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fast rise sets the sampling edge
xmn_hold3 hold hold_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the pull-up

* Delay the hold phase
xmp_hold4 hold_late_n hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, delay only
xmn_hold4 hold_late_n hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, delay only
xmp_hold5 hold_late hold_late_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, delay only
xmn_hold5 hold_late hold_late_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, delay only

* Release the capacitor bottom after the late track phase rises
* Keep the bottom plate grounded until the boosted gate has charged, otherwise the floating capacitor drags it below ground.
* The gate reads smp to tell the two non-overlap gaps apart, so it stays static and the plate swing cannot kick it.
xmp_bottom0 bottom hold_late_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one small gate to drive
xmp_bottom1 bottom_pull track_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, holds through the gap
xmp_bottom2 bottom smp_n bottom_pull vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, holds through the gap
xmn_bottom0 bottom hold_late_n bottom_stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, slows the release
xmn_bottom1 bottom_stack track_late vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, slows the release
xmn_bottom2 bottom_stack smp_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, slows the release

* Recharge the bootstrap capacitor during hold
xcap_boost cap_top cap_bottom cap_cmim w=18u l=18u ; 490 fF, boost reaches 95% of vdd
xmn_reset cap_bottom bottom vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; absorbs the gate charging surge
xmp_refill cap_top boost vdd cap_top sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; whole hold to refill

* Lift the switch gate during track
* Keep the input follower weak so the gate lifts slowly enough for the top plate to stay within vdd of it.
xmp_lift boost lift_gate cap_top cap_top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate charges in about 100 ps
xmn_follow vin boost cap_bottom vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; current-limited lift
xmn_kick lift_gate track cap_bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; starts the lift
xmn_latch lift_gate boost cap_bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; only holds a small gate
xmp_park lift_gate hold_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; only holds a small gate

* Discharge the switch gate during hold
* Park the tail at vdd while tracking, because a floating tail would leave vin plus a threshold across the cascode.
xmn_cascode boost vdd tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide, small drop at the sampling edge
xmn_pull tail hold vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; narrow, limits the cascode drain swing
xmp_tail tail track_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; only holds a small node

* Sample the input
xmn_switch vout boost vin vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; 226 ohm at ss_cold against 0.18 LSB leakage at ff_hot

.ends bootstrap_switch
