* jolk leakage {{ cell }} {{ corner }}
.lib "{{ model_lib }}" {{ section }}
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-9
{% if solver is defined and solver %}
.option {{ solver }}
{% endif %}

{{ netlist }}

* rails and inputs
vVPWR VPWR 0 {{ vdd }}
vVPB VPB 0 {{ vdd }}
vVGND VGND 0 0
vVNB VNB 0 0
{% for pin in inputs %}
v{{ pin }} {{ pin }} 0 0
{% endfor %}
{{ instance }}

* nodesets of the state, set by alterparam
{% for node in nodes %}
.param {{ node.param }}=0
{% endfor %}
{% for node in nodes %}
.nodeset v({{ node.probe }})={ {{- node.param -}} }
{% endfor %}

.control
set num_threads=1
set numdgt=12
{% for state in states %}

* state {{ state.label }}
{% for node in state.nodeset %}
alterparam {{ node.param }}={{ node.value }}
{% endfor %}
reset
{% for pin, level in state.sources %}
alter v{{ pin }} dc={{ level }}
{% endfor %}
{% for temp in temps %}
option temp={{ temp }}
echo "JOLK-BEGIN {{ state.index }} {{ temp }}"
op
{% for chunk in probes %}
print {{ chunk }}
{% endfor %}
echo "JOLK-END {{ state.index }} {{ temp }}"
{% endfor %}
{% endfor %}
.endc
.end
