* {{ title }}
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

* holds on the stored nodes, set by alter
{% for hold in holds %}
{{ hold.source }} {{ hold.probe }} 0 0
{% endfor %}

* nodesets, set by alterparam; every op starts from them
{% for node in nodes %}
.param {{ node.param }}={{ node.value }}
{% endfor %}
{% for node in nodes %}
.nodeset v({{ node.probe }})={ {{- node.param -}} }
{% endfor %}

.control
set num_threads=1
set numdgt=12
{% for run in runs %}

* run {{ run.sample }}
{% for name, value in run.parameters %}
alterparam {{ name }}={{ value }}
{% endfor %}
{% if not run.refine %}
{% if run.seed is not none %}
setseed {{ run.seed }}
{% endif %}
reset
{% for point in run.points %}
{% for source, level in point.sources %}
alter {{ source }} dc={{ level }}
{% endfor %}
{% for temp in temps %}
option temp={{ temp }}
echo "JOLK-BEGIN {{ run.sample }} {{ point.index }} {{ temp }}"
op
{% for chunk in probes %}
print {{ chunk }}
{% endfor %}
echo "JOLK-END {{ run.sample }} {{ point.index }} {{ temp }}"
{# Free each operating point's plot, because an op slows as the plots kept grow #}
destroy all
{% endfor %}
{% endfor %}
{% else %}
{# Solve once by any means, then again by Newton alone from that solution as nodesets #}
{% for point in run.points %}
{% for temp in temps %}
{% if run.seed is not none %}
setseed {{ run.seed }}
{% endif %}
reset
{% for source, level in point.sources %}
alter {{ source }} dc={{ level }}
{% endfor %}
option temp={{ temp }}
op
{% for node in nodes %}
let j{{ node.param }} = v({{ node.probe }})
{% endfor %}
{% for node in nodes %}
alterparam {{ node.param }} = $&j{{ node.param }}
{% endfor %}
destroy all
{% if run.seed is not none %}
setseed {{ run.seed }}
{% endif %}
reset
{% for source, level in point.sources %}
alter {{ source }} dc={{ level }}
{% endfor %}
option temp={{ temp }}
echo "JOLK-BEGIN {{ run.sample }} {{ point.index }} {{ temp }}"
op
{% for chunk in probes %}
print {{ chunk }}
{% endfor %}
echo "JOLK-END {{ run.sample }} {{ point.index }} {{ temp }}"
destroy all
{% endfor %}
{% endfor %}
{% endif %}
{% endfor %}
.endc
.end
