{% macro power_up(optran) %}
optran 0 0 0 {{ optran.step_ns }}n {{ optran.stop_us }}u 0
{% endmacro %}
{% macro sweep(settings, points_per_decade, start_hz, stop_hz, optran, probes=()) %}
.control
set wr_singlescale
set wr_vecnames

* The block has a second, latched DC state near the top of the trim range, and a plain op can land
* in it. Each setting takes its operating point from a transient that starts at zero with the supply
* switched on, which finds the state the block powers up in. reset clears optran, so it follows reset.
{% for setting in settings %}

* {{ setting.name }}
alterparam il={{ setting.il }}
alterparam ratio={{ setting.ratio }}
reset
{{ power_up(optran) -}}
{% if probes %}
op
echo setting {{ setting.name }}
{% for probe in probes %}
print {{ probe }}
{% endfor %}
{% endif %}
ac dec {{ points_per_decade }} {{ start_hz }} {{ stop_hz }}
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata {{ setting.name }}.dat zin_re zin_im
{% endfor %}
.endc
{% endmacro %}
