RC deck whose binary and ascii raw files the raw reader tests read
vsrc in 0 sin(0 1 820meg)
r1 in a 50
c1 a 0 1p
r2 a 0 100
.control
set num_threads=1
set filetype=binary
tran 10p 2n
write rc_bin.raw v(a) i(vsrc)
set filetype=ascii
write rc_asc.raw v(a) i(vsrc)
.endc
.end
