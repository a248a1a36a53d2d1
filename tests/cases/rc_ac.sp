RC low-pass written by wrdata as a complex vector and as real parts
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
ac dec 2 1meg 1g
wrdata rc_ac_complex.dat v(out)
let out_re = real(v(out))
let out_im = imag(v(out))
wrdata rc_ac_real.dat out_re out_im
.endc
.end
