truncated raw
v1 a 0 pwl(0 0 1n 0 2n 1 3n 1)
r1 a 0 1k
.control
tran 10p 3n
write out.raw v(a)
shell truncate -s 400 out.raw
quit
.endc
.end
