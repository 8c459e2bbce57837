threshold operating point
.lib "{models}" tt
vd d 0 {drain}
vg g 0 {gate}
xdut d g 0 0 {model} w={width} l={length}
btemp tsense 0 v=temper
.control
set num_threads=1
set filetype=binary
option temp={temp}
op
write op.raw i(vd) v(tsense)
quit
.endc
.end
