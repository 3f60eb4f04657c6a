rolda_seq block testbench
.include ../../spice/rolda_seq.spice

.csparam vmid={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}

* sequenced instance
vsupply vdd 0 {vdd}
* en gives a high pulse from off, a wake and low pulses of 2, 30 and 80 ns
ven enable 0 pwl(0 0 0.1u 0 0.105u {vdd} 0.3u {vdd} 0.305u 0 0.6u 0 0.605u {vdd}
+ 3.6u {vdd} 3.605u 0 3.607u 0 3.612u {vdd}
+ 6.6u {vdd} 6.605u 0 6.635u 0 6.640u {vdd}
+ 9.6u {vdd} 9.605u 0 9.685u 0 9.690u {vdd} 12.8u {vdd})
rsource enable en 1k
xdut en bias_on bias_onb casc_on casc_onb ota_on ota_onb vdd 0 rolda_seq
xload1 bias_on 0 cap_cmim w=11.5u l=11.5u
xload2 bias_onb 0 cap_cmim w=11.5u l=11.5u
xload3 casc_on 0 cap_cmim w=11.5u l=11.5u
xload4 casc_onb 0 cap_cmim w=11.5u l=11.5u
xload5 ota_on 0 cap_cmim w=11.5u l=11.5u
xload6 ota_onb 0 cap_cmim w=11.5u l=11.5u

* power-up with en tied to the rising supply
vramp supply_ramp 0 pwl(0 0 10u 3.0 12.8u 3.0)
xpowerup supply_ramp powerup_bias_on powerup_bias_onb powerup_casc_on powerup_casc_onb
+ powerup_ota_on powerup_ota_onb supply_ramp 0 rolda_seq
xload7 powerup_bias_on 0 cap_cmim w=11.5u l=11.5u
xload8 powerup_bias_onb 0 cap_cmim w=11.5u l=11.5u
xload9 powerup_casc_on 0 cap_cmim w=11.5u l=11.5u
xload10 powerup_casc_onb 0 cap_cmim w=11.5u l=11.5u
xload11 powerup_ota_on 0 cap_cmim w=11.5u l=11.5u
xload12 powerup_ota_onb 0 cap_cmim w=11.5u l=11.5u

* disabled instance for leakage
vsupply_off supply_off 0 {vdd}
xoff 0 off_bias_on off_bias_onb off_casc_on off_casc_onb off_ota_on off_ota_onb supply_off 0 rolda_seq

.control
save v(en) v(bias_on) v(bias_onb) v(casc_on) v(casc_onb) v(ota_on) v(ota_onb)
+ v(xdut.ramp1) v(xdut.ramp2) v(powerup_bias_on) v(powerup_bias_onb) v(powerup_casc_on)
+ v(powerup_casc_onb) v(powerup_ota_on) v(powerup_ota_onb) i(vsupply_off)
tran 1n 12.8u 0 2n

* high pulse shorter than t1 from off
meas tran hp_bias_rise when v(bias_on)=$&vmid rise=1 from=0.05u to=0.55u
meas tran hp_bias_fall when v(bias_on)=$&vmid fall=1 from=0.05u to=0.55u
meas tran hp_casc_max max v(casc_on) from=0.05u to=0.55u
meas tran hp_ota_max max v(ota_on) from=0.05u to=0.55u
let high_pulse_bias_on_us = (hp_bias_fall - hp_bias_rise)*1e6
let high_pulse_casc_on_max_v = hp_casc_max
let high_pulse_ota_on_max_v = hp_ota_max

* wake
meas tran wk_en when v(en)=$&vmid rise=1 from=0.55u to=0.7u
meas tran wk_bias when v(bias_on)=$&vmid rise=1 from=0.55u to=3.55u
meas tran wk_biasb when v(bias_onb)=$&vmid fall=1 from=0.55u to=3.55u
meas tran wk_casc when v(casc_on)=$&vmid rise=1 from=0.55u to=3.55u
meas tran wk_cascb when v(casc_onb)=$&vmid fall=1 from=0.55u to=3.55u
meas tran wk_ota when v(ota_on)=$&vmid rise=1 from=0.55u to=3.55u
meas tran wk_otab when v(ota_onb)=$&vmid fall=1 from=0.55u to=3.55u
let wake_bias_on_ns = (wk_bias - wk_en)*1e9
let t1_us = (wk_casc - wk_bias)*1e6
let t2_us = (wk_ota - wk_bias)*1e6
let t2_minus_t1_us = (wk_ota - wk_casc)*1e6
let skew_bias_ns = (wk_biasb - wk_bias)*1e9
let skew_casc_ns = (wk_cascb - wk_casc)*1e9
let skew_ota_ns = (wk_otab - wk_ota)*1e9

* output edges, 10 to 90 percent
meas tran rise_bias trig v(bias_on) val=$&vlow rise=1 from=0.55u targ v(bias_on) val=$&vhigh rise=1 from=0.55u
meas tran rise_casc trig v(casc_on) val=$&vlow rise=1 from=0.55u targ v(casc_on) val=$&vhigh rise=1 from=0.55u
meas tran rise_ota trig v(ota_on) val=$&vlow rise=1 from=0.55u targ v(ota_on) val=$&vhigh rise=1 from=0.55u
meas tran fall_biasb trig v(bias_onb) val=$&vhigh fall=1 from=0.55u targ v(bias_onb) val=$&vlow fall=1 from=0.55u
meas tran fall_cascb trig v(casc_onb) val=$&vhigh fall=1 from=0.55u targ v(casc_onb) val=$&vlow fall=1 from=0.55u
meas tran fall_otab trig v(ota_onb) val=$&vhigh fall=1 from=0.55u targ v(ota_onb) val=$&vlow fall=1 from=0.55u
let edge_rise_max_ns = max(rise_bias, max(rise_casc, rise_ota))*1e9
let edge_fall_max_ns = max(fall_biasb, max(fall_cascb, fall_otab))*1e9

* low pulses while fully on
meas tran p2_en_fall when v(en)=$&vmid fall=1 from=3.55u to=6.55u
meas tran p2_en_rise when v(en)=$&vmid rise=1 from=3.55u to=6.55u
meas tran p2_ota_fall when v(ota_on)=$&vmid fall=1 from=3.55u to=6.55u
meas tran p2_bias when v(bias_on)=$&vmid rise=1 from=3.55u to=6.55u
meas tran p2_casc when v(casc_on)=$&vmid rise=1 from=3.55u to=6.55u
meas tran p2_ota when v(ota_on)=$&vmid rise=1 from=3.55u to=6.55u
meas tran p2_ramp1 find v(xdut.ramp1) at=$&p2_bias
meas tran p2_ramp2 find v(xdut.ramp2) at=$&p2_casc
let pulse_2ns_ota_off_ns = (p2_ota_fall - p2_en_fall)*1e9
let pulse_2ns_ota_return_us = (p2_ota - p2_en_rise)*1e6
let pulse_2ns_t1_us = (p2_casc - p2_bias)*1e6
let pulse_2ns_t2_us = (p2_ota - p2_bias)*1e6

meas tran p30_en_fall when v(en)=$&vmid fall=1 from=6.55u to=9.55u
meas tran p30_en_rise when v(en)=$&vmid rise=1 from=6.55u to=9.55u
meas tran p30_ota_fall when v(ota_on)=$&vmid fall=1 from=6.55u to=9.55u
meas tran p30_bias when v(bias_on)=$&vmid rise=1 from=6.55u to=9.55u
meas tran p30_casc when v(casc_on)=$&vmid rise=1 from=6.55u to=9.55u
meas tran p30_ota when v(ota_on)=$&vmid rise=1 from=6.55u to=9.55u
meas tran p30_ramp1 find v(xdut.ramp1) at=$&p30_bias
meas tran p30_ramp2 find v(xdut.ramp2) at=$&p30_casc
let pulse_30ns_ota_off_ns = (p30_ota_fall - p30_en_fall)*1e9
let pulse_30ns_ota_return_us = (p30_ota - p30_en_rise)*1e6
let pulse_30ns_t1_us = (p30_casc - p30_bias)*1e6
let pulse_30ns_t2_us = (p30_ota - p30_bias)*1e6

meas tran p80_en_fall when v(en)=$&vmid fall=1 from=9.55u to=12.8u
meas tran p80_en_rise when v(en)=$&vmid rise=1 from=9.55u to=12.8u
meas tran p80_ota_fall when v(ota_on)=$&vmid fall=1 from=9.55u to=12.8u
meas tran p80_bias when v(bias_on)=$&vmid rise=1 from=9.55u to=12.8u
meas tran p80_casc when v(casc_on)=$&vmid rise=1 from=9.55u to=12.8u
meas tran p80_ota when v(ota_on)=$&vmid rise=1 from=9.55u to=12.8u
meas tran p80_ramp1 find v(xdut.ramp1) at=$&p80_bias
meas tran p80_ramp2 find v(xdut.ramp2) at=$&p80_casc
let pulse_80ns_ota_off_ns = (p80_ota_fall - p80_en_fall)*1e9
let pulse_80ns_ota_return_us = (p80_ota - p80_en_rise)*1e6
let pulse_80ns_t1_us = (p80_casc - p80_bias)*1e6
let pulse_80ns_t2_us = (p80_ota - p80_bias)*1e6

* restart after each low pulse against a clean wake
let restart_t1_error_pct = 100*max(abs(pulse_2ns_t1_us - t1_us), max(abs(pulse_30ns_t1_us - t1_us), abs(pulse_80ns_t1_us - t1_us)))/t1_us

* delay capacitor voltage when its charge restarts
let restart_ramp_max_mv = max(max(abs(p2_ramp1), abs(p2_ramp2)), max(max(abs(p30_ramp1), abs(p30_ramp2)), max(abs(p80_ramp1), abs(p80_ramp2))))*1e3

* power-up
meas tran pu_bias when v(powerup_bias_on)=1.5 rise=1
meas tran pu_casc when v(powerup_casc_on)=1.5 rise=1
meas tran pu_ota when v(powerup_ota_on)=1.5 rise=1
meas tran pu_bias_end find v(powerup_bias_on) at=12.8u
meas tran pu_casc_end find v(powerup_casc_on) at=12.8u
meas tran pu_ota_end find v(powerup_ota_on) at=12.8u
meas tran pu_biasb_end find v(powerup_bias_onb) at=12.8u
meas tran pu_cascb_end find v(powerup_casc_onb) at=12.8u
meas tran pu_otab_end find v(powerup_ota_onb) at=12.8u
let powerup_bias_on_us = pu_bias*1e6
let powerup_casc_on_us = pu_casc*1e6
let powerup_ota_on_us = pu_ota*1e6
let powerup_on_end_min_v = min(pu_bias_end, min(pu_casc_end, pu_ota_end))
let powerup_onb_end_max_v = max(pu_biasb_end, max(pu_cascb_end, pu_otab_end))

* disabled leakage
meas tran off_current avg i(vsupply_off) from=11.8u to=12.8u
let leak_off_na = -off_current*1e9

* a failed measure leaves its figure undefined, printed as failed
foreach name high_pulse_bias_on_us high_pulse_casc_on_max_v high_pulse_ota_on_max_v wake_bias_on_ns t1_us t2_us t2_minus_t1_us skew_bias_ns skew_casc_ns skew_ota_ns edge_rise_max_ns edge_fall_max_ns pulse_2ns_ota_off_ns pulse_2ns_ota_return_us pulse_2ns_t1_us pulse_2ns_t2_us pulse_30ns_ota_off_ns pulse_30ns_ota_return_us pulse_30ns_t1_us pulse_30ns_t2_us pulse_80ns_ota_off_ns pulse_80ns_ota_return_us pulse_80ns_t1_us pulse_80ns_t2_us restart_ramp_max_mv restart_t1_error_pct powerup_bias_on_us powerup_casc_on_us powerup_ota_on_us powerup_on_end_min_v powerup_onb_end_max_v leak_off_na
  if length($name) > 0
    let value = $name
    echo "$name = $&value"
  else
    echo "$name = failed"
  end
end
.endc

.end
