* Code pins, each a VCVS on the supply at gain 0 or 1, which the control block alters between settings
* with no reset, so the netlist is parsed once

Vdd vdd 0 {vdd}
{% for pin in pins %}
E{{ pin }} {{ pin }} 0 vdd 0 {{ first[pin] }}
{% endfor %}
Xdut inp inn {{ pins | join(" ") }} vdd 0 dai
{% for line in extra %}
{{ line }}
{% endfor %}
