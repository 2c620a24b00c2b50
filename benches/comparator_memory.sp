comparator decision memory

.param cm=0.5 vprevious=5m vtest=0 tramp=300p
* Tighten chgtol. With the default, a clock edge late in a long run stopped the timestep.
.options method=gear reltol=1e-4 chgtol=1e-16

* ramp the supply
vsup vdd 0 pwl(0 0 {tramp} {vdd})

* drive the clock through a gate's output resistance
vclk clksrc 0 pulse(0 {vdd} 2n 100p 100p 7.59n 15.385n)
rclk clksrc clk 1k

* drive the top plates through the bench resistance
* The first decision sets the hold stage. The test input follows while clk is low and
* settles to a few parts per million on the 1k before the second decision.
vinp srcp 0 pwl(0 0 {tramp} {cm+vprevious/2} 9.9n {cm+vprevious/2} 10n {cm+vtest/2})
vinn srcn 0 pwl(0 0 {tramp} {cm-vprevious/2} 9.9n {cm-vprevious/2} 10n {cm-vtest/2})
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
save v(outp) v(outn)
set firstwrong = 0
foreach previous 5m -5m
  alterparam vprevious = $previous

  * check that the first decision set the hold stage
  alterparam vtest = 0
  reset
  tran 10p 9.5n
  let first = v(outp)[length(time)-1] - v(outn)[length(time)-1]
  if first * $previous < 0
    echo "FAIL: the first decision at $previous went the wrong way"
    set firstwrong = 1
  end

  * bisect the trip point of the second decision
  * Halve a +-4 mV bracket 11 times, which leaves the trip within 4 uV.
  set lo = -4m
  set hi = 4m
  repeat 11
    let mid = ($lo + $hi) / 2
    set midv = "$&mid"
    alterparam vtest = $midv
    reset
    tran 10p 24.9n
    let decision = v(outp)[length(time)-1] - v(outn)[length(time)-1]
    if decision > 0
      set hi = $midv
    else
      set lo = $midv
    end
  end
  let trip = ($lo + $hi) / 2 * 1e6
  if $previous > 0
    set tripafterhigh = "$&trip"
  else
    set tripafterlow = "$&trip"
  end
  echo "trip after a first decision at $previous: $&trip uV"
end

* report the shift between the two histories
let memory = abs($tripafterhigh - $tripafterlow)
if $firstwrong > 0
  let memory = 99999
end
echo "memory_uv = $&memory"
.endc
.end
