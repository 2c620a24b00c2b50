Bootstrap switch sampling bench

* ramp the supplies from 0 V
* The tone switches and their switch supplies have a supply of their own, so that
* its current gives their power.
vsupply vdd_source 0 pwl(0 0 10n {vdd})
rsupply vdd_source vdd 10
csupply vdd 0 100p
vsupply_sine vdd_sine_source 0 pwl(0 0 10n {vdd})
rsupply_sine vdd_sine_source vdd_sine 10
csupply_sine vdd_sine 0 100p

* feed every two switches from a switch supply, as in the converter
* The reference ramps with the supplies.
vreference vrefp_source 0 pwl(0 0 10n {vrefp})
rreference vrefp_source vrefp 10
creference vrefp 0 100p
xsupply_a vrefp vdd vsw_a 0 switch_supply
xsupply_b vrefp vdd vsw_b 0 switch_supply
xsupply_c vrefp vdd vsw_c 0 switch_supply
xsupply_d vrefp vdd vsw_d 0 switch_supply
xsupply_e vrefp vdd_sine vsw_e 0 switch_supply
xsupply_f vrefp vdd_sine vsw_f 0 switch_supply
xsupply_g vrefp vdd_sine vsw_g 0 switch_supply
xsupply_h vrefp vdd_sine vsw_h 0 switch_supply

* clock the switches every 200 ns
* smp is high for 1.5 clock cycles and falls at 43.1 ns plus a multiple of 200 ns.
vsmp smp_source 0 pulse(0 {vdd} 20n 100p 100p 23n 200n)
rsmp smp_source smp 50
csmp smp 0 20f

* track each extreme after the opposite one
* Frame 0 presets the top plate at the far end of 0 to 1 V, frame 1 tracks the
* level under test, and 4 ns after its sampling edge the input steps across the
* range to show the feedthrough.
vsource_low source_low 0 pwl(0 0 10n 1.0 120n 1.0 121n 0.1 247n 0.1 248n 0.9)
rsource_low source_low pin_low 50
xcpin_low pin_low 0 cap_cmim w=57.74u l=57.74u
xcdac_low out_low 0 cap_cmim w=23.09u l=23.09u
ccomparator_low out_low 0 30f
xsw_low pin_low out_low smp vsw_a 0 bootstrap_switch

vsource_high source_high 0 pwl(0 0 120n 0 121n 0.9 247n 0.9 248n 0.1)
rsource_high source_high pin_high 50
xcpin_high pin_high 0 cap_cmim w=57.74u l=57.74u
xcdac_high out_high 0 cap_cmim w=23.09u l=23.09u
ccomparator_high out_high 0 30f
xsw_high pin_high out_high smp vsw_a 0 bootstrap_switch

* track mid range from both ends
vsource_mid_up source_mid_up 0 pwl(0 0 120n 0 121n 0.5)
rsource_mid_up source_mid_up pin_mid_up 50
xcpin_mid_up pin_mid_up 0 cap_cmim w=57.74u l=57.74u
xcdac_mid_up out_mid_up 0 cap_cmim w=23.09u l=23.09u
ccomparator_mid_up out_mid_up 0 30f
xsw_mid_up pin_mid_up out_mid_up smp vsw_b 0 bootstrap_switch

vsource_mid_down source_mid_down 0 pwl(0 0 10n 1.0 120n 1.0 121n 0.5)
rsource_mid_down source_mid_down pin_mid_down 50
xcpin_mid_down pin_mid_down 0 cap_cmim w=57.74u l=57.74u
xcdac_mid_down out_mid_down 0 cap_cmim w=23.09u l=23.09u
ccomparator_mid_down out_mid_down 0 30f
xsw_mid_down pin_mid_down out_mid_down smp vsw_b 0 bootstrap_switch

* pull a test current through the closed switch in frame 1
vsource_r1 source_r1 0 pwl(0 0 10n 0.1)
rsource_r1 source_r1 pin_r1 50
xcpin_r1 pin_r1 0 cap_cmim w=57.74u l=57.74u
xcdac_r1 out_r1 0 cap_cmim w=23.09u l=23.09u
iload_r1 out_r1 0 pwl(0 0 224n 0 225n 20u 242n 20u 242.5n 0)
xsw_r1 pin_r1 out_r1 smp vsw_c 0 bootstrap_switch

vsource_r5 source_r5 0 pwl(0 0 10n 0.5)
rsource_r5 source_r5 pin_r5 50
xcpin_r5 pin_r5 0 cap_cmim w=57.74u l=57.74u
xcdac_r5 out_r5 0 cap_cmim w=23.09u l=23.09u
iload_r5 out_r5 0 pwl(0 0 224n 0 225n 20u 242n 20u 242.5n 0)
xsw_r5 pin_r5 out_r5 smp vsw_c 0 bootstrap_switch

vsource_r9 source_r9 0 pwl(0 0 10n 0.9)
rsource_r9 source_r9 pin_r9 50
xcpin_r9 pin_r9 0 cap_cmim w=57.74u l=57.74u
xcdac_r9 out_r9 0 cap_cmim w=23.09u l=23.09u
iload_r9 out_r9 0 pwl(0 0 224n 0 225n 20u 242n 20u 242.5n 0)
xsw_r9 pin_r9 out_r9 smp vsw_d 0 bootstrap_switch

* sample the converter's test tone in frames 1 to 4 on eight switches
* Switch j takes conversions 4j to 4j + 3 of a 32-conversion record, so its
* tone leads by 1.875j - 0.4921875 cycles. The PWL in series cancels the tone
* at time 0 and fades out with the supply ramp.
vtone_0 source_tone0 start_tone0 sin(0.5 0.4 2.34375meg 0 0 182.812)
vstart_0 start_tone0 0 pwl(0 -0.480373 10n 0)
rsource_tone0 source_tone0 pin_tone0 50
xcpin_tone0 pin_tone0 0 cap_cmim w=57.74u l=57.74u
xcdac_tone0 out_tone0 0 cap_cmim w=23.09u l=23.09u
ccomparator_tone0 out_tone0 0 30f
xsw_tone0 pin_tone0 out_tone0 smp vsw_e 0 bootstrap_switch

vtone_1 source_tone1 start_tone1 sin(0.5 0.4 2.34375meg 0 0 137.812)
vstart_1 start_tone1 0 pwl(0 -0.768624 10n 0)
rsource_tone1 source_tone1 pin_tone1 50
xcpin_tone1 pin_tone1 0 cap_cmim w=57.74u l=57.74u
xcdac_tone1 out_tone1 0 cap_cmim w=23.09u l=23.09u
ccomparator_tone1 out_tone1 0 30f
xsw_tone1 pin_tone1 out_tone1 smp vsw_e 0 bootstrap_switch

vtone_2 source_tone2 start_tone2 sin(0.5 0.4 2.34375meg 0 0 92.8125)
vstart_2 start_tone2 0 pwl(0 -0.899518 10n 0)
rsource_tone2 source_tone2 pin_tone2 50
xcpin_tone2 pin_tone2 0 cap_cmim w=57.74u l=57.74u
xcdac_tone2 out_tone2 0 cap_cmim w=23.09u l=23.09u
ccomparator_tone2 out_tone2 0 30f
xsw_tone2 pin_tone2 out_tone2 smp vsw_f 0 bootstrap_switch

vtone_3 source_tone3 start_tone3 sin(0.5 0.4 2.34375meg 0 0 47.8125)
vstart_3 start_tone3 0 pwl(0 -0.796380 10n 0)
rsource_tone3 source_tone3 pin_tone3 50
xcpin_tone3 pin_tone3 0 cap_cmim w=57.74u l=57.74u
xcdac_tone3 out_tone3 0 cap_cmim w=23.09u l=23.09u
ccomparator_tone3 out_tone3 0 30f
xsw_tone3 pin_tone3 out_tone3 smp vsw_f 0 bootstrap_switch

vtone_4 source_tone4 start_tone4 sin(0.5 0.4 2.34375meg 0 0 2.8125)
vstart_4 start_tone4 0 pwl(0 -0.519627 10n 0)
rsource_tone4 source_tone4 pin_tone4 50
xcpin_tone4 pin_tone4 0 cap_cmim w=57.74u l=57.74u
xcdac_tone4 out_tone4 0 cap_cmim w=23.09u l=23.09u
ccomparator_tone4 out_tone4 0 30f
xsw_tone4 pin_tone4 out_tone4 smp vsw_g 0 bootstrap_switch

vtone_5 source_tone5 start_tone5 sin(0.5 0.4 2.34375meg 0 0 317.812)
vstart_5 start_tone5 0 pwl(0 -0.231376 10n 0)
rsource_tone5 source_tone5 pin_tone5 50
xcpin_tone5 pin_tone5 0 cap_cmim w=57.74u l=57.74u
xcdac_tone5 out_tone5 0 cap_cmim w=23.09u l=23.09u
ccomparator_tone5 out_tone5 0 30f
xsw_tone5 pin_tone5 out_tone5 smp vsw_g 0 bootstrap_switch

vtone_6 source_tone6 start_tone6 sin(0.5 0.4 2.34375meg 0 0 272.812)
vstart_6 start_tone6 0 pwl(0 -0.100482 10n 0)
rsource_tone6 source_tone6 pin_tone6 50
xcpin_tone6 pin_tone6 0 cap_cmim w=57.74u l=57.74u
xcdac_tone6 out_tone6 0 cap_cmim w=23.09u l=23.09u
ccomparator_tone6 out_tone6 0 30f
xsw_tone6 pin_tone6 out_tone6 smp vsw_h 0 bootstrap_switch

vtone_7 source_tone7 start_tone7 sin(0.5 0.4 2.34375meg 0 0 227.812)
vstart_7 start_tone7 0 pwl(0 -0.203620 10n 0)
rsource_tone7 source_tone7 pin_tone7 50
xcpin_tone7 pin_tone7 0 cap_cmim w=57.74u l=57.74u
xcdac_tone7 out_tone7 0 cap_cmim w=23.09u l=23.09u
ccomparator_tone7 out_tone7 0 30f
xsw_tone7 pin_tone7 out_tone7 smp vsw_h 0 bootstrap_switch

.options method=gear reltol=1e-4

.control
save v(vdd) v(smp) v(vdd_sine) i(vsupply_sine) v(vsw_a)
save v(source_low) v(source_high) v(out_low) v(out_high) v(out_mid_up) v(out_mid_down)
save v(pin_r1) v(out_r1) v(pin_r5) v(out_r5) v(pin_r9) v(out_r9)
save v(out_tone0) v(out_tone1) v(out_tone2) v(out_tone3) v(out_tone4) v(out_tone5) v(out_tone6) v(out_tone7)
foreach case low high
  save v(pin_{$case})
  save v(xsw_{$case}.boost) v(xsw_{$case}.cap_bottom) v(xsw_{$case}.cap_top) v(xsw_{$case}.drop) v(xsw_{$case}.hold) v(xsw_{$case}.hold_delay)
  save v(xsw_{$case}.hold_delay_n) v(xsw_{$case}.hold_late) v(xsw_{$case}.hold_late_n) v(xsw_{$case}.hold_n) v(xsw_{$case}.hold_stack) v(xsw_{$case}.kick) v(xsw_{$case}.kick_late) v(xsw_{$case}.kick_late_n)
  save v(xsw_{$case}.kick_n) v(xsw_{$case}.kick_stack) v(xsw_{$case}.lift_gate) v(xsw_{$case}.smp_n) v(xsw_{$case}.smp_scaled)
end
tran 50p 851n

* find the worst voltage across any two terminals of a device
* Both preset edges and both measured edges reach every extreme of 0 to 1 V.
* The last line of each case takes the isolated well, its deep n-well and the substrate.
define larger(x, y) ((x) + (y) + abs((x) - (y)))/2
define across(d, g, s, b) larger(larger(larger(vecmax(abs(d - g)), vecmax(abs(d - s))), larger(vecmax(abs(d - b)), vecmax(abs(g - s)))), larger(vecmax(abs(g - b)), vecmax(abs(s - b))))
let stress = 0
foreach case low high
  let stress = larger(stress, across(v(xsw_{$case}.smp_n), v(xsw_{$case}.smp_scaled), v(vsw_a), v(vsw_a)))
  let stress = larger(stress, across(v(xsw_{$case}.smp_n), v(xsw_{$case}.smp_scaled), 0, 0))
  let stress = larger(stress, across(v(xsw_{$case}.kick_stack), v(xsw_{$case}.smp_n), v(vsw_a), v(vsw_a)))
  let stress = larger(stress, across(v(xsw_{$case}.kick_n), v(xsw_{$case}.hold_late), v(xsw_{$case}.kick_stack), v(vsw_a)))
  let stress = larger(stress, across(v(xsw_{$case}.kick_n), v(xsw_{$case}.smp_n), 0, 0))
  let stress = larger(stress, across(v(xsw_{$case}.kick_n), v(xsw_{$case}.hold_late), 0, 0))
  let stress = larger(stress, across(v(xsw_{$case}.kick), v(xsw_{$case}.kick_n), v(vsw_a), v(vsw_a)))
  let stress = larger(stress, across(v(xsw_{$case}.kick), v(xsw_{$case}.kick_n), 0, 0))
  let stress = larger(stress, across(v(xsw_{$case}.drop), v(xsw_{$case}.kick), v(vsw_a), v(vsw_a)))
  let stress = larger(stress, across(v(xsw_{$case}.drop), v(xsw_{$case}.kick), 0, 0))
  let stress = larger(stress, across(v(xsw_{$case}.kick_late_n), v(xsw_{$case}.kick), v(vsw_a), v(vsw_a)))
  let stress = larger(stress, across(v(xsw_{$case}.kick_late_n), v(xsw_{$case}.kick), 0, 0))
  let stress = larger(stress, across(v(xsw_{$case}.kick_late), v(xsw_{$case}.kick_late_n), v(vsw_a), v(vsw_a)))
  let stress = larger(stress, across(v(xsw_{$case}.kick_late), v(xsw_{$case}.kick_late_n), 0, 0))
  let stress = larger(stress, across(v(xsw_{$case}.hold_n), v(xsw_{$case}.smp_n), v(vsw_a), v(vsw_a)))
  let stress = larger(stress, across(v(xsw_{$case}.hold_n), v(xsw_{$case}.kick_late), v(vsw_a), v(vsw_a)))
  let stress = larger(stress, across(v(xsw_{$case}.hold_n), v(xsw_{$case}.kick_late), v(xsw_{$case}.hold_stack), 0))
  let stress = larger(stress, across(v(xsw_{$case}.hold_stack), v(xsw_{$case}.smp_n), 0, 0))
  let stress = larger(stress, across(v(xsw_{$case}.hold), v(xsw_{$case}.hold_n), v(vsw_a), v(vsw_a)))
  let stress = larger(stress, across(v(xsw_{$case}.hold), v(xsw_{$case}.hold_n), 0, 0))
  let stress = larger(stress, across(v(xsw_{$case}.hold_delay_n), v(xsw_{$case}.hold), v(vsw_a), v(vsw_a)))
  let stress = larger(stress, across(v(xsw_{$case}.hold_delay_n), v(xsw_{$case}.hold), 0, 0))
  let stress = larger(stress, across(v(xsw_{$case}.hold_delay), v(xsw_{$case}.hold_delay_n), v(vsw_a), v(vsw_a)))
  let stress = larger(stress, across(v(xsw_{$case}.hold_delay), v(xsw_{$case}.hold_delay_n), 0, 0))
  let stress = larger(stress, across(v(xsw_{$case}.hold_late_n), v(xsw_{$case}.hold_delay), v(vsw_a), v(vsw_a)))
  let stress = larger(stress, across(v(xsw_{$case}.hold_late_n), v(xsw_{$case}.hold_delay), 0, 0))
  let stress = larger(stress, across(v(xsw_{$case}.hold_late), v(xsw_{$case}.hold_late_n), v(vsw_a), v(vsw_a)))
  let stress = larger(stress, across(v(xsw_{$case}.hold_late), v(xsw_{$case}.hold_late_n), 0, 0))
  let stress = larger(stress, across(v(xsw_{$case}.cap_bottom), v(xsw_{$case}.kick_late), 0, 0))
  let stress = larger(stress, across(v(xsw_{$case}.cap_top), v(xsw_{$case}.boost), v(vsw_a), v(xsw_{$case}.cap_top)))
  let stress = larger(stress, across(v(xsw_{$case}.boost), v(xsw_{$case}.lift_gate), v(xsw_{$case}.cap_top), v(xsw_{$case}.cap_top)))
  let stress = larger(stress, across(v(xsw_{$case}.boost), v(xsw_{$case}.lift_gate), v(xsw_{$case}.cap_bottom), v(xsw_{$case}.cap_bottom)))
  let stress = larger(stress, across(v(xsw_{$case}.lift_gate), v(xsw_{$case}.boost), v(xsw_{$case}.cap_top), v(xsw_{$case}.cap_top)))
  let stress = larger(stress, across(v(xsw_{$case}.lift_gate), v(xsw_{$case}.boost), v(xsw_{$case}.cap_bottom), v(xsw_{$case}.cap_bottom)))
  let stress = larger(stress, across(v(xsw_{$case}.lift_gate), v(xsw_{$case}.hold_late_n), v(vsw_a), v(xsw_{$case}.cap_top)))
  let stress = larger(stress, across(v(pin_{$case}), v(xsw_{$case}.boost), v(xsw_{$case}.cap_bottom), v(xsw_{$case}.cap_bottom)))
  let stress = larger(stress, across(v(out_{$case}), v(xsw_{$case}.boost), v(pin_{$case}), v(xsw_{$case}.cap_bottom)))
  let stress = larger(stress, across(v(xsw_{$case}.cap_bottom), v(vsw_a), 0, 0))
end
echo "stress_max_v = $&stress"

let energy = integ(v(vdd_sine)*i(vsupply_sine))
linearize v(source_low) v(source_high) v(out_low) v(out_high) v(out_mid_up) v(out_mid_down) v(pin_r1) v(out_r1) v(pin_r5) v(out_r5) v(pin_r9) v(out_r9) v(out_tone0) v(out_tone1) v(out_tone2) v(out_tone3) v(out_tone4) v(out_tone5) v(out_tone6) v(out_tone7) energy

* pick grid points for the track end, the settled hold and the hold end
let lsb = 2/1024
let step = 50p
let index_track = 243.1n/step
let index_injection = 246n/step
let index_moved = 250n/step
let index_end = 419.9n/step
let index_ron = 241.5n/step

* find the on-resistance while tracking
let ron1 = (v(pin_r1)[index_ron] - v(out_r1)[index_ron])/20u
let ron5 = (v(pin_r5)[index_ron] - v(out_r5)[index_ron])/20u
let ron9 = (v(pin_r9)[index_ron] - v(out_r9)[index_ron])/20u
let ron_max = ron1
if ron5 > ron_max
  let ron_max = ron5
end
if ron9 > ron_max
  let ron_max = ron9
end

* compare each settled top plate with its source
let error_low = abs(v(out_low)[index_track] - 0.1)
let error_high = abs(v(out_high)[index_track] - 0.9)
let error_mid_up = abs(v(out_mid_up)[index_track] - 0.5)
let error_mid_down = abs(v(out_mid_down)[index_track] - 0.5)
let track_error = error_low
if error_high > track_error
  let track_error = error_high
end
if error_mid_up > track_error
  let track_error = error_mid_up
end
if error_mid_down > track_error
  let track_error = error_mid_down
end
let track_error_in_lsb = track_error/lsb

* take the injection step at each input level
let injection_low = 1e3*(v(out_low)[index_injection] - v(out_low)[index_track])
let injection_mid = 1e3*(v(out_mid_up)[index_injection] - v(out_mid_up)[index_track])
let injection_high = 1e3*(v(out_high)[index_injection] - v(out_high)[index_track])
let injection_max = injection_low
let injection_min = injection_low
if injection_mid > injection_max
  let injection_max = injection_mid
end
if injection_high > injection_max
  let injection_max = injection_high
end
if injection_mid < injection_min
  let injection_min = injection_mid
end
if injection_high < injection_min
  let injection_min = injection_high
end
let injection_spread = injection_max - injection_min

* split the hold drift into input feedthrough and leakage
let feedthrough_low = v(out_low)[index_moved] - v(out_low)[index_injection]
let feedthrough_high = v(out_high)[index_moved] - v(out_high)[index_injection]
let feedthrough_worst = 1e3*abs(feedthrough_low)
if abs(feedthrough_high) > abs(feedthrough_low)
  let feedthrough_worst = 1e3*abs(feedthrough_high)
end

* scale the drift after the input step to the full 177 ns hold
let hold_scale = 177n/(419.9n - 250n)
let droop_low = hold_scale*(v(out_low)[index_end] - v(out_low)[index_moved])
let droop_high = hold_scale*(v(out_high)[index_end] - v(out_high)[index_moved])
let droop_in_lsb = abs(droop_low)/lsb
if abs(droop_high) > abs(droop_low)
  let droop_in_lsb = abs(droop_high)/lsb
end

* collect the held tone samples ahead of the first decision
* Conversion k of the record is frame n of switch j, k = 4j + n - 1, and its
* tone phase is that of the record's sampling instant 33.15 ns + 200k ns.
let count = 32
let held = vector(count)
let sine_term = vector(count)
let cosine_term = vector(count)
let k = 0
while k < count
  let t_sample = 33.15n + 200n*k
  let sine_term[k] = sin(2*pi*2.34375meg*t_sample)
  let cosine_term[k] = cos(2*pi*2.34375meg*t_sample)
  let k = k + 1
end
let held[0] = v(out_tone0)[250.15n/step]
let held[1] = v(out_tone0)[450.15n/step]
let held[2] = v(out_tone0)[650.15n/step]
let held[3] = v(out_tone0)[850.15n/step]
let held[4] = v(out_tone1)[250.15n/step]
let held[5] = v(out_tone1)[450.15n/step]
let held[6] = v(out_tone1)[650.15n/step]
let held[7] = v(out_tone1)[850.15n/step]
let held[8] = v(out_tone2)[250.15n/step]
let held[9] = v(out_tone2)[450.15n/step]
let held[10] = v(out_tone2)[650.15n/step]
let held[11] = v(out_tone2)[850.15n/step]
let held[12] = v(out_tone3)[250.15n/step]
let held[13] = v(out_tone3)[450.15n/step]
let held[14] = v(out_tone3)[650.15n/step]
let held[15] = v(out_tone3)[850.15n/step]
let held[16] = v(out_tone4)[250.15n/step]
let held[17] = v(out_tone4)[450.15n/step]
let held[18] = v(out_tone4)[650.15n/step]
let held[19] = v(out_tone4)[850.15n/step]
let held[20] = v(out_tone5)[250.15n/step]
let held[21] = v(out_tone5)[450.15n/step]
let held[22] = v(out_tone5)[650.15n/step]
let held[23] = v(out_tone5)[850.15n/step]
let held[24] = v(out_tone6)[250.15n/step]
let held[25] = v(out_tone6)[450.15n/step]
let held[26] = v(out_tone6)[650.15n/step]
let held[27] = v(out_tone6)[850.15n/step]
let held[28] = v(out_tone7)[250.15n/step]
let held[29] = v(out_tone7)[450.15n/step]
let held[30] = v(out_tone7)[650.15n/step]
let held[31] = v(out_tone7)[850.15n/step]

* remove gain and offset against the input at the nominal edge
let ideal = 0.5 + 0.4*sine_term
let held_mean = mean(held)
let ideal_mean = mean(ideal)
let gain = mean((held - held_mean)*(ideal - ideal_mean))/mean((ideal - ideal_mean)^2)
let residual = held - held_mean - gain*(ideal - ideal_mean)
let sine_error = vecmax(abs(residual))/lsb

* fit the effective sampling instant as well
let sine_amplitude = 2*mean(held*sine_term)
let cosine_amplitude = 2*mean(held*cosine_term)
let residual_fit = held - held_mean - sine_amplitude*sine_term - cosine_amplitude*cosine_term
let sine_fit_error = vecmax(abs(residual_fit))/lsb
let delay_in_ps = 1e12*atan(cosine_amplitude/sine_amplitude)/(2*pi*2.34375meg)

* average the power of one switch over frames 1 to 3
let index_first = 220n/step
let index_last = 820n/step
let power = -1e6*(energy[index_last] - energy[index_first])/(820n - 220n)/8

echo "ron_max_ohm = $&ron_max"
echo "track_error_lsb = $&track_error_in_lsb"
echo "hold_droop_lsb = $&droop_in_lsb"
echo "injection_mv = $&injection_spread"
echo "injection_low_mv = $&injection_low"
echo "injection_mid_mv = $&injection_mid"
echo "injection_high_mv = $&injection_high"
echo "feedthrough_mv = $&feedthrough_worst"
echo "sine_error_lsb = $&sine_error"
echo "sine_fit_error_lsb = $&sine_fit_error"
echo "sample_gain = $&gain"
echo "sample_delay_ps = $&delay_in_ps"
echo "power_uw = $&power"
.endc

.end
