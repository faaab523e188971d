* jolk montecarlo {{ variant }} samples {{ first }} to {{ last }}
.lib "{{ model_lib }}" {{ section }}
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-9
* An op after a reset starts with no nodesets, and one die of the first hundred needed more than the
* default 100 Newton iterations, so the limit is raised rather than let gmin stepping in
.option itl1=400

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

.control
set num_threads=1
set numdgt=12
{% for sample in samples %}

* sample {{ sample.index }}
{% for name, value in sample.parameters %}
alterparam {{ name }}={{ value }}
{% endfor %}
setseed {{ sample.seed }}
reset
{% for point in points %}
{% for source, level in point.sources %}
alter {{ source }} dc={{ level }}
{% endfor %}
{% for temp in temps %}
option temp={{ temp }}
echo "JOLK-BEGIN {{ sample.index }} {{ point.index }} {{ temp }}"
op
{% for chunk in probes %}
print {{ chunk }}
{% endfor %}
echo "JOLK-END {{ sample.index }} {{ point.index }} {{ temp }}"
{# Free each operating point's plot, because an op slows as the plots kept grow #}
destroy all
{% endfor %}
{% endfor %}
{% endfor %}
.endc
.end
