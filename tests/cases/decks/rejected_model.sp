rejected model
v1 a 0 pwl(0 0 1n 0 2n 1 3n 1)
m1 a a 0 0 nosuchmodel w=1u l=1u
.control
tran 10p 3n
write out.raw v(a)
quit
.endc
.end
