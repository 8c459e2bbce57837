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

{% for net, level in initial.items() %}
.ic v({{ net }})={{ '{' }}{{ level }}{{ '}' }}
{% endfor %}

.control
set num_threads=1
set filetype=binary
{% for point in points %}
destroy all
alterparam vsup={{ point.vdd }}
reset
option temp={{ point.temp }}
{% for run in point.runs %}
{% if saved|length > 1 %}
{% for net in saved %}
save v({{ net }})
{% endfor %}
save v(vdd) v(tsense)
tran {{ run.step }} {{ tstop }} {{ tstart }} {{ run.step }}
write {{ run.raw }}
{% else %}
tran {{ run.step }} {{ tstop }} {{ tstart }} {{ run.step }}
write {{ run.raw }} v({{ saved[0] }}) v(vdd) v(tsense)
{% endif %}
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
