* Ramp generator testbench

.include spice/bias.spice
.include spice/pwm_comparator.spice
.include spice/ramp.spice

.param offset=0.028
.param vd05={0.05 * 0.8 - offset}
.param vd40={0.40 * 0.8 - offset}
.param vd60={0.60 * 0.8 - offset}
.param vd69={0.69 * 0.8 - offset}

* Supplies, bias and references
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vramp rampsupply 0 {vdd}
Rramp rampsupply vddramp 1
Ibias supply vbn 10u
Rbiasleak supply vbn 10meg
Xbias vbn vbp vdd 0 bias
Vref refsrc 0 0.8
Rref refsrc vref 100

* Synchronizer edges, 1 us apart
Vpsp pspsrc 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
Rpsp pspsrc ps_p 500
Vpsn psnsrc 0 pulse(0 {vdd} 2u 1n 1n 999n 2u)
Rpsn psnsrc ps_n 500

* Enable between two edges
Ven ensrc 0 pwl(0 0 2.5u 0 2.501u {vdd})
Ren ensrc pwm_en 500

* Duty control, four pulses at each D
Vduty vdsrc 0 pwl(0 {vd05} 6.8u {vd05} 6.801u {vd40} 10.8u {vd40} 10.801u {vd60} 14.8u {vd60} 14.801u {vd69})
Rduty vdsrc vd 1k

* Device under test and its comparator
Xramp ps_p ps_n vcomp pwm_en vref vddramp vbn vbp ramp pwm 0 ramp
Xcomparator ramp vd vdd vbn vcomp 0 pwm_comparator

* Estimated load of the deadtime input and its wire
Cpwm pwm 0 20f

.save v(pwm) v(ramp) v(vd) i(vramp)

.control
set num_threads=1
tran 0.2n 19.2u

* Find the first pulse after pwm_en
let half = v(pwm)[0] * 0 + 0.5 * vecmax(v(pwm))
let tfirst = -1
meas tran tfirst when v(pwm)=$&half rise=1
let first_ok = 0
if tfirst > 3u & tfirst < 3.02u
  let first_ok = 1
end
let first_delay_ns = (tfirst - 3u) * 1e9
echo "first pulse starts $&first_delay_ns ns after the edge at 3 us"
echo "first_ok = $&first_ok"

* Measure the ramp slope during a D = 0.6 pulse
let tlow = -1
let thigh = -1
meas tran tlow when v(ramp)=0.1 rise=1 td=11u
meas tran thigh when v(ramp)=0.4 rise=1 td=11u
let slope_v_per_us = 0.3 / (thigh - tlow) / 1e6
echo "slope_v_per_us = $&slope_v_per_us"

* Measure every on-time
let ontime = vector(16)
let count = 0
let edge = 3
while edge < 19
  let start = edge * 1u - 20n
  let trise = -1
  let tfall = -1
  meas tran trise when v(pwm)=$&half rise=1 td=$&start
  meas tran tfall when v(pwm)=$&half fall=1 td=$&start
  if trise > start & trise < start + 100n & tfall > trise
    let ontime[edge - 3] = (tfall - trise) * 1e9
    let count = count + 1
  end
  let edge = edge + 1
end

* Report each D when every pulse was found
if count = 16
  let level = vector(4)
  meas tran vdlevel find v(vd) at=5u
  let level[0] = vdlevel
  meas tran vdlevel find v(vd) at=9u
  let level[1] = vdlevel
  meas tran vdlevel find v(vd) at=13u
  let level[2] = vdlevel
  meas tran vdlevel find v(vd) at=17u
  let level[3] = vdlevel
  let mean = vector(4)
  let spread = vector(4)
  let group = 0
  while group < 4
    let total = 0
    let index = 0
    while index < 4
      let total = total + ontime[4 * group + index]
      let index = index + 1
    end
    let mean[group] = total / 4
    let worst = 0
    let index = 0
    while index < 4
      let deviation = abs(ontime[4 * group + index] - mean[group])
      if deviation > worst
        let worst = deviation
      end
      let index = index + 1
    end
    let spread[group] = worst
    let group = group + 1
  end
  let ontime_d05_ns = mean[0]
  let ontime_d40_ns = mean[1]
  let ontime_d60_ns = mean[2]
  let ontime_d69_ns = mean[3]
  let spread_d05_ns = spread[0]
  let spread_d40_ns = spread[1]
  let spread_d60_ns = spread[2]
  let spread_d69_ns = spread[3]
  echo "on-times in ns: $&ontime"
  echo "ontime_d05_ns = $&ontime_d05_ns"
  echo "spread_d05_ns = $&spread_d05_ns"
  let vd_d40_v = level[1]
  echo "ontime_d40_ns = $&ontime_d40_ns"
  echo "vd_d40_v = $&vd_d40_v"
  echo "spread_d40_ns = $&spread_d40_ns"
  echo "ontime_d60_ns = $&ontime_d60_ns"
  echo "spread_d60_ns = $&spread_d60_ns"
  echo "ontime_d69_ns = $&ontime_d69_ns"
  echo "spread_d69_ns = $&spread_d69_ns"

* Fit the offset at D = 0.40, then check every pulse against D TL
  let offset_mv = (ontime_d40_ns / 1000 * 0.8 - level[1]) * 1e3
  let worst = 0
  let pulse = 0
  while pulse < 16
    let expected = (level[floor(pulse / 4)] + offset_mv / 1e3) / 0.8 * 1000
    let error = abs(ontime[pulse] - expected)
    if error > worst
      let worst = error
    end
    let pulse = pulse + 1
  end
  let ontime_err_ns = worst
  echo "offset_mv = $&offset_mv"
  echo "ontime_err_ns = $&ontime_err_ns"
else
  echo "pulses found: $&count of 16"
end

* Report the ramp block supply current
meas tran ramp_avg avg i(vramp) from=7u to=11u
let idd_ramp_ua = -ramp_avg * 1e6
echo "idd_ramp_ua = $&idd_ramp_ua"
.endc

.end
