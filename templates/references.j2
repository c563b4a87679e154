.param il={{ settings[0].il }} ratio={{ settings[0].ratio }}

{% if ramp_us is defined %}
* The supply ramps from zero while start is 0, and stands at vdd from the outset when start is 1
.param start=0
Vdd vdd 0 PWL(0 {start*vdd} {{ ramp_us }}u {vdd})
{% else %}
Vdd vdd 0 {vdd}
{% endif %}
Xdut inp inn il_ref iqp_ref iqn_ref vdd 0 dai_core
Xreferences il_ref iqp_ref iqn_ref vdd 0 dai_core_references

* PTAT reference currents, ideal in place of the bias and trim cells, rising with the supply
Bil vdd il_ref I = {il}*(temper+273.15)/300.15*min(1, max(0, v(vdd)/{vdd}))
Biqp iqp_ref 0 I = {ratio*il}*(temper+273.15)/300.15*min(1, max(0, v(vdd)/{vdd}))
Biqn vdd iqn_ref I = {2*ratio*il}*(temper+273.15)/300.15*min(1, max(0, v(vdd)/{vdd}))

{{ references }}