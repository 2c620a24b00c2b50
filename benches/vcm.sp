VCM buffer bench

* drive the supply, reference and bias
* Every source holds its DC level for .op and .ac. The DC levels are set to
* zero before the transient, which then starts from the all-zero operating
* point and follows the ramps.
vsupply vdd_source 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply vdd_source vdd 1
csupply vdd 0 100p
vreference vrefp_source 0 dc {vrefp} pwl(0 0 1u {vrefp})
rreference vrefp_source vrefp 10
creference vrefp 0 100p
vtop top_source 0 dc {vrefp/2} pwl(0 0 1u {vrefp/2})
rtop top_source top 50
xctop top 0 cap_cmim w=57.74u l=57.74u

* open the loop with the sampling load
* The inductor closes the loop at DC only, so the AC test signal on the
* capacitor sees the open-loop gain from inm to out. The 300 ohm stands for
* the closed input switch.
isample vdd ibias_sample dc 2u pwl(0 0 1u 2u)
xdivsample vrefp half_sample 0 vcm_divider
xampsample half_sample inm_sample ibias_sample out_sample vdd 0 vcm_amp
lsample out_sample inm_sample 1g
csample test_sample inm_sample 1
vtestsample test_sample 0 dc 0 ac 1
xcapsample out_sample 0 vcm_decap
xdacsample1 top_sample1 lsb_sample1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 vrefp out_sample vdd 0 dac_half
xdacsample2 top_sample2 lsb_sample2 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 vrefp out_sample vdd 0 dac_half
rtopsample1 top_sample1 top 300
rtopsample2 top_sample2 top 300

* open the loop with the conversion load
* The MSB group sits on vrefp and the top plates float. The 1 Gohm leaks only
* give the floating plates a DC level, so the operating point converges.
iconvert vdd ibias_convert dc 2u pwl(0 0 1u 2u)
xdivconvert vrefp half_convert 0 vcm_divider
xampconvert half_convert inm_convert ibias_convert out_convert vdd 0 vcm_amp
lconvert out_convert inm_convert 1g
cconvert test_convert inm_convert 1
vtestconvert test_convert 0 dc 0 ac 1
xcapconvert out_convert 0 vcm_decap
xdacconvert1 top_convert1 lsb_convert1 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp out_convert vdd 0 dac_half
xdacconvert2 top_convert2 lsb_convert2 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp out_convert vdd 0 dac_half
rtopconvert1 top_convert1 top 1g
rtopconvert2 top_convert2 top 1g
rlsbconvert1 lsb_convert1 top 1g
rlsbconvert2 lsb_convert2 top 1g

* close the loop for the DC error
idc vdd ibias_dc dc 2u pwl(0 0 1u 2u)
xbufdc vrefp ibias_dc vcm_dc vdd 0 vcm_buffer

* start up on supplies of its own, to read its power
vsupplyramp vdd_ramp_source 0 dc {vdd} pwl(0 0 1u {vdd})
rsupplyramp vdd_ramp_source vdd_ramp 1
csupplyramp vdd_ramp 0 100p
vreferenceramp vrefp_ramp_source 0 dc {vrefp} pwl(0 0 1u {vrefp})
rreferenceramp vrefp_ramp_source vrefp_ramp 10
creferenceramp vrefp_ramp 0 100p
iramp vdd_ramp ibias_ramp dc 2u pwl(0 0 1u 2u)
xbuframp vrefp_ramp ibias_ramp vcm_ramp vdd_ramp 0 vcm_buffer
xdacramp1 top_ramp1 lsb_ramp1 vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp
+ vdd_ramp vdd_ramp vdd_ramp vdd_ramp 0 0 0 0 0 0 0 0 0 0 vdd_ramp 0 0 0 0
+ vrefp_ramp vcm_ramp vdd_ramp 0 dac_half
xdacramp2 top_ramp2 lsb_ramp2 vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp
+ vdd_ramp vdd_ramp vdd_ramp vdd_ramp 0 0 0 0 0 0 0 0 0 0 vdd_ramp 0 0 0 0
+ vrefp_ramp vcm_ramp vdd_ramp 0 dac_half
rtopramp1 top_ramp1 top 300
rtopramp2 top_ramp2 top 300

.control
save v(out_sample) v(inm_sample) v(out_convert) v(inm_convert) v(vcm_dc)
save v(xampsample.first) v(xampconvert.first)
save v(vcm_ramp) v(vdd_ramp) v(vrefp_ramp) i(vsupplyramp) i(vreferenceramp)

* read the DC error
op
let vcm_error = (v(vcm_dc) - 0.5)*1000
echo "vcm_error_mv = $&vcm_error"

* sweep the open loop
ac dec 50 1 1g
let loop_sample = -v(out_sample)/v(inm_sample)
let loop_convert = -v(out_convert)/v(inm_convert)
let gain_sample = db(loop_sample)
let gain_convert = db(loop_convert)
let margin_sample = 180 + cph(loop_sample)*180/pi
let margin_convert = 180 + cph(loop_convert)*180/pi
meas ac ugf_sample_hz when gain_sample=0 fall=1
meas ac ugf_convert_hz when gain_convert=0 fall=1
meas ac pm_sample_deg find margin_sample when gain_sample=0 fall=1
meas ac pm_convert_deg find margin_convert when gain_convert=0 fall=1
let dc_gain = gain_sample[0]
let pm = pm_sample_deg
let ugf = ugf_sample_hz
if gain_convert[0] < dc_gain
  let dc_gain = gain_convert[0]
end
if pm_convert_deg < pm
  let pm = pm_convert_deg
  let ugf = ugf_convert_hz
end
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "dc_gain_db = $&dc_gain"

* keep the loop response for the datasheet
set wr_singlescale
set wr_vecnames
wrdata vcm_loop.dat gain_sample margin_sample gain_convert margin_convert

* find the first-stage pole against the unity-gain frequency
let stage_sample = db(v(xampsample.first)/v(inm_sample))
let stage_convert = db(v(xampconvert.first)/v(inm_convert))
let corner_sample = stage_sample[0] - 3
let corner_convert = stage_convert[0] - 3
meas ac first_pole_sample_hz when stage_sample=corner_sample fall=1
meas ac first_pole_convert_hz when stage_convert=corner_convert fall=1
let ratio_sample = first_pole_sample_hz/ugf_sample_hz
let ratio_convert = first_pole_convert_hz/ugf_convert_hz
let pole_ratio = ratio_sample
if ratio_convert < pole_ratio
  let pole_ratio = ratio_convert
end
echo "first_pole_ratio = $&pole_ratio"

* ramp every supply with the open loops shorted
* Both the 1 F and the 1 GH parts would pin the time step, so they shrink
* before the transient.
alter csample 1e-15
alter cconvert 1e-15
alter lsample 1e-9
alter lconvert 1e-9
alter vsupply dc = 0
alter vreference dc = 0
alter vtop dc = 0
alter isample dc = 0
alter iconvert dc = 0
alter idc dc = 0
alter vsupplyramp dc = 0
alter vreferenceramp dc = 0
alter iramp dc = 0
tran 2n 6u
let settle_error = abs(v(vcm_ramp) - v(vcm_ramp)[length(v(vcm_ramp)) - 1])
meas tran vcm_settled_s when settle_error=2m cross=last
let startup = (vcm_settled_s - 1u)*1e6
if startup < 0
  let startup = 0
end
echo "startup_us = $&startup"

* average the power over the last microsecond
meas tran supply_current avg i(vsupplyramp) from=5u to=6u
meas tran reference_current avg i(vreferenceramp) from=5u to=6u
let amplifier_power = -1e6*supply_current*v(vdd_ramp)[length(v(vdd_ramp)) - 1]
let divider_power = -1e6*reference_current*v(vrefp_ramp)[length(v(vrefp_ramp)) - 1]
echo "amplifier_power_uw = $&amplifier_power"
echo "divider_power_uw = $&divider_power"
.endc

.end
