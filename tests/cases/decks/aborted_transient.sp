aborted transient
v1 a 0 pulse(0 1.8 0.1n 50p 50p 0.4n 1n)
r1 a b 1k
c1 b 0 100f
b1 c 0 i = v(c)*v(c)*v(c)*1e6 - 1e3*v(b)*exp(v(c)*40)
c2 c 0 1f
.options itl4=3
.control
set filetype=binary
tran 1p 2n
write aborted.raw v(a) v(b)
.endc
.end
