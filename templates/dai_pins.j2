* The supply ramps from zero while start is 0, and stands at vdd from the outset when start is 1.
* The code pins follow it, so that no pin stands above the supply.
.param start=0 ramp={{ ramp_us }}u
Vdd vdd 0 PWL(0 {start*vdd} {ramp} {vdd})
{% for pin, level in levels.items() %}
{% if level %}
V{{ pin }} {{ pin }} 0 PWL(0 {start*vdd} {ramp} {vdd})
{% else %}
V{{ pin }} {{ pin }} 0 0
{% endif %}
{% endfor %}
Xdut inp inn {{ levels | join(" ") }} vdd 0 dai
