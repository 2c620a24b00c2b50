comparator trim range

.param cm=0.485 vtest=0 bit4=1 bit3=0 bit2=0 bit1=0 bit0=0 tramp=300p
* Tighten chgtol. With the default, a clock edge late in a long run stopped the timestep.
.options method=gear reltol=1e-4 chgtol=1e-16

* ramp the supply
vsup vdd 0 pwl(0 0 {tramp} {vdd})

* drive the clock through a gate's output resistance
vclk clksrc 0 pulse(0 {vdd} 6n 100p 100p 7.59n 15.385n)
rclk clksrc clk 1k

* drive the top plates through the bench resistance
* The plates start from 0 V with the supply, and the clock waits for them to settle
* within 0.2% on the 1k.
vinp srcp 0 pwl(0 0 {tramp} {cm+vtest/2})
vinn srcn 0 pwl(0 0 {tramp} {cm-vtest/2})
rinp srcp inp 1k
rinn srcn inn 1k
xplatep inp 0 cap_cmim w=23.04u l=23.04u
xplaten inn 0 cap_cmim w=23.04u l=23.04u

* set the trim code
vtrim4 trimsrc4 0 pwl(0 0 {tramp} {vdd*bit4})
vtrim3 trimsrc3 0 pwl(0 0 {tramp} {vdd*bit3})
vtrim2 trimsrc2 0 pwl(0 0 {tramp} {vdd*bit2})
vtrim1 trimsrc1 0 pwl(0 0 {tramp} {vdd*bit1})
vtrim0 trimsrc0 0 pwl(0 0 {tramp} {vdd*bit0})
rtrim4 trimsrc4 trim4 1k
rtrim3 trimsrc3 trim3 1k
rtrim2 trimsrc2 trim2 1k
rtrim1 trimsrc1 trim1 1k
rtrim0 trimsrc0 trim0 1k

xdut inp inn clk trim4 trim3 trim2 trim1 trim0 outp outn vdd 0 comparator
cloadp outp 0 5f
cloadn outn 0 5f

.control
save v(outp) v(outn)
foreach code 0 15 16 31
  let bits = $code
  let b4 = floor(bits / 16)
  let b3 = floor(bits / 8) - 2 * floor(bits / 16)
  let b2 = floor(bits / 4) - 2 * floor(bits / 8)
  let b1 = floor(bits / 2) - 2 * floor(bits / 4)
  let b0 = bits - 2 * floor(bits / 2)
  alterparam bit4 = $&b4
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0

  * bisect the trip point
  * Halve a +-40 mV bracket 12 times, each trial one decision from power-up read
  * before clk falls. The midpoint then lies within 10 uV, or 0.005 LSB, of the trip.
  set lo = -40m
  set hi = 40m
  repeat 12
    let mid = ($lo + $hi) / 2
    set midv = "$&mid"
    alterparam vtest = $midv
    reset
    tran 10p 13.5n
    let decision = v(outp)[length(time)-1] - v(outn)[length(time)-1]
    if decision > 0
      set hi = $midv
    else
      set lo = $midv
    end
  end
  let trip = ($lo + $hi) / 2 * 1000
  set trip$code = "$&trip"
  echo "code $code trip $&trip mV"
end

* summarize in LSB of 1.953 mV
* The range is half the span from code 0 to code 31, the reach either side of the middle.
let lsb = 1.953125
let span = $trip31 - $trip0
let step = span / 31 / lsb
let range = span / 2 / lsb
let midstep = ($trip16 - $trip15) / lsb
echo "step from code 15 to 16 $&midstep LSB"
echo "trip_mv = $trip16"
echo "trim_step_lsb = $&step"
echo "trim_range_lsb = $&range"
.endc
.end
