DAC settling, two halves in complement on the VCM buffer

.include spice/comparator.spice
.include spice/vcm_buffer.spice

* ramp the supplies, reference and bias from 0 V
vdd vdd 0 pwl(0 0 50n {vdd})
vref vrefp_source 0 pwl(0 0 50n {vrefp})
rref vrefp_source vrefp 10
cref vrefp 0 100p
ibias vdd ibias pwl(0 0 50n 2u)

* controls with 100 ps edges through 1 kohm, as the sequencer drives them
* The top plates are shorted to VCM until 400 ns and the LSB nodes reset until
* 390 ns. At 420 ns the 16C plates leave VCM, P to vrefp and N to ground. At
* 500 ns the 8C LSB plates follow, and from 600 ns the LSB reset closes again
* for one clock cycle.
vshrt shrt_source 0 pwl(0 0 50n {vdd} 400n {vdd} 400.1n 0)
vlrst lrst_source 0 pwl(0 0 50n {vdd} 390n {vdd} 390.1n 0 600n 0 600.1n {vdd} 615.4n {vdd} 615.5n 0)
vpm4 park_m4_source 0 pwl(0 0 50n {vdd} 420n {vdd} 420.1n 0)
vpl3 park_l3_source 0 pwl(0 0 50n {vdd} 500n {vdd} 500.1n 0)
vul3 up_l3_source 0 pwl(0 0 500n 0 500.1n {vdd})
vun3 upn_l3_source 0 pwl(0 0 50n {vdd} 500n {vdd} 500.1n 0)
vum4 up_m4_source 0 pwl(0 0 420n 0 420.1n {vdd})
vunm4 upn_m4_source 0 pwl(0 0 50n {vdd} 420n {vdd} 420.1n 0)
vparked parked_source 0 pwl(0 0 50n {vdd})
vtrim1 btrim1_source 0 pwl(0 0 50n {vdd})
rshrt shrt_source shrt 1k
rlrst lrst_source lrst 1k
rpm4 park_m4_source park_m4 1k
rpl3 park_l3_source park_l3 1k
rul3 up_l3_source up_l3 1k
run3 upn_l3_source upn_l3 1k
rum4 up_m4_source up_m4 1k
runm4 upn_m4_source upn_m4 1k
rparked parked_source parked 1k
rtrim1 btrim1_source btrim1 1k

* DAC halves, the N half with the complementary up signals
xdacp topp lsbp park_m4 parked parked parked parked park_l3 parked parked parked parked
+ up_m4 0 0 0 0 up_l3 0 0 0 0 lrst shrt 0 btrim1 0 vrefp vcm vdd 0 dac_half
xdacn topn lsbn park_m4 parked parked parked parked park_l3 parked parked parked parked
+ upn_m4 parked parked parked parked upn_l3 parked parked parked parked lrst shrt 0 btrim1 0 vrefp vcm vdd 0 dac_half

* VCM buffer and the comparator as the top-plate load, clock low
xbuffer vrefp ibias vcm vdd 0 vcm_buffer
xcmp topp topn 0 vdd 0 0 0 0 outp outn vdd 0 comparator

.options method=gear reltol=1e-4
.tran 100p 640n

.control
save v(topp) v(topn) v(lsbp) v(vcm)
run
let diff = v(topp) - v(topn)

* settle the 16C step, 6 ns window after the edge
meas tran diff_m4_before find diff at=419n
meas tran diff_m4_window find diff at=426.1n
meas tran diff_m4_final find diff at=495n
let lsb_top = abs(diff_m4_final - diff_m4_before) / 256
let settle_m4_lsb = abs(diff_m4_window - diff_m4_final) / lsb_top

* settle the 8C LSB-array step through the bridge
meas tran diff_l3_window find diff at=506.1n
meas tran diff_l3_final find diff at=595n
let settle_l3_lsb = abs(diff_l3_window - diff_l3_final) / lsb_top

* reset the LSB node in one clock cycle
meas tran lsb_reset_end find v(lsbp) at=615.4n
meas tran vcm_reset_end find v(vcm) at=615.4n
let lsb_reset_mv = abs(lsb_reset_end - vcm_reset_end) * 1e3

* measure the common-mode kick that the differential error cancels
meas tran vcm_before find v(vcm) at=419n
meas tran vcm_window find v(vcm) at=426.1n
let vcm_kick_mv = abs(vcm_window - vcm_before) * 1e3
let lsb_top_mv = lsb_top * 1e3

echo "settle_m4_lsb = $&settle_m4_lsb"
echo "settle_l3_lsb = $&settle_l3_lsb"
echo "lsb_reset_mv = $&lsb_reset_mv"
echo "vcm_kick_mv = $&vcm_kick_mv"
echo "lsb_top_mv = $&lsb_top_mv"
.endc
.end
