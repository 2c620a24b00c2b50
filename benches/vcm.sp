VCM buffer bench

* drive the supplies
vsupply vdd 0 {vdd}
vreference vrefp 0 {vrefp}
vtop top 0 {vrefp/2}

* open the loop with the sampling load
* The inductor closes the loop at DC only, so the AC test signal on the
* capacitor sees the open-loop gain from inm to out.
isample vdd ibias_sample 2u
xdivsample vrefp half_sample vcm_bench_divider
xampsample half_sample inm_sample ibias_sample out_sample vdd 0 vcm_amp
lsample out_sample inm_sample 1g
csample test_sample inm_sample 1
vtestsample test_sample 0 dc 0 ac 1
xcapsample out_sample vcm_bench_decap
xdacsample1 top_sample1 lsb_sample1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 vrefp out_sample vdd 0 dac_half
xdacsample2 top_sample2 lsb_sample2 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 vrefp out_sample vdd 0 dac_half
rtopsample1 top_sample1 top 300
rtopsample2 top_sample2 top 300

* open the loop with the conversion load
* The MSB group sits on vrefp and the top plates float. The 1 Gohm leaks only
* give the floating plates a DC level, so the operating point converges.
iconvert vdd ibias_convert 2u
xdivconvert vrefp half_convert vcm_bench_divider
xampconvert half_convert inm_convert ibias_convert out_convert vdd 0 vcm_amp
lconvert out_convert inm_convert 1g
cconvert test_convert inm_convert 1
vtestconvert test_convert 0 dc 0 ac 1
xcapconvert out_convert vcm_bench_decap
xdacconvert1 top_convert1 lsb_convert1 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp out_convert vdd 0 dac_half
xdacconvert2 top_convert2 lsb_convert2 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp out_convert vdd 0 dac_half
rtopconvert1 top_convert1 top 1g
rtopconvert2 top_convert2 top 1g
rlsbconvert1 lsb_convert1 top 1g
rlsbconvert2 lsb_convert2 top 1g

* close the loop for the DC error
idc vdd ibias_dc 2u
xbufdc vrefp ibias_dc vcm_dc vdd 0 vcm_buffer

* ramp the supply for start-up
vramp vdd_ramp 0 pwl(0 0 1u {vdd})
iramp vdd_ramp ibias_ramp 2u
xbuframp vrefp ibias_ramp vcm_ramp vdd_ramp 0 vcm_buffer
xdacramp1 top_ramp1 lsb_ramp1 vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp
+ vdd_ramp vdd_ramp vdd_ramp vdd_ramp 0 0 0 0 0 0 0 0 0 0 vdd_ramp 0 0 0 0
+ vrefp vcm_ramp vdd_ramp 0 dac_half
xdacramp2 top_ramp2 lsb_ramp2 vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp vdd_ramp
+ vdd_ramp vdd_ramp vdd_ramp vdd_ramp 0 0 0 0 0 0 0 0 0 0 vdd_ramp 0 0 0 0
+ vrefp vcm_ramp vdd_ramp 0 dac_half
rtopramp1 top_ramp1 top 300
rtopramp2 top_ramp2 top 300

* copy the divider, its filter and the decoupling capacitor of vcm_buffer
.subckt vcm_bench_divider vrefp half
xtop1 vrefp top2 0 rppd w=1u l=96u b=0
xtop2 top2 top3 0 rppd w=1u l=96u b=0
xtop3 top3 top4 0 rppd w=1u l=96u b=0
xtop4 top4 half 0 rppd w=1u l=96u b=0
xbot1 half bot2 0 rppd w=1u l=96u b=0
xbot2 bot2 bot3 0 rppd w=1u l=96u b=0
xbot3 bot3 bot4 0 rppd w=1u l=96u b=0
xbot4 bot4 0 0 rppd w=1u l=96u b=0
xfilter half 0 cap_cmim w=26u l=26u
.ends vcm_bench_divider

.subckt vcm_bench_decap out
x1 out 0 cap_cmim w=41u l=41u
x2 out 0 cap_cmim w=41u l=41u
x3 out 0 cap_cmim w=41u l=41u
x4 out 0 cap_cmim w=41u l=41u
.ends vcm_bench_decap

.control
save v(out_sample) v(inm_sample) v(out_convert) v(inm_convert) v(vcm_dc) v(vcm_ramp)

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

* ramp the supply with the open loops shorted
* Both the 1 F and the 1 GH parts would pin the time step, so they shrink
* before the transient.
alter csample 1e-15
alter cconvert 1e-15
alter lsample 1e-9
alter lconvert 1e-9
tran 2n 6u
let settle_error = abs(v(vcm_ramp) - v(vcm_ramp)[length(v(vcm_ramp)) - 1])
meas tran vcm_settled_s when settle_error=2m cross=last
let startup = (vcm_settled_s - 1u)*1e6
if startup < 0
  let startup = 0
end
echo "startup_us = $&startup"
.endc

.end
