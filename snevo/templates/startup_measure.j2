{% macro figures(late_from, prior_from, stop, settle) -%}
let vdiff = v(g1) - v(g2)
write vdiff.raw vdiff

* LATE WINDOWS
meas tran g1_late_max max v(g1) from={{ late_from }}u to={{ stop }}u
meas tran g1_late_min min v(g1) from={{ late_from }}u to={{ stop }}u
meas tran g2_late_max max v(g2) from={{ late_from }}u to={{ stop }}u
meas tran g2_late_min min v(g2) from={{ late_from }}u to={{ stop }}u
meas tran g1_prior_max max v(g1) from={{ prior_from }}u to={{ late_from }}u
meas tran g1_prior_min min v(g1) from={{ prior_from }}u to={{ late_from }}u
meas tran g2_prior_max max v(g2) from={{ prior_from }}u to={{ late_from }}u
meas tran g2_prior_min min v(g2) from={{ prior_from }}u to={{ late_from }}u
meas tran supply_current avg i(vdd) from={{ late_from }}u to={{ stop }}u

* KICK WINDOW
meas tran g1_kick_max max v(g1) from={{ kick_from_ns }}n to={{ kick_to_ns }}n
meas tran g1_kick_min min v(g1) from={{ kick_from_ns }}n to={{ kick_to_ns }}n
meas tran g2_kick_max max v(g2) from={{ kick_from_ns }}n to={{ kick_to_ns }}n
meas tran g2_kick_min min v(g2) from={{ kick_from_ns }}n to={{ kick_to_ns }}n
meas tran g1_first_max max v(g1) from=1n to={{ first_to }}n
meas tran g1_first_min min v(g1) from=1n to={{ first_to }}n

* SWING, CURRENT AND OSC
let late_g1 = g1_late_max - g1_late_min
let late_g2 = g2_late_max - g2_late_min
let prior_sum = (g1_prior_max - g1_prior_min) + (g2_prior_max - g2_prior_min)
let late_sum = late_g1 + late_g2
let swing_mv = 500 * late_g1
if late_g2 < late_g1
  let swing_mv = 500 * late_g2
end
let idd_ua = -1e6 * supply_current
* The kick's differential amplitude: G1 and G2 move apart, so it is half the sum of their peak-to-peak values.
let kick_mv = 500 * ((g1_kick_max - g1_kick_min) + (g2_kick_max - g2_kick_min))
let first_swing_mv = 500 * (g1_first_max - g1_first_min)
let noise_uv = {{ noise_uv }}
let osc = 0
if swing_mv > {{ floor_mv }}
  if abs(late_sum - prior_sum) < {{ settle }} * late_sum
    let osc = 1
  end
end
print osc swing_mv idd_ua kick_mv first_swing_mv noise_uv

* PERIOD
* These may find nothing on a dead core, so they stand in may_fail and no let reads them; the post script does.
meas tran cross_first when vdiff=0 rise=1 from={{ late_from }}u
meas tran cross_last when vdiff=0 rise={{ periods + 1 }} from={{ late_from }}u

* WINDOWS FOR THE GROWTH FIT, read by the post script with vdiff.raw
echo "periods = {{ periods }}"
echo "kick_end_ns = {{ kick_end_ns }}"
echo "prior_from_us = {{ prior_from }}"
echo "late_from_us = {{ late_from }}"
{%- endmacro %}
.control
{% if short_stop is defined -%}
* SHORT STAGE of {{ short_periods }} target periods, halted at a breakpoint
stop when time > {{ short_stop }}u
run
meas tran short_g1_late_max max v(g1) from={{ short_late_from }}u to={{ short_stop }}u
meas tran short_g1_late_min min v(g1) from={{ short_late_from }}u to={{ short_stop }}u
meas tran short_g2_late_max max v(g2) from={{ short_late_from }}u to={{ short_stop }}u
meas tran short_g2_late_min min v(g2) from={{ short_late_from }}u to={{ short_stop }}u
meas tran short_g1_prior_max max v(g1) from={{ short_prior_from }}u to={{ short_late_from }}u
meas tran short_g1_prior_min min v(g1) from={{ short_prior_from }}u to={{ short_late_from }}u
meas tran short_g2_prior_max max v(g2) from={{ short_prior_from }}u to={{ short_late_from }}u
meas tran short_g2_prior_min min v(g2) from={{ short_prior_from }}u to={{ short_late_from }}u

* SHORT STAGE VERDICT
* The settle tolerance is the long stage's scaled to these windows' length, so it is no looser per period.
let short_late_g1 = short_g1_late_max - short_g1_late_min
let short_late_g2 = short_g2_late_max - short_g2_late_min
let short_late_sum = short_late_g1 + short_late_g2
let short_prior_sum = (short_g1_prior_max - short_g1_prior_min) + (short_g2_prior_max - short_g2_prior_min)
let short_swing_mv = 500 * short_late_g1
if short_late_g2 < short_late_g1
  let short_swing_mv = 500 * short_late_g2
end
let short_change_mv = 250 * abs(short_late_sum - short_prior_sum)
let short_osc = 0
if short_swing_mv > {{ floor_mv }}
  if abs(short_late_sum - short_prior_sum) < {{ short_settle }} * short_late_sum
    let short_osc = 1
  end
end
print short_osc short_swing_mv short_change_mv

if short_osc > 0
* SETTLED ABOVE THE FLOOR, the run ends here
echo "stage = 1"
{{ figures(short_late_from, short_prior_from, short_stop, short_settle) }}
else
* LONG STAGE, the rest of the one-stage run
delete all
resume
echo "stage = 2"
{{ figures(late_from, prior_from, stop, settle) }}
end
{%- else -%}
* ONE STAGE
run
{{ figures(late_from, prior_from, stop, settle) }}
{%- endif %}
.endc
