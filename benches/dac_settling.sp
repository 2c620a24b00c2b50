DAC half settling with parked plates

* supplies and references with their source impedance
vdd vdd 0 {vdd}
vref vrefp_source 0 {vrefp}
rref vrefp_source vrefp 10
cref vrefp 0 100p
vcmsrc vcm_source 0 0.5
rvcm vcm_source vcm 100
cvcm vcm 0 10p

* control edges, 100 ps like the sequencer's outputs
* The top plate is shorted to VCM until 20 ns and the LSB node reset until
* 10 ns. The 16C plate goes down at 30 ns, the 8C LSB plate goes up at
* 100 ns, and the LSB reset closes again from 200 ns for one clock cycle.
vshrt shrt 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vlrst lrst 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 200n 0 200.1n {vdd} 215.4n {vdd} 215.5n 0)
vpm4 park_m4 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
vpl3 park_l3 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vul3 up_l3 0 pwl(0 0 100n 0 100.1n {vdd})
vhigh high 0 {vdd}
vtrim1 btrim1 0 {vdd}

xdut top lsb park_m4 high high high high park_l3 high high high high
+ 0 0 0 0 0 up_l3 0 0 0 0 lrst shrt 0 btrim1 0 vrefp vcm vdd 0 dac_half

* comparator input load on the top plate
ccmp top 0 30f

.options method=gear reltol=1e-4
.tran 100p 240n

.control
save v(top) v(lsb) v(vcm)
run

* settle the 16C step, 6 ns window after the edge
meas tran top_m4_window find v(top) at=36.1n
meas tran top_m4_final find v(top) at=95n
let settle_m4_lsb = abs(top_m4_window - top_m4_final) * 2 / 1.953e-3

* settle the 8C LSB-array step through the bridge
meas tran top_l3_window find v(top) at=106.1n
meas tran top_l3_final find v(top) at=195n
let settle_l3_lsb = abs(top_l3_window - top_l3_final) * 2 / 1.953e-3

* reset the LSB node in one clock cycle
meas tran lsb_reset_end find v(lsb) at=215.4n
meas tran vcm_reset_end find v(vcm) at=215.4n
let lsb_reset_mv = abs(lsb_reset_end - vcm_reset_end) * 1e3

echo "settle_m4_lsb = $&settle_m4_lsb"
echo "settle_l3_lsb = $&settle_l3_lsb"
echo "lsb_reset_mv = $&lsb_reset_mv"
.endc
.end
