Switch supply bench

* open the loop at the comparator input, at 1.32 V and at 1.25 V
* The shunt carries about 9 uA at 1.32 V and 2 uA at 1.25 V, which moves the
* pole of vsw. The inductor closes the loop at DC only, so the AC test signal
* on the capacitor sees the open-loop gain from the comparator input round to
* the tap. Each rail carries the converter's two input switches, holding. The
* 1 Gohm leaks only give the floating top plates a DC level.
vreference vrefp_source 0 dc {vrefp}
rreference vrefp_source vrefp 10
creference vrefp 0 100p
vinput input 0 dc 0.5
vhold hold 0 dc 0

vhigh vdd_high_source 0 dc 1.32
rhigh vdd_high_source vdd_high 1
chigh vdd_high 0 100p
xrail_high vdd_high vsw_high 0 switch_supply_rail
xtaps_high vsw_high vrefp fb_high ref_high 0 switch_supply_taps
xshunt_high fbin_high ref_high vsw_high vdd_high 0 switch_supply_shunt
lhigh fb_high fbin_high 1g
ctest_high test_high fbin_high 1
vtest_high test_high 0 dc 0 ac 1
xswp_high input topp_high hold vsw_high 0 bootstrap_switch
xswn_high input topn_high hold vsw_high 0 bootstrap_switch
xcp_high topp_high 0 cap_cmim w=23.09u l=23.09u
xcn_high topn_high 0 cap_cmim w=23.09u l=23.09u
rleakp_high topp_high 0 1g
rleakn_high topn_high 0 1g

vlow vdd_low_source 0 dc 1.25
rlow vdd_low_source vdd_low 1
clow vdd_low 0 100p
xrail_low vdd_low vsw_low 0 switch_supply_rail
xtaps_low vsw_low vrefp fb_low ref_low 0 switch_supply_taps
xshunt_low fbin_low ref_low vsw_low vdd_low 0 switch_supply_shunt
llow fb_low fbin_low 1g
ctest_low test_low fbin_low 1
vtest_low test_low 0 dc 0 ac 1
xswp_low input topp_low hold vsw_low 0 bootstrap_switch
xswn_low input topn_low hold vsw_low 0 bootstrap_switch
xcp_low topp_low 0 cap_cmim w=23.09u l=23.09u
xcn_low topn_low 0 cap_cmim w=23.09u l=23.09u
rleakp_low topp_low 0 1g
rleakn_low topn_low 0 1g

* start up at the corner's supply and sample every 200 ns
* The supply, the reference and the input ramp from 0 V over 100 ns, as in
* the converter decks, and both switches sample from 150 ns on.
vinputramp input_ramp 0 dc 0.5 pwl(0 0 100n 0.5)
vramp vdd_ramp_source 0 dc {vdd} pwl(0 0 100n {vdd})
rramp vdd_ramp_source vdd_ramp 1
cramp vdd_ramp 0 100p
vrampref vrefp_ramp_source 0 dc {vrefp} pwl(0 0 100n {vrefp})
rrampref vrefp_ramp_source vrefp_ramp 10
crampref vrefp_ramp 0 100p
vsmp smp_source 0 dc 0 pulse(0 {vdd} 150n 100p 100p 23n 200n)
rsmp smp_source smp 50
csmp smp 0 20f
xsupply vrefp_ramp vdd_ramp vsw_ramp 0 switch_supply
xswp input_ramp topp_ramp smp vsw_ramp 0 bootstrap_switch
xswn input_ramp topn_ramp smp vsw_ramp 0 bootstrap_switch
xcp topp_ramp 0 cap_cmim w=23.09u l=23.09u
xcn topn_ramp 0 cap_cmim w=23.09u l=23.09u
rleakp topp_ramp 0 1g
rleakn topn_ramp 0 1g

.control
save v(fb_high) v(fbin_high) v(fb_low) v(fbin_low) v(vsw_high) v(vsw_low)
save v(vsw_ramp) v(vdd_ramp) i(vramp)

* sweep the open loops
op
echo "vsw_at_1v32_v = $&v(vsw_high)"
echo "vsw_at_1v25_v = $&v(vsw_low)"
ac dec 50 1k 1g
let loop_high = -v(fb_high)/v(fbin_high)
let loop_low = -v(fb_low)/v(fbin_low)
let gain_high = db(loop_high)
let gain_low = db(loop_low)
let margin_high = 180 + cph(loop_high)*180/pi
let margin_low = 180 + cph(loop_low)*180/pi
meas ac ugf_high_hz when gain_high=0 fall=1
meas ac ugf_low_hz when gain_low=0 fall=1
meas ac pm_high_deg find margin_high when gain_high=0 fall=1
meas ac pm_low_deg find margin_low when gain_low=0 fall=1
let dc_gain = gain_high[0]
if gain_low[0] < dc_gain
  let dc_gain = gain_low[0]
end
let pm = pm_high_deg
let ugf = ugf_high_hz
if pm_low_deg < pm
  let pm = pm_low_deg
  let ugf = ugf_low_hz
end
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "dc_gain_db = $&dc_gain"

* start up from 0 V
* The test loops are left as they are; their 1 F and 1 GH parts would pin the
* time step, so they shrink first.
alter ctest_high 1e-15
alter ctest_low 1e-15
alter lhigh 1e-9
alter llow 1e-9
alter vramp dc = 0
alter vrampref dc = 0
alter vinputramp dc = 0
tran 0.1n 1u
meas tran vsw_peak_v max v(vsw_ramp)
meas tran vsw_v avg v(vsw_ramp) from=600n to=1u

* time the fall to 10 mV over the ripple peaks after the ramp
* Each sampling edge refills the bootstrap capacitors from vsw, which dips
* about 50 mV and overshoots about 20 mV, so the rail is judged against its
* settled ripple. The power-up rule keeps the sequencer in reset, and so the
* switches in hold, until vsw has settled, because edges on a rail still above
* its set point put more than 1.32 V across switch devices.
meas tran vsw_ripple_max_v max v(vsw_ramp) from=600n to=1u
let settle_level = vsw_ripple_max_v + 10m
let settle = 0
if vsw_peak_v > settle_level
  meas tran vsw_settled_s when v(vsw_ramp)=settle_level fall=last
  let settle = (vsw_settled_s - 100n)*1e9
end
echo "settle_ns = $&settle"
meas tran supply_current avg i(vramp) from=600n to=1u
* the power of the supply with both switches sampling
let power = -1e6*supply_current*v(vdd_ramp)[length(v(vdd_ramp)) - 1]
echo "power_uw = $&power"
.endc

.end
