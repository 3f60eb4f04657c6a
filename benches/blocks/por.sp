rolda_por block testbench
.include ../../spice/rolda_por.spice

* 0 to the corner supply in 20 ms, held for 2 ms, back to 0 in 20 ms. A 2 ms ramp
* already moves each trip outwards by about 30 mV, because the nodes charge from nA.
vsupply vdd 0 pwl(0 0 20m {vdd} 22m {vdd} 42m 0 42.4m 0)
xdut vdd 0 ok rolda_por
xload ok 0 cap_cmim w=11.5u l=11.5u

* fast ramps, held to the end
vsupply_1us vdd_1us 0 pwl(0 0 1u {vdd})
xdut_1us vdd_1us 0 ok_1us rolda_por
xload_1us ok_1us 0 cap_cmim w=11.5u l=11.5u

vsupply_10us vdd_10us 0 pwl(0 0 10u {vdd})
xdut_10us vdd_10us 0 ok_10us rolda_por
xload_10us ok_10us 0 cap_cmim w=11.5u l=11.5u

vsupply_100us vdd_100us 0 pwl(0 0 100u {vdd})
xdut_100us vdd_100us 0 ok_100us rolda_por
xload_100us ok_100us 0 cap_cmim w=11.5u l=11.5u

.control
save v(vdd) v(ok) i(vsupply) v(vdd_1us) v(ok_1us) v(vdd_10us) v(ok_10us) v(vdd_100us) v(ok_100us)
tran 20u 42.4m 0 20u
let half = v(vdd)/2

* trip points
meas tran rise_time when v(ok)=half rise=1 from=0 to=22m
meas tran fall_time when v(ok)=half fall=1 from=22m to=42m
meas tran rise_supply find v(vdd) at=rise_time
meas tran fall_supply find v(vdd) at=fall_time
let rise_trip_v = rise_supply
let fall_trip_v = fall_supply
let hysteresis_v = rise_supply - fall_supply
let headroom_v = 3.0 - rise_trip_v - hysteresis_v

* ok before the rising trip, up to 1 ms ahead of it
let start_end = rise_time - 1m
meas tran start_max max v(ok) from=0 to=start_end
let ok_start_max_v = start_max

* full supply
meas tran full_current avg i(vsupply) from=21m to=22m
meas tran full_ok avg v(ok) from=21m to=22m
let idd_full_ua = -full_current*1e6
let ok_full_v = full_ok

* rising edges of ok, up to 22 ms
* edges are counted between time points, so a pulse narrower than one step is missed
let points = length(time)
let stop = 0
let k = 0
while k < points
  if time[k] <= 22m
    let stop = k
  end
  let k = k + 1
end
let before = stop - 1
foreach case 1us 10us 100us 20ms
  if $case eq 20ms
    let high = v(ok) gt v(vdd)/2
    let ok_end = v(ok)[stop]
  else
    let high = v(ok_$case) gt v(vdd_$case)/2
    let ok_end = v(ok_$case)[stop]
  end
  let edges = high[1,stop] gt high[0,before]
  let when = edges*time[1,stop]
  let ok_rises_$case = mean(edges)*length(edges)
  let ok_last_rise_$case = vecmax(when)
  let ok_end_$case = ok_end
end

* with no edge the last rise stays undefined
if ok_rises_1us > 0.5
  let ok_last_rise_1us_us = ok_last_rise_1us*1e6
end
if ok_rises_10us > 0.5
  let ok_last_rise_10us_us = ok_last_rise_10us*1e6
end
if ok_rises_100us > 0.5
  let ok_last_rise_100us_us = ok_last_rise_100us*1e6
end
if ok_rises_20ms > 0.5
  let ok_last_rise_20ms_ms = ok_last_rise_20ms*1e3
end

* a failed measure leaves its figure undefined, printed as failed
foreach name rise_trip_v fall_trip_v hysteresis_v headroom_v ok_start_max_v idd_full_ua ok_full_v ok_rises_1us ok_last_rise_1us_us ok_end_1us ok_rises_10us ok_last_rise_10us_us ok_end_10us ok_rises_100us ok_last_rise_100us_us ok_end_100us ok_rises_20ms ok_last_rise_20ms_ms ok_end_20ms
  if length($name) > 0
    let value = $name
    echo "$name = $&value"
  else
    echo "$name = failed"
  end
end
.endc

.end
