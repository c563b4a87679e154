* Code pins, each at 0 or vdd by its parameter, which the control block steps
.param {% for pin in pins %}{{ pin }}={{ first[pin] }} {% endfor %}


Vdd vdd 0 {vdd}
{% for pin in pins %}
V{{ pin }} {{ pin }} 0 {{ "{" }}{{ pin }}*vdd{{ "}" }}
{% endfor %}
Xdut inp inn {{ pins | join(" ") }} vdd 0 dai
