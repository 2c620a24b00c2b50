comparator decision time at 0.1 LSB

.param cm=0.47 vtrip=0 vfirst=-5m vsecond=0.195m vthird=-0.195m
.param tperiod=15.385n tedge=100p tramp=300p tstart=6n
.csparam vhalf={vdd/2}
.csparam tperiod={tperiod}
* Tighten chgtol. With the default, a clock edge late in a long run stopped the timestep.
.options method=gear reltol=1e-4 chgtol=1e-16

* ramp the supply
vsup vdd 0 pwl(0 0 {tramp} {vdd})

* drive the clock through a gate's output resistance
vclk clksrc 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tperiod/2-tedge} {tperiod})
rclk clksrc clk 1k

* drive the top plates through the bench resistance
* The plates start from 0 V with the supply. A trial that is judged on its first decision
* starts the clock late enough for the plates to settle within 0.2% on the 1k.
vinp srcp 0 pwl(0 0 {tramp} {cm+(vtrip+vfirst)/2} {tstart+10n} {cm+(vtrip+vfirst)/2}
+ {tstart+10.1n} {cm+(vtrip+vsecond)/2} {tstart+25n} {cm+(vtrip+vsecond)/2} {tstart+25.1n} {cm+(vtrip+vthird)/2})
vinn srcn 0 pwl(0 0 {tramp} {cm-(vtrip+vfirst)/2} {tstart+10n} {cm-(vtrip+vfirst)/2}
+ {tstart+10.1n} {cm-(vtrip+vsecond)/2} {tstart+25n} {cm-(vtrip+vsecond)/2} {tstart+25.1n} {cm-(vtrip+vthird)/2})
rinp srcp inp 1k
rinn srcn inn 1k
xplatep inp 0 cap_cmim w=23.04u l=23.04u
xplaten inn 0 cap_cmim w=23.04u l=23.04u

* load the trim array at code 16
vtrim4 trimsrc4 0 pwl(0 0 {tramp} {vdd})
rtrim4 trimsrc4 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xdut inp inn clk trim4 trim3 trim2 trim1 trim0 outp outn vdd 0 comparator
cloadp outp 0 5f
cloadn outn 0 5f

.control
save v(clk) v(outp) v(outn)
set worst = 0
foreach cmv 0.47 0.50
  alterparam cm = $cmv

  * bisect the trip point with one decision after reset
  set lo = -10m
  set hi = 10m
  alterparam tstart = 6n
  repeat 12
    let mid = ($lo + $hi) / 2
    set midv = "$&mid"
    alterparam vtrip = 0
    alterparam vfirst = $midv
    reset
    tran 10p 13.5n
    let decision = v(outp)[length(time)-1] - v(outn)[length(time)-1]
    if decision > 0
      set hi = $midv
    else
      set lo = $midv
    end
  end
  let trip = ($lo + $hi) / 2
  set tripv = "$&trip"

  * time a rising outp, then a rising outn
  * Step the inputs from the trip point so that the half step of code 16 neither adds
  * to nor takes from the 0.1 LSB. A first decision 5 mV low sets the latch, and it
  * needs no settled input, so the clock starts early.
  alterparam vtrip = $tripv
  alterparam vfirst = -5m
  alterparam tstart = 2n
  reset
  tran 10p 42n
  let tclk = -1
  let toutp = -1
  let toutn = -1
  meas tran tclk when v(clk)=vhalf rise=2 > /dev/null
  meas tran toutp when v(outp)=vhalf rise=1 td=tclk > /dev/null
  let tclk3 = tclk + tperiod
  meas tran toutn when v(outn)=vhalf rise=1 td=tclk3 > /dev/null
  let delayp = (toutp - tclk) * 1e9
  let delayn = (toutn - tclk3) * 1e9
  let delay = delayp
  if delayn > delayp
    let delay = delayn
  end
  if toutp < 0 or toutn < 0 or tclk < 0 or delay > 7.5
    echo "FAIL: no decision within the clk high time at cm $cmv"
    let delay = 99
  end
  echo "cm $cmv outp rises after $&delayp ns, outn after $&delayn ns"
  let cmmv = $cmv * 1000
  set cmname = "$&cmmv"
  echo "decide_ns_cm$cmname = $&delay"
  if delay > $worst
    set worst = "$&delay"
  end
end
echo "decide_ns = $worst"
.endc
.end
