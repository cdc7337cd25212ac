RC step: a small transient whose raw file the reader tests use (tests/test_rawfile.py)
* Written by the project. V(b) follows a 1 V step at 1 ns through 1 kOhm into 1 pF.
v1 a 0 pwl(0 0 1n 0 1.1n 1)
r1 a b 1k
c1 b 0 1p
.tran 10p 6n
.control
run
write rc_step.raw v(a) v(b)
.endc
.end
