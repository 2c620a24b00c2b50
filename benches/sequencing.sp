Supply sequencing of the converter

.include spice/adc.spice

* power up Vrefp first on converter a
* Vrefp ramps to 1.0 V in 1 us while VDD stays at 0 V until 3 us.
vsupply_a vdd_source_a 0 pwl(0 0 3u 0 4u {vdd})
rsupply_a vdd_source_a vdd_a 1
csupply_a vdd_a 0 100p
vreference_a vrefp_source_a 0 pwl(0 0 1u {vrefp})
rreference_a vrefp_source_a vrefp_a 10
creference_a vrefp_a 0 100p
ibias_a vdd_a ibias_a pwl(0 0 3u 0 4u 2u)

* power up VDD first on converter b
vsupply_b vdd_source_b 0 pwl(0 0 1u {vdd})
rsupply_b vdd_source_b vdd_b 1
csupply_b vdd_b 0 100p
vreference_b vrefp_source_b 0 pwl(0 0 3u 0 4u {vrefp})
rreference_b vrefp_source_b vrefp_b 10
creference_b vrefp_b 0 100p
ibias_b vdd_b ibias_b pwl(0 0 1u 2u)

* sense the currents into each converter
vsense_vdd_a vdd_a vdd_pin_a 0
vsense_vrefp_a vrefp_a vrefp_pin_a 0
vsense_vdd_b vdd_b vdd_pin_b 0
vsense_vrefp_b vrefp_b vrefp_pin_b 0

* hold the inputs at 0 V through the source impedance
* The input driver is taken as unpowered during the ramps.
rinp_a vinp_a 0 50
cinp_a vinp_a 0 5p
rinn_a vinn_a 0 50
cinn_a vinn_a 0 5p
rinp_b vinp_b 0 50
cinp_b vinp_b 0 5p
rinn_b vinn_b 0 50
cinn_b vinn_b 0 5p

* hold the sequencer outputs in reset
* Every bottom plate is parked on VCM with the LSB node reset. Each high line
* follows VDD through the 1 kohm of a logic output, and each low line sits at
* ground through the same.
rpark_a vdd_a park_a 1k
rreset_a vdd_a reset_a 1k
rlow_a low_a 0 1k
rpark_b vdd_b park_b 1k
rreset_b vdd_b reset_b 1k
rlow_b low_b 0 1k

* converters
xadc_a vinp_a vinn_a low_a reset_a low_a low_a
+ park_a park_a park_a park_a park_a park_a park_a park_a park_a park_a
+ low_a low_a low_a low_a low_a low_a low_a low_a low_a low_a
+ low_a low_a low_a low_a low_a low_a low_a low_a low_a low_a
+ low_a low_a low_a low_a low_a low_a low_a low_a
+ outp_a outn_a vrefp_pin_a ibias_a vdd_pin_a 0 adc
xadc_b vinp_b vinn_b low_b reset_b low_b low_b
+ park_b park_b park_b park_b park_b park_b park_b park_b park_b park_b
+ low_b low_b low_b low_b low_b low_b low_b low_b low_b low_b
+ low_b low_b low_b low_b low_b low_b low_b low_b low_b low_b
+ low_b low_b low_b low_b low_b low_b low_b low_b
+ outp_b outn_b vrefp_pin_b ibias_b vdd_pin_b 0 adc

.options method=gear reltol=1e-4

.control
save i(vsense_vdd_a) i(vsense_vrefp_a) i(vsense_vdd_b) i(vsense_vrefp_b)
save v(vdd_a) v(vrefp_a) v(vdd_b) v(vrefp_b) v(xadc_a.vcm) v(xadc_b.vcm)
tran 2n 6u

* read the peaks over the run and the currents once settled
meas tran vrefp_peak_a max i(vsense_vrefp_a) from=0 to=6u
meas tran vdd_peak_a max i(vsense_vdd_a) from=0 to=6u
meas tran vrefp_alone_a avg i(vsense_vrefp_a) from=2.5u to=3u
meas tran vrefp_settled_a avg i(vsense_vrefp_a) from=5.5u to=6u
meas tran vdd_settled_a avg i(vsense_vdd_a) from=5.5u to=6u
meas tran vcm_settled_a avg v(xadc_a.vcm) from=5.5u to=6u
meas tran vrefp_peak_b max i(vsense_vrefp_b) from=0 to=6u
meas tran vdd_peak_b max i(vsense_vdd_b) from=0 to=6u
meas tran vdd_alone_b avg i(vsense_vdd_b) from=2.5u to=3u
meas tran vrefp_settled_b avg i(vsense_vrefp_b) from=5.5u to=6u
meas tran vdd_settled_b avg i(vsense_vdd_b) from=5.5u to=6u
meas tran vcm_settled_b avg v(xadc_b.vcm) from=5.5u to=6u

let vrefp_peak_ma_vrefp_first = 1e3*vrefp_peak_a
let vdd_peak_ma_vrefp_first = 1e3*vdd_peak_a
let vrefp_alone_ma_vrefp_first = 1e3*vrefp_alone_a
let vrefp_settled_ma_vrefp_first = 1e3*vrefp_settled_a
let vdd_settled_ma_vrefp_first = 1e3*vdd_settled_a
let vrefp_peak_ma_vdd_first = 1e3*vrefp_peak_b
let vdd_peak_ma_vdd_first = 1e3*vdd_peak_b
let vdd_alone_ma_vdd_first = 1e3*vdd_alone_b
let vrefp_settled_ma_vdd_first = 1e3*vrefp_settled_b
let vdd_settled_ma_vdd_first = 1e3*vdd_settled_b
let vcm_mv_vrefp_first = 1e3*vcm_settled_a
let vcm_mv_vdd_first = 1e3*vcm_settled_b
echo "vrefp_peak_ma_vrefp_first = $&vrefp_peak_ma_vrefp_first"
echo "vrefp_alone_ma_vrefp_first = $&vrefp_alone_ma_vrefp_first"
echo "vrefp_settled_ma_vrefp_first = $&vrefp_settled_ma_vrefp_first"
echo "vdd_peak_ma_vrefp_first = $&vdd_peak_ma_vrefp_first"
echo "vdd_settled_ma_vrefp_first = $&vdd_settled_ma_vrefp_first"
echo "vcm_mv_vrefp_first = $&vcm_mv_vrefp_first"
echo "vrefp_peak_ma_vdd_first = $&vrefp_peak_ma_vdd_first"
echo "vrefp_settled_ma_vdd_first = $&vrefp_settled_ma_vdd_first"
echo "vdd_peak_ma_vdd_first = $&vdd_peak_ma_vdd_first"
echo "vdd_alone_ma_vdd_first = $&vdd_alone_ma_vdd_first"
echo "vdd_settled_ma_vdd_first = $&vdd_settled_ma_vdd_first"
echo "vcm_mv_vdd_first = $&vcm_mv_vdd_first"
.endc

.end
