VCM kick of the returning bottom plates

.include spice/adc.spice

* ramp the supply, reference and bias from 0 V
vdd vdd_source 0 pwl(0 0 100n {vdd})
rdd vdd_source vdd 1
cdd vdd 0 100p
vref vrefp_source 0 pwl(0 0 100n {vrefp})
rref vrefp_source vrefp 10
cref vrefp 0 100p
ibias vdd ibias pwl(0 0 100n 2u)

* tie the static pins through 1 kohm
* The dummy stays parked, the comparator clock and the top-plate short stay
* low, ctrim is 16 and btrim is 3.
vhigh high_source 0 pwl(0 0 100n {vdd})
rhigh high_source high 1k
rlow low 0 1k

* convert three patterns back to back, one group a clock cycle
* As after a reset, every plate is parked, the LSB nodes are reset and smp is
* low until the first frame starts at 1 us. Frames of 13 cycles of 15.385 ns
* follow, and every edge comes 1.5 ns after its clock edge with a 100 ps slope,
* as the sequencer drives it. P moves capacitors 9 to 1 in turn, to vrefp where
* the pattern has a one and to ground where it has a zero, and N does the
* opposite. The patterns are 111111111, 000000000 and 100000000, the worst of
* those tried. Every plate returns at the falling edge of cycle 11, and smp
* falls at the falling edge of cycle 1 of the next frame, 46.15 ns later.
vsmp smp_source 0 pwl(0 0 1001.5n 0 1001.6n {vdd} 1024.5769n {vdd}
+ 1024.6769n 0 1201.5n 0 1201.6n {vdd} 1224.5769n {vdd}
+ 1224.6769n 0 1401.5n 0 1401.6n {vdd} 1424.5769n {vdd}
+ 1424.6769n 0 1601.5n 0 1601.6n {vdd} 1624.5769n {vdd}
+ 1624.6769n 0)
vlrst lrst_source 0 pwl(0 0 100n {vdd} 1016.8846n {vdd} 1016.9846n 0
+ 1201.5n 0 1201.6n {vdd} 1216.8846n {vdd} 1216.9846n 0
+ 1401.5n 0 1401.6n {vdd} 1416.8846n {vdd} 1416.9846n 0
+ 1601.5n 0 1601.6n {vdd} 1616.8846n {vdd} 1616.9846n 0)
vpark9 park9_source 0 pwl(0 0 100n {vdd} 1039.9615n {vdd} 1040.0615n 0
+ 1178.4231n 0 1178.5231n {vdd} 1239.9615n {vdd} 1240.0615n 0
+ 1378.4231n 0 1378.5231n {vdd} 1439.9615n {vdd} 1440.0615n 0
+ 1578.4231n 0 1578.5231n {vdd})
vup9 up9_source 0 pwl(0 0 1039.9615n 0 1040.0615n {vdd} 1239.9615n {vdd}
+ 1240.0615n 0 1439.9615n 0 1440.0615n {vdd})
vupn9 upn9_source 0 pwl(0 0 100n {vdd} 1039.9615n {vdd} 1040.0615n 0
+ 1239.9615n 0 1240.0615n {vdd} 1439.9615n {vdd} 1440.0615n 0)
vpark8 park8_source 0 pwl(0 0 100n {vdd} 1055.3462n {vdd} 1055.4462n 0
+ 1178.4231n 0 1178.5231n {vdd} 1255.3462n {vdd} 1255.4462n 0
+ 1378.4231n 0 1378.5231n {vdd} 1455.3462n {vdd} 1455.4462n 0
+ 1578.4231n 0 1578.5231n {vdd})
vup8 up8_source 0 pwl(0 0 1055.3462n 0 1055.4462n {vdd} 1255.3462n {vdd}
+ 1255.4462n 0)
vupn8 upn8_source 0 pwl(0 0 100n {vdd} 1055.3462n {vdd} 1055.4462n 0
+ 1255.3462n 0 1255.4462n {vdd})
vpark7 park7_source 0 pwl(0 0 100n {vdd} 1070.7308n {vdd} 1070.8308n 0
+ 1178.4231n 0 1178.5231n {vdd} 1270.7308n {vdd} 1270.8308n 0
+ 1378.4231n 0 1378.5231n {vdd} 1470.7308n {vdd} 1470.8308n 0
+ 1578.4231n 0 1578.5231n {vdd})
vup7 up7_source 0 pwl(0 0 1070.7308n 0 1070.8308n {vdd} 1270.7308n {vdd}
+ 1270.8308n 0)
vupn7 upn7_source 0 pwl(0 0 100n {vdd} 1070.7308n {vdd} 1070.8308n 0
+ 1270.7308n 0 1270.8308n {vdd})
vpark6 park6_source 0 pwl(0 0 100n {vdd} 1086.1154n {vdd} 1086.2154n 0
+ 1178.4231n 0 1178.5231n {vdd} 1286.1154n {vdd} 1286.2154n 0
+ 1378.4231n 0 1378.5231n {vdd} 1486.1154n {vdd} 1486.2154n 0
+ 1578.4231n 0 1578.5231n {vdd})
vup6 up6_source 0 pwl(0 0 1086.1154n 0 1086.2154n {vdd} 1286.1154n {vdd}
+ 1286.2154n 0)
vupn6 upn6_source 0 pwl(0 0 100n {vdd} 1086.1154n {vdd} 1086.2154n 0
+ 1286.1154n 0 1286.2154n {vdd})
vpark5 park5_source 0 pwl(0 0 100n {vdd} 1101.5n {vdd} 1101.6n 0
+ 1178.4231n 0 1178.5231n {vdd} 1301.5n {vdd} 1301.6n 0
+ 1378.4231n 0 1378.5231n {vdd} 1501.5n {vdd} 1501.6n 0
+ 1578.4231n 0 1578.5231n {vdd})
vup5 up5_source 0 pwl(0 0 1101.5n 0 1101.6n {vdd} 1301.5n {vdd}
+ 1301.6n 0)
vupn5 upn5_source 0 pwl(0 0 100n {vdd} 1101.5n {vdd} 1101.6n 0
+ 1301.5n 0 1301.6n {vdd})
vpark4 park4_source 0 pwl(0 0 100n {vdd} 1116.8846n {vdd} 1116.9846n 0
+ 1178.4231n 0 1178.5231n {vdd} 1316.8846n {vdd} 1316.9846n 0
+ 1378.4231n 0 1378.5231n {vdd} 1516.8846n {vdd} 1516.9846n 0
+ 1578.4231n 0 1578.5231n {vdd})
vup4 up4_source 0 pwl(0 0 1116.8846n 0 1116.9846n {vdd} 1316.8846n {vdd}
+ 1316.9846n 0)
vupn4 upn4_source 0 pwl(0 0 100n {vdd} 1116.8846n {vdd} 1116.9846n 0
+ 1316.8846n 0 1316.9846n {vdd})
vpark3 park3_source 0 pwl(0 0 100n {vdd} 1132.2692n {vdd} 1132.3692n 0
+ 1178.4231n 0 1178.5231n {vdd} 1332.2692n {vdd} 1332.3692n 0
+ 1378.4231n 0 1378.5231n {vdd} 1532.2692n {vdd} 1532.3692n 0
+ 1578.4231n 0 1578.5231n {vdd})
vup3 up3_source 0 pwl(0 0 1132.2692n 0 1132.3692n {vdd} 1332.2692n {vdd}
+ 1332.3692n 0)
vupn3 upn3_source 0 pwl(0 0 100n {vdd} 1132.2692n {vdd} 1132.3692n 0
+ 1332.2692n 0 1332.3692n {vdd})
vpark2 park2_source 0 pwl(0 0 100n {vdd} 1147.6538n {vdd} 1147.7538n 0
+ 1178.4231n 0 1178.5231n {vdd} 1347.6538n {vdd} 1347.7538n 0
+ 1378.4231n 0 1378.5231n {vdd} 1547.6538n {vdd} 1547.7538n 0
+ 1578.4231n 0 1578.5231n {vdd})
vup2 up2_source 0 pwl(0 0 1147.6538n 0 1147.7538n {vdd} 1347.6538n {vdd}
+ 1347.7538n 0)
vupn2 upn2_source 0 pwl(0 0 100n {vdd} 1147.6538n {vdd} 1147.7538n 0
+ 1347.6538n 0 1347.7538n {vdd})
vpark1 park1_source 0 pwl(0 0 100n {vdd} 1163.0385n {vdd} 1163.1385n 0
+ 1178.4231n 0 1178.5231n {vdd} 1363.0385n {vdd} 1363.1385n 0
+ 1378.4231n 0 1378.5231n {vdd} 1563.0385n {vdd} 1563.1385n 0
+ 1578.4231n 0 1578.5231n {vdd})
vup1 up1_source 0 pwl(0 0 1163.0385n 0 1163.1385n {vdd} 1363.0385n {vdd}
+ 1363.1385n 0)
vupn1 upn1_source 0 pwl(0 0 100n {vdd} 1163.0385n {vdd} 1163.1385n 0
+ 1363.0385n 0 1363.1385n {vdd})

* drive every control through 1 kohm
rsmp smp_source smp 1k
rlrst lrst_source lrst 1k
rpark9 park9_source park9 1k
rup9 up9_source up9 1k
rupn9 upn9_source upn9 1k
rpark8 park8_source park8 1k
rup8 up8_source up8 1k
rupn8 upn8_source upn8 1k
rpark7 park7_source park7 1k
rup7 up7_source up7 1k
rupn7 upn7_source upn7 1k
rpark6 park6_source park6 1k
rup6 up6_source up6 1k
rupn6 upn6_source upn6 1k
rpark5 park5_source park5 1k
rup5 up5_source up5 1k
rupn5 upn5_source upn5 1k
rpark4 park4_source park4 1k
rup4 up4_source up4 1k
rupn4 upn4_source upn4 1k
rpark3 park3_source park3 1k
rup3 up3_source up3 1k
rupn3 upn3_source upn3 1k
rpark2 park2_source park2 1k
rup2 up2_source up2 1k
rupn2 upn2_source upn2 1k
rpark1 park1_source park1 1k
rup1 up1_source up1 1k
rupn1 upn1_source upn1 1k

* feed each pattern its own input, so the top plates end near 0.5 V
* The input moves 5 ns after each return, while the switches hold.
vinp inp_source 0 pwl(0 0 100n 0.0609 1183.4231n 0.0609 1184.4231n 0.9391
+ 1383.4231n 0.9391 1384.4231n 0.4991)
vinn inn_source 0 pwl(0 0 100n 0.9391 1183.4231n 0.9391 1184.4231n 0.0609
+ 1383.4231n 0.0609 1384.4231n 0.5009)
rinp inp_source vinp 50
cinp vinp 0 5p
rinn inn_source vinn 50
cinn vinn 0 5p

* converter with the comparator clock low
xadc vinp vinn smp lrst low low
+ park9 park8 park7 park6 park5 park4 park3 park2 park1 high
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 low
+ upn9 upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 high
+ high low low low low low high high outp outn vrefp ibias vdd 0 adc

.options method=gear reltol=1e-3
.tran 1n 1626.6n uic

.control
save v(xadc.vcm)
run

* take the settled value at rest, before the first frame
meas tran vcm_early find v(xadc.vcm) at=800n
meas tran vcm_settled find v(xadc.vcm) at=1000n
let rest_drift_mv = (vcm_settled - vcm_early)*1e3

* read the first sampling instant, which follows no return
meas tran vcm_first find v(xadc.vcm) at=1024.5769n
let sample_error = abs(vcm_first - vcm_settled)*1e3
echo "first sample: $&sample_error mV"

* read each frame over its steps and at the next sampling instant
let frame = 200n
let convert_error = 0
let return_peak = 0
let index = 0
while index < 3
  let step_start = 1039.9615n + index*frame
  let return_time = 1178.4231n + index*frame
  let sample_time = 1224.5769n + index*frame
  meas tran convert_high max v(xadc.vcm) from=$&step_start to=$&return_time
  meas tran convert_low min v(xadc.vcm) from=$&step_start to=$&return_time
  meas tran kick_high max v(xadc.vcm) from=$&return_time to=$&sample_time
  meas tran vcm_sample find v(xadc.vcm) at=$&sample_time
  let sample_mv = (vcm_sample - vcm_settled)*1e3
  let convert_mv = max(abs(convert_high - vcm_settled), abs(convert_low - vcm_settled))*1e3
  let kick_mv = (kick_high - vcm_settled)*1e3
  echo "frame $&index: $&sample_mv mV at sampling, $&kick_mv mV peak after the return, $&convert_mv mV worst during the steps"
  if abs(sample_mv) > sample_error
    let sample_error = abs(sample_mv)
  end
  if convert_mv > convert_error
    let convert_error = convert_mv
  end
  if kick_mv > return_peak
    let return_peak = kick_mv
  end
  let index = index + 1
end

echo "vcm_settled_v = $&vcm_settled"
echo "vcm_rest_drift_mv = $&rest_drift_mv"
echo "vcm_return_peak_mv = $&return_peak"
echo "vcm_convert_error_mv = $&convert_error"
echo "vcm_sample_error_mv = $&sample_error"
.endc

.end
