{% macro power_up(optran, step_ns=None) %}
optran 0 0 0 {{ step_ns or optran.step_ns }}n {{ optran.stop_us }}u {{ optran.ramp }}
{% endmacro %}
{% macro port_sweep(setting, optran, points_per_decade, start_hz, stop_hz) %}
ac dec {{ points_per_decade }} {{ start_hz }} {{ stop_hz }}
let zin = v(inp) - v(inn)
{% if optran.retry_ns is defined %}
* A port that is capacitive or off at the first point may come from a power-up transient that left a node
* floating above the supply. The setting powers up once more with finer steps, and fails if it stays so.
if imag(zin[0]) le 0 | real(zin[0]) gt {{ optran.off_ohm }}
echo setting {{ setting.name }} was capacitive or off after its power-up and powers up again with {{ optran.retry_ns }} ns steps
{% if setting.alters is not defined %}
reset
{% endif %}
{{ power_up(optran, optran.retry_ns) -}}
ac dec {{ points_per_decade }} {{ start_hz }} {{ stop_hz }}
let zin = v(inp) - v(inn)
end
{% endif %}
{% endmacro %}
{% macro alter(setting) %}
{% if setting.alters is defined %}
{% for line in setting.alters %}
{{ line }}
{% endfor %}
{% else %}
{% for name, value in setting.params.items() %}
alterparam {{ name }}={{ value }}
{% endfor %}
reset
{% endif %}
{% endmacro %}
{% macro sweep(settings, points_per_decade, start_hz, stop_hz, optran, probes=()) %}
.control
set wr_singlescale
set wr_vecnames

* The block has a second, latched DC state near the top of the trim range, and a plain op can land
* in it. Each setting takes its operating point from a transient that starts at zero with the supply
* switched on, which finds the state the block powers up in. alterparam needs a reset, which clears
* optran, so optran follows the setting's alter lines.
{% for setting in settings %}

* {{ setting.name }}
{{ alter(setting) -}}
{{ power_up(optran) -}}
{% if probes %}
op
echo setting {{ setting.name }}
{% for probe in probes %}
print {{ probe }}
{% endfor %}
{% endif %}
{{ port_sweep(setting, optran, points_per_decade, start_hz, stop_hz) -}}
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata {{ setting.name }}.dat zin_re zin_im
{% endfor %}
.endc
{% endmacro %}
