comparator input-referred noise estimate

.param cm=0.5 tpulse=100n apulse=1m tramp=300p
* Tighten chgtol. With the default, a clock edge late in a long run stopped the timestep.
.options method=gear reltol=1e-4 chgtol=1e-16

* ramp the supply and set trim code 16
* Every bias source carries its own DC value for the operating point of .noise, while a
* transient starts from 0 V on the ramp.
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vtrim4 trim4 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* pulse the inputs of a clocked copy
* Both copies see ideal sources, so the noise of the source network is not counted.
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 7.59n 15.385n)
vcmclocked cmclocked 0 dc {cm} pwl(0 0 {tramp} {cm})
vpulsep inpclocked cmclocked pulse(0 {apulse/2} {tpulse} 1p 1p 99p 100n)
vpulsen innclocked cmclocked pulse(0 {-apulse/2} {tpulse} 1p 1p 99p 100n)
xclocked inpclocked innclocked clk trim4 trim3 trim2 trim1 trim0 outpclocked outnclocked vdd 0 comparator

* hold a static copy where integration starts
vclkhigh clkhigh 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vcmheld cmheld 0 dc {cm} pwl(0 0 {tramp} {cm})
vdiff inpheld cmheld dc 0 ac 1
xheld inpheld cmheld clkhigh trim4 trim3 trim2 trim1 trim0 outpheld outnheld vdd 0 comparator
lholdp xheld.drainp vdd 1e12
lholdn xheld.drainn vdd 1e12

.control
save v(xclocked.latchp) v(xclocked.latchn)
set worst = 0
foreach cmv 0.47 0.50
  alterparam cm = $cmv

  * find the observation point without a pulse
  * Shrink the holding inductors for every transient. At 1e12 H they stop the timestep.
  alterparam tpulse = 100n
  reset
  alter lholdp = 1n
  alter lholdn = 1n
  tran 5p 6n
  let split = v(xclocked.latchp) - v(xclocked.latchn)
  let splitsize = abs(split)
  let tobs = -1
  meas tran tobs when splitsize=0.1 > /dev/null
  meas tran splitbase find split at=tobs > /dev/null
  if tobs < 0
    echo "FAIL: latch did not resolve at cm $cmv"
  end
  set tobsv = "$&tobs"
  set basev = "$&splitbase"

  * weigh a pulse at each step up to the observation point
  * ngspice has no periodic noise analysis, so the noise bandwidth comes from the
  * impulse sensitivity. A 1 mV pulse of 100 ps at time t changes the latch split at the
  * observation point, when the latch nodes are 100 mV apart, by w(t) per volt-second.
  * White input noise of one-sided density S then has the variance S times
  * B = sum(w^2 dt) / (2 (sum(w dt))^2), which is 1/(2T) for an even window of length T.
  set tpv = 1n
  set sumw = 0
  set sumw2 = 0
  let remaining = 1
  while remaining > 0
    alterparam tpulse = $tpv
    reset
    alter lholdp = 1n
    alter lholdn = 1n
    tran 5p 6n
    let split = v(xclocked.latchp) - v(xclocked.latchn)
    meas tran splitpulse find split at=$tobsv > /dev/null
    let weight = (splitpulse - $basev) / (1m * 100p)
    let sumwnext = $sumw + weight * 100p
    let sumw2next = $sumw2 + weight * weight * 100p
    set sumw = "$&sumwnext"
    set sumw2 = "$&sumw2next"
    let tnext = $tpv + 100p
    set tpv = "$&tnext"
    let remaining = $tobsv - tnext
  end
  let bandwidth = $sumw2 / (2 * $sumw * $sumw)
  set bandwidthv = "$&bandwidth"

  * integrate the input-referred density over that bandwidth
  * The density is the .noise of the static copy, clk high and both integrating nodes
  * held at vdd through the inductors, which counts the input pair and the tail. It is
  * integrated from 1 kHz to B. Latch noise after regeneration starts and the kT/C of the
  * precharge are not in the estimate.
  alterparam tpulse = 100n
  reset
  noise v(xheld.drainp, xheld.drainn) vdiff dec 200 1k $bandwidthv
  let rms = inoise_total * 1e6
  echo "cm $cmv bandwidth $bandwidthv Hz rms $&rms uV"
  if rms > $worst
    set worst = "$&rms"
  end
end
echo "noise_uv_rms = $worst"
.endc
.end
