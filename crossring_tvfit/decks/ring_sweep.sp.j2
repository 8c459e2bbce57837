* crossring_tvfit ring sweep {{ candidate }}
.param vsup={{ points[0].vdd }}
* process section {{ section }}
.include "{{ models }}"
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}

vdd vdd 0 {vsup}
ven en 0 {vsup}
btemp tsense 0 v=temper

{% for line in instances %}
{{ line }}
{% endfor %}

.option reltol={{ reltol }}

.ic {% for net, level in initial.items() %}v({{ net }})={{ '{' }}{{ level }}{{ '}' }} {% endfor %}

.control
set num_threads=1
set filetype=binary
{% for point in points %}
destroy all
alterparam vsup={{ point.vdd }}
reset
option temp={{ point.temp }}
{% for run in point.runs %}
tran {{ run.step }} {{ tstop }} 0 {{ run.step }}
write {{ run.raw }} {% for net in saved %}v({{ net }}) {% endfor %}v(vdd) v(tsense)
{% endfor %}
{% if measure %}
meas tran first_rise when v({{ ring_node }})={{ point.half }} rise={{ measure[0] }}
meas tran last_rise when v({{ ring_node }})={{ point.half }} rise={{ measure[1] }}
{% endif %}
{% endfor %}
rusage time
quit
.endc
.end
