* Measures of the ovp block bench

.control
* Trip and release where enable crosses half of vdd
meas tran vdd_level find v(vdd) at=1u
let half = vdd_level/2
meas tran t_trip when v(enable)=$&half fall=1 td=10u
meas tran t_release when v(enable)=$&half rise=1 td=35u
meas tran trip_v find v(vout) at=$&t_trip
meas tran release_v find v(vout) at=$&t_release

* Refuse a trip or a release on the wrong ramp
* vout turns down at 35 us, so a trip must come before and a release after.
if t_trip < 35u & t_release > 35u
  let hysteresis_v = trip_v - release_v
  echo "trip_v = $&trip_v"
  echo "release_v = $&release_v"
  echo "hysteresis_v = $&hysteresis_v"
else
  echo "note: enable crossed on the wrong ramp, no trip or release printed"
end

* enable follows pwm_en below the trip
meas tran enable_before find v(enable) at=2.5u
meas tran enable_on find v(enable) at=9u
let enable_follows = (enable_before lt 0.1 * vdd_level) * (enable_on gt 0.9 * vdd_level)
echo "enable_follows = $&enable_follows"

* Currents at vout = 4.8 V, below the release
meas tran ivdd avg i(vsense_vdd) from=8u to=10u
meas tran ivout avg i(vsense_out) from=8u to=10u
let iq_ua = ivdd * 1e6
let ivout_ua = ivout * 1e6
echo "iq_ua = $&iq_ua"
echo "ivout_ua = $&ivout_ua"
.endc
