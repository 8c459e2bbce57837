* crossring_tvfit threshold {{ devices | map(attribute='model') | join(' ') }}
* process section {{ section }}
.include "{{ models }}"

btemp tsense 0 v=temper
{% for device in devices %}

* {{ device.label }}, bulk tied to source
v{{ device.label }}d {{ device.label }}d 0 {{ device.drain }}
v{{ device.label }}g {{ device.label }}g 0 0
x{{ device.label }} {{ device.label }}d {{ device.label }}g 0 0 {{ device.model }} w={{ device.w }} l={{ device.l }}
{% endfor %}

.control
set num_threads=1
set filetype=binary
{% for point in points %}
destroy all
reset
option temp={{ point.temp }}
{% for device in devices %}
dc v{{ device.label }}g 0 {{ device.stop }} {{ device.step }}

{# the two samples either side of the target current, and how often the current passes it #}
let current = abs(i(v{{ device.label }}d))
let above = current ge {{ device.target }}
let points = length(above)
let crossings = floor(mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1) + 0.5)
let index = floor(points - mean(above) * points + 0.5)
let index = index + (index lt 1) - (index gt points - 1)

{# scalars are spread over the sweep, because ngspice pads a short vector with zeros when it writes #}
let ones = unitvec(points)
let gate_below = v({{ device.label }}g)[index - 1] * ones
let gate_above = v({{ device.label }}g)[index] * ones
let current_below = current[index - 1] * ones
let current_above = current[index] * ones
let crossing_count = crossings * ones
settype notype gate_below gate_above current_below current_above crossing_count
write {{ point.raw[device.label] }} v(tsense) v({{ device.label }}d) gate_below gate_above current_below current_above crossing_count
{% endfor %}
{% endfor %}
quit
.endc
.end
