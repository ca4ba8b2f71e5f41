* rc low-pass for the live session tests
venv in 0 pwl(0 0 1u 0 1.1u 1 5u 1 5.1u 0 8u 0)
r1 in out 1k
c1 out 0 1n
.end
