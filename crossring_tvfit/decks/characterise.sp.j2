* crossring_tvfit characterisation {{ cell }} {{ pin }} {{ corner }}
.param vsup={{ vdd }} rise_ramp={{ points[0].rise_ramp }} fall_ramp={{ points[0].fall_ramp }} tfall={{ points[0].tfall }} load={{ points[0].load }}
* process section {{ section }}
.include "{{ models }}"
.include "{{ netlist }}"

vdd vdd 0 {vsup}
btemp tsense 0 v=temper
vin in 0 pwl(0 {{ start }} {{ delay }} {{ start }} {{ '{' }}{{ delay }}+rise_ramp{{ '}' }} {{ finish }} {tfall} {{ finish }} {tfall+fall_ramp} {{ start }})
xdut {{ ports }} {{ subckt }}
cload out 0 {load}

.control
set num_threads=1
set filetype=binary
{% for point in points %}
destroy all
alterparam rise_ramp={{ point.rise_ramp }}
alterparam fall_ramp={{ point.fall_ramp }}
alterparam tfall={{ point.tfall }}
alterparam load={{ point.load }}
reset
option temp={{ temp }}
tran {{ point.tstep }} {{ point.tstop }} 0 {{ point.tmax }}
write {{ point.raw }} v(in) v(out) i(vin) v(vdd) v(tsense)
{% endfor %}
rusage time
quit
.endc
.end
