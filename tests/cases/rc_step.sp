* rc_step: RC step response written as an ASCII raw file for the reader tests
v1 in 0 pwl(0 0 1u 1)
r1 in out 1k
c1 out 0 1n
.control
set filetype = ascii
tran 0.5u 5u
write rc_step.raw v(in) v(out)
.endc
.end
