* crossring_tvfit leakage {{ cell }} {{ corner }}
.param vsup={{ vdd }}{% for pin in inputs %} level_{{ pin }}=0{% endfor %}

.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"

vdd vdd 0 {vsup}
btemp tsense 0 v=temper
{% for pin in inputs %}
v{{ pin }} {{ pin }} 0 {level_{{ pin }}*vsup}
{% endfor %}
xdut {{ ports }} {{ subckt }}

.control
set num_threads=1
set filetype=binary
{% for state in states %}
destroy all
{% for pin, level in state.levels.items() %}
alterparam level_{{ pin }}={{ level }}
{% endfor %}
reset
option temp={{ temp }}
op
write {{ state.raw }}
{% endfor %}
quit
.endc
.end
