RC step written by wrdata after linearize
v1 in 0 pulse(0 1 1n 0.1n 0.1n 5n 10n)
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 20n
linearize
wrdata rc_tran.dat v(out) v(in)
.endc
.end
