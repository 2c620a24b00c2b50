* Bootstrapped sampling switch

.subckt bootstrap_switch vin vout smp vdd vss

* Decouple the supply
* vdd is the rail of the switch supply block, which holds it at 1.2 V or less,
* so that the edge overshoot of internal nodes stays below 1.32 V across any two terminals.
xcap_supply vdd vss cap_cmim w=26u l=26u ; 1 pF, carries the refill of the bootstrap capacitor

* Scale the sample clock
* Divide smp before any gate, because a full 1.32 V gate against an undershooting drain exceeds the limit.
xres_smp smp smp_scaled vss rhigh w=0.5u l=10u ; 30 kohm
xres_smp_ground smp_scaled vss vss rhigh w=0.5u l=74u ; 220 kohm, 0.88 of smp

* Buffer the sample clock
xmp_in smp_n smp_scaled vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; light load on the divider
xmn_in smp_n smp_scaled vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; light load on the divider

* Raise the kick first and drop it last
xmp_kick0 kick_stack smp_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked, twice the inverter width
xmp_kick1 kick_n hold_late kick_stack vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked, twice the inverter width
xmn_kick0 kick_n smp_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum pull-down
xmn_kick1 kick_n hold_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum pull-down
xmp_kick2 kick kick_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fast rise sets the sampling edge
xmn_kick2 kick kick_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fast fall flips the latch into track

* Invert the kick for the drop capacitor
xmp_drop drop kick vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the drop capacitor
xmn_drop drop kick vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the drop capacitor

* Delay the kick
xmp_kick3 kick_late_n kick vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, delay only
xmn_kick3 kick_late_n kick vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, delay only
xmp_kick4 kick_late kick_late_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the reset gate
xmn_kick4 kick_late kick_late_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the reset gate

* Hold once the late kick is high, release first
xmp_hold0 hold_n smp_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; releases the hold at once
xmp_hold1 hold_n kick_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; releases the hold at once
xmn_hold0 hold_n kick_late hold_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; stacked, twice the inverter width
xmn_hold1 hold_stack smp_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; stacked, twice the inverter width
xmp_hold2 hold hold_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the delay capacitor
xmn_hold2 hold hold_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the delay capacitor

* Delay the hold until the capacitor has come down
* Load short-channel inverters with capacitors for the delay, because long-channel ones kick their outputs 0.2 V past the rails.
xmp_hold3 hold_delay_n hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; balanced edges
xmn_hold3 hold_delay_n hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; balanced edges
xcap_delay0 hold_delay_n vss cap_cmim w=4.5u l=4.5u ; 30 fF, about 100 ps
xmp_hold4 hold_delay hold_delay_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; balanced edges
xmn_hold4 hold_delay hold_delay_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; balanced edges
xcap_delay1 hold_delay vss cap_cmim w=4.5u l=4.5u ; 30 fF, about 100 ps
xmp_hold5 hold_late_n hold_delay vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; balanced edges
xmn_hold5 hold_late_n hold_delay vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; balanced edges
xmp_hold6 hold_late hold_late_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one gate
xmn_hold6 hold_late hold_late_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, one gate

* Recharge the bootstrap capacitor during hold
* Pull the capacitor bottom down slowly. The kick capacitor holds the latch input up, and a fast
* drop of the top plate would leave that input more than 1.32 V above the switch gate.
xcap_boost cap_top cap_bottom cap_cmim w=18u l=18u ; 490 fF, boost reaches 95% of the supply
xmn_reset cap_bottom kick_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, the latch input follows the top plate down
xmp_refill cap_top boost vdd cap_top sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; whole hold to refill

* Latch the switch gate across the capacitor
* Every latch device sits between the capacitor plates and sees no more than their difference.
* The kick and drop capacitors flip it both ways, so no device ties a boosted node to ground.
xmp_lift boost lift_gate cap_top cap_top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate charges in about 100 ps
xmn_short boost lift_gate cap_bottom cap_bottom sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strong, sets the sampling edge
xmp_park lift_gate boost cap_top cap_top sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; brings the latch input down with the top plate
xmn_latch lift_gate boost cap_bottom cap_bottom sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, the kick must overcome it
xcap_drop drop boost cap_cmim w=3.6u l=3.6u ; 20 fF, costs 4% of the boost
xcap_kick kick lift_gate cap_cmim w=4.8u l=4.8u ; 35 fF, moves the latch input by 0.75 of the supply

* Keep the latch in hold while holding
* This sets the state after power-up, when the latch may start either way.
xmp_rest lift_gate hold_late_n vdd cap_top sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, only the start-up state

* Follow the input during track
* Keep the input follower weak so the gate lifts slowly enough for the top plate to stay within the supply of it.
xmn_follow vin boost cap_bottom cap_bottom sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; current-limited lift

* Sample the input
xmn_switch vout boost vin cap_bottom sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; on-resistance at ss_cold against leakage at ff_hot

* Isolate the floating p-well
* Tie the deep n-well to the supply, which stays above the capacitor bottom, so the well
* diode is never forward biased. The kit's model of it has no series resistance above 1.1 V.
xiso_switch cap_bottom vdd vss isolbox w=9u l=7u ; holds the switch, follower, short and latch

.ends bootstrap_switch
