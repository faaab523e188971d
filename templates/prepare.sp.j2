* jolk state preparation {{ cell }} {{ corner }}
.lib "{{ model_lib }}" {{ section }}
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-9
{% if solver is defined and solver %}
.option {{ solver }}
{% endif %}
.temp {{ temp }}

{{ netlist }}

* rails
vVPWR VPWR 0 {{ vdd }}
vVPB VPB 0 {{ vdd }}
vVGND VGND 0 0
vVNB VNB 0 0

{% for copy in copies %}
* state {{ copy.label }}
{% for source in copy.sources %}
{{ source }}
{% endfor %}
{{ copy.instance }}
{% endfor %}

.control
set num_threads=1
set numdgt=12
tran {{ step }} {{ stop }}
let last = length(time) - 1
{% for copy in copies %}
echo "JOLK-BEGIN {{ copy.index }}"
{% for chunk in copy.probes %}
print {{ chunk }}
{% endfor %}
echo "JOLK-END {{ copy.index }}"
{% endfor %}
.endc
.end
