RC deck that generates rc_bin.raw and rc_asc.raw for the raw reader tests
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
