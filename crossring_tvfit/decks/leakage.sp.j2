* crossring_tvfit leakage {{ cell }} {{ corner }}
.param vsup={{ vdd }}{% for pin in inputs %} level_{{ pin }}=0{% endfor %}

* process section {{ section }}
.include "{{ models }}"
.include "{{ netlist }}"

vdd vdd 0 {vsup}
btemp tsense 0 v=temper
{% for pin in inputs %}
v{{ pin }} {{ pin }} 0 {level_{{ pin }}*vsup}
{% endfor %}
xdut {{ ports }} {{ subckt }}

* gmin is lowered from the default 1e-12 S, which carries about 1.85 pA through every reverse-biased
* junction at 1.8 V, about 190 times what nand2_1 draws with both inputs low at 25 C. The nand2_1 figures
* at 25 C and 120 C moved by up to 0.5% from 1e-18 to 1e-21 S and by less than 0.04% from 1e-21 to 1e-27 S,
* so 1e-21 S is used. Gmin stepping, where an operating point needs it, also ends at this value.
.option gmin={{ gmin }}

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
