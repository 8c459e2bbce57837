raw reader check
vdd vdd 0 1.8
v1 a 0 pulse(0 1.8 0.1n 50p 50p 0.4n 1n)
r1 a b 1k
c1 b 0 100f
bt t 0 v=temper
.temp 60
.control
set filetype=binary
tran 1p 2n
write binary.raw v(a) v(b) v(t) v(vdd)
set filetype=ascii
write ascii.raw v(a) v(b) v(t) v(vdd)
set appendwrite
set filetype=binary
write appended.raw v(a) v(b)
tran 2p 1n
write appended.raw v(a) v(b)
op
set filetype=ascii
write appended.raw v(a) v(b)
.endc
.end
