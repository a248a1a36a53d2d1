ophlna_diff stability bench: three-port S-parameters from 10 MHz to 10 GHz for the mixed-mode mu
.include ../../circuit/balun.spice
.include ../../circuit/ophlna_diff.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 2k
Vbyp byp_src 0 0
Rbyp byp_src byp 2k

* PORTS
* Port 1 is the single-ended input at the pad, ports 2 and 3 are out_p and out_n, each behind
* the 1 uF DC block of a bias tee because the outputs sit at vdd. The 50 Ohm terminations
* stand in for the mixer input, which is left out as in the single-ended bench.
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Cpad rfin 0 0.5p
Xdut rfin out_p out_n en byp vdd 0 ophlna_diff
Cblock_p out_p port_p 1u
Vport2 port_p 0 dc 0 ac 0 portnum 2 z0 50
Cblock_n out_n port_n 1u
Vport3 port_n 0 dc 0 ac 0 portnum 3 z0 50

.control
op
let core_a_ma = 1000*@l.xdut.xamplifier.xside_a.lld[i]
let core_b_ma = 1000*@l.xdut.xamplifier.xside_b.lld[i]
print core_a_ma core_b_ma

sp dec 40 10meg 10g

* THREE-PORT TABLE
* wrs2p writes ports 1 and 2 only, so the nine S-parameters go out as real and imaginary
* columns, all referred to 50 Ohm
let re_s11 = real(S_1_1)
let im_s11 = imag(S_1_1)
let re_s12 = real(S_1_2)
let im_s12 = imag(S_1_2)
let re_s13 = real(S_1_3)
let im_s13 = imag(S_1_3)
let re_s21 = real(S_2_1)
let im_s21 = imag(S_2_1)
let re_s22 = real(S_2_2)
let im_s22 = imag(S_2_2)
let re_s23 = real(S_2_3)
let im_s23 = imag(S_2_3)
let re_s31 = real(S_3_1)
let im_s31 = imag(S_3_1)
let re_s32 = real(S_3_2)
let im_s32 = imag(S_3_2)
let re_s33 = real(S_3_3)
let im_s33 = imag(S_3_3)
set numdgt=10
set wr_singlescale
set wr_vecnames
wrdata lna_s3p.dat re_s11 im_s11 re_s12 im_s12 re_s13 im_s13 re_s21 im_s21 re_s22 im_s22 re_s23 im_s23 re_s31 im_s31 re_s32 im_s32 re_s33 im_s33
echo z0_ohm = 50
.endc
.end
