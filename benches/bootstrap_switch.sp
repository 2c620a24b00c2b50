Bootstrap switch sampling bench

* Feed the supplies and sample clocks
* Give the fixed-input cases a single track pulse, so their hold lasts to the end of the run.
vsup vdd 0 {vdd}
vsup_sine vdd_sine 0 {vdd}
vsmp smp 0 pulse(0 {vdd} 10n 100p 100p 23n 1)
vsmp_sine smp_sine 0 pulse(0 {vdd} 10n 100p 100p 23n 200n)

* Step the input to the opposite extreme after the sampling edge
vsrc_low src_low 0 pwl(0 0.1 37n 0.1 38n 0.9)
rsrc_low src_low pin_low 50
xcpin_low pin_low 0 cap_cmim w=57.74u l=57.74u
xcdac_low out_low 0 cap_cmim w=23.09u l=23.09u
ccmp_low out_low 0 30f
xsw_low pin_low out_low smp vdd 0 bootstrap_switch

vsrc_high src_high 0 pwl(0 0.9 37n 0.9 38n 0.1)
rsrc_high src_high pin_high 50
xcpin_high pin_high 0 cap_cmim w=57.74u l=57.74u
xcdac_high out_high 0 cap_cmim w=23.09u l=23.09u
ccmp_high out_high 0 30f
xsw_high pin_high out_high smp vdd 0 bootstrap_switch

* Hold the input at mid range from both starting extremes
vsrc_mid_up src_mid_up 0 0.5
rsrc_mid_up src_mid_up pin_mid_up 50
xcpin_mid_up pin_mid_up 0 cap_cmim w=57.74u l=57.74u
xcdac_mid_up out_mid_up 0 cap_cmim w=23.09u l=23.09u
ccmp_mid_up out_mid_up 0 30f
xsw_mid_up pin_mid_up out_mid_up smp vdd 0 bootstrap_switch

vsrc_mid_down src_mid_down 0 0.5
rsrc_mid_down src_mid_down pin_mid_down 50
xcpin_mid_down pin_mid_down 0 cap_cmim w=57.74u l=57.74u
xcdac_mid_down out_mid_down 0 cap_cmim w=23.09u l=23.09u
ccmp_mid_down out_mid_down 0 30f
xsw_mid_down pin_mid_down out_mid_down smp vdd 0 bootstrap_switch

* Preset the top plates to the far ends of 0 to 1 V
* Pull them with a conductance that is gone by 4.1 ns, because .ic is lost whenever the operating point falls back to a transient one.
vpreset preset 0 pwl(0 1 4n 1 4.1n 0)
bpreset_low out_low 0 i=10m*v(preset)*(v(out_low) - 1.0)
bpreset_high out_high 0 i=10m*v(preset)*v(out_high)
bpreset_mid_up out_mid_up 0 i=10m*v(preset)*v(out_mid_up)
bpreset_mid_down out_mid_down 0 i=10m*v(preset)*(v(out_mid_down) - 1.0)

* Pull a test current through the closed switch
vsrc_r1 src_r1 0 0.1
rsrc_r1 src_r1 pin_r1 50
xcpin_r1 pin_r1 0 cap_cmim w=57.74u l=57.74u
xcdac_r1 out_r1 0 cap_cmim w=23.09u l=23.09u
iload_r1 out_r1 0 pwl(0 0 14n 0 15n 20u 32n 20u 32.5n 0)
xsw_r1 pin_r1 out_r1 smp vdd 0 bootstrap_switch

vsrc_r5 src_r5 0 0.5
rsrc_r5 src_r5 pin_r5 50
xcpin_r5 pin_r5 0 cap_cmim w=57.74u l=57.74u
xcdac_r5 out_r5 0 cap_cmim w=23.09u l=23.09u
iload_r5 out_r5 0 pwl(0 0 14n 0 15n 20u 32n 20u 32.5n 0)
xsw_r5 pin_r5 out_r5 smp vdd 0 bootstrap_switch

vsrc_r9 src_r9 0 0.9
rsrc_r9 src_r9 pin_r9 50
xcpin_r9 pin_r9 0 cap_cmim w=57.74u l=57.74u
xcdac_r9 out_r9 0 cap_cmim w=23.09u l=23.09u
iload_r9 out_r9 0 pwl(0 0 14n 0 15n 20u 32n 20u 32.5n 0)
xsw_r9 pin_r9 out_r9 smp vdd 0 bootstrap_switch

* Sample the converter test tone for 32 conversions
vsrc_sine src_sine 0 sin(0.5 0.4 2.34375meg)
rsrc_sine src_sine pin_sine 50
xcpin_sine pin_sine 0 cap_cmim w=57.74u l=57.74u
xcdac_sine out_sine 0 cap_cmim w=23.09u l=23.09u
ccmp_sine out_sine 0 30f
xsw_sine pin_sine out_sine smp_sine vdd_sine 0 bootstrap_switch

.control
save v(src_low) v(src_high) v(out_low) v(out_high) v(out_mid_up) v(out_mid_down)
save v(pin_r1) v(out_r1) v(pin_r5) v(out_r5) v(pin_r9) v(out_r9)
save v(out_sine) v(vdd_sine) i(vsup_sine)
tran 50p 6245n
let energy = integ(v(vdd_sine)*i(vsup_sine))
linearize v(src_low) v(src_high) v(out_low) v(out_high) v(out_mid_up) v(out_mid_down) v(pin_r1) v(out_r1) v(pin_r5) v(out_r5) v(pin_r9) v(out_r9) v(out_sine) energy

* Pick grid points for the track end, the settled hold and the hold end
let lsb = 2/1024
let step = 50p
let index_track = 33.1n/step
let index_injection = 36n/step
let index_moved = 40n/step
let index_end = 209.9n/step
let index_ron = 31.5n/step

* Find the on-resistance while tracking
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

* Compare each settled top plate with its source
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

* Take the injection step at each input level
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

* Split the hold drift into input feedthrough and leakage
let feedthrough_low = v(out_low)[index_moved] - v(out_low)[index_injection]
let feedthrough_high = v(out_high)[index_moved] - v(out_high)[index_injection]
let feedthrough_worst = 1e3*abs(feedthrough_low)
if abs(feedthrough_high) > abs(feedthrough_low)
  let feedthrough_worst = 1e3*abs(feedthrough_high)
end

* Scale the drift after 40 ns to the full 177 ns hold, because the first few ns carry the input step
let hold_scale = 177n/(209.9n - 40n)
let droop_low = hold_scale*(v(out_low)[index_end] - v(out_low)[index_moved])
let droop_high = hold_scale*(v(out_high)[index_end] - v(out_high)[index_moved])
let droop_in_lsb = abs(droop_low)/lsb
if abs(droop_high) > abs(droop_low)
  let droop_in_lsb = abs(droop_high)/lsb
end

* Collect the held tone samples ahead of the first decision
let count = 32
let held = vector(count)
let sine_term = vector(count)
let cosine_term = vector(count)
let k = 0
while k < count
  let t_sample = 33.15n + 200n*k
  let held[k] = v(out_sine)[(t_sample + 7n)/step]
  let sine_term[k] = sin(2*pi*2.34375meg*t_sample)
  let cosine_term[k] = cos(2*pi*2.34375meg*t_sample)
  let k = k + 1
end

* Remove gain and offset against the input at the nominal edge
let ideal = 0.5 + 0.4*sine_term
let held_mean = mean(held)
let ideal_mean = mean(ideal)
let gain = mean((held - held_mean)*(ideal - ideal_mean))/mean((ideal - ideal_mean)^2)
let residual = held - held_mean - gain*(ideal - ideal_mean)
let sine_error = vecmax(abs(residual))/lsb

* Fit the effective sampling instant as well
let sine_amplitude = 2*mean(held*sine_term)
let cosine_amplitude = 2*mean(held*cosine_term)
let residual_fit = held - held_mean - sine_amplitude*sine_term - cosine_amplitude*cosine_term
let sine_fit_error = vecmax(abs(residual_fit))/lsb
let delay_in_ps = 1e12*atan(cosine_amplitude/sine_amplitude)/(2*pi*2.34375meg)

* Average the supply power over the last 30 conversions
let index_first = 410n/step
let index_last = 6210n/step
let power = -1e6*(energy[index_last] - energy[index_first])/(6210n - 410n)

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
echo "sample_delay_ps = $&delay_in_ps"
echo "power_uw = $&power"
.endc

.end
