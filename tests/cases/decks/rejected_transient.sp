rejected transient
v1 a 0 pulse(0 1.8 0.1n 50p 50p 0.4n 1n)
r1 a b 1k
c1 b 0 100f
.control
set filetype=binary
tran 1p 2n 3n
write rejected.raw
.endc
.end
