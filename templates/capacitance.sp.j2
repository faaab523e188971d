* jolk capacitance {{ cell }} {{ corner }}
.lib "{{ model_lib }}" {{ section }}
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-9

{{ netlist }}

* rails
vVPWR VPWR 0 {{ vdd }}
vVPB VPB 0 {{ vdd }}
vVGND VGND 0 0
vVNB VNB 0 0
{% for copy in copies %}

* pin {{ copy.pin }} ramped with {{ copy.side }}
{% for source in copy.sources %}
{{ source }}
{% endfor %}
{{ copy.instance }}
* starts in {{ copy.start }}
{% for line in copy.nodesets %}
{{ line }}
{% endfor %}
{% endfor %}

.control
set num_threads=1
set numdgt=12
{% for temp in temps %}

option temp={{ temp }}
echo "JOLK-BEGIN {{ temp }}"
tran {{ step }} {{ stop }} 0 {{ step }}
{% for copy in copies %}
print time {{ copy.probe }}
{% endfor %}
echo "JOLK-END {{ temp }}"
{% endfor %}
.endc
.end
