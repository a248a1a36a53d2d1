.subckt balun p pn sp sn ct vss lp=2.5n ls=12n k=0.7 k_halves=0.7 q_scale=1 c_wind=100f

* ASSUMPTIONS
* Fixed, and never tuned to meet a row (the datasheet states each one and what it costs):
* - each winding alone, one end grounded, with its own capacitance across it and the
*   substrate networks at its ends, has lp or ls at 1.5 GHz, the self-resonance of the
*   kit's spirals and 0.8 times their Q at 27 C; the whole centre-tapped secondary is one
*   winding
* - coupling k between the primary and the whole secondary, k_halves between its halves
* - winding resistance with met5's temperature coefficient, 3.5e-3 per K
* - c_wind between the windings at each end
* k, k_halves, q_scale and c_wind are the assumptions' sweep handles; each moves one
* assumption only. The product runs at 0.7, 0.7, 1 and 100 fF.

* PRIMARY
.param qp = {0.8*q_scale*kit_q(lp)}
.param wp = {2*pi_*kit_srf(lp)}
.param cp_p0 = {1/(lp*(wp^2 - w0^2))}
.param cp_p1 = {cross_next(lp, qp, wp, cp_p0)}
.param cp_p2 = {cross_next(lp, qp, wp, cp_p1)}
.param cp_p3 = {cross_next(lp, qp, wp, cp_p2)}
.param cp_p = {cross_next(lp, qp, wp, cp_p3)}
Lp p np {l_wind(lp, qp, cp_p)}
Rp np pn met5_winding r={r_wind(lp, qp, cp_p)}
Cxp p xcp {cp_p}
Rxp xcp pn {kit_rcross(lp)}

* SECONDARY
* two halves around the centre tap, which share the whole winding's inductance and loss
.param qs = {0.8*q_scale*kit_q(ls)}
.param ws = {2*pi_*kit_srf(ls)}
.param cp_s0 = {1/(ls*(ws^2 - w0^2))}
.param cp_s1 = {cross_next(ls, qs, ws, cp_s0)}
.param cp_s2 = {cross_next(ls, qs, ws, cp_s1)}
.param cp_s3 = {cross_next(ls, qs, ws, cp_s2)}
.param cp_s = {cross_next(ls, qs, ws, cp_s3)}
.param lh = {l_wind(ls, qs, cp_s)/(2*(1 + k_halves))}
.param rh = {r_wind(ls, qs, cp_s)/2}
Lsa sp nsa {lh}
Rsa nsa ct met5_winding r={rh}
Lsb ct nsb {lh}
Rsb nsb sn met5_winding r={rh}
Cxs sp xcs {cp_s}
Rxs xcs sn {kit_rcross(ls)}

* COUPLING
* k from the primary to each half is set so that the primary sees k to the whole secondary
Kpa Lp Lsa {k*sqrt((1 + k_halves)/2)}
Kpb Lp Lsb {k*sqrt((1 + k_halves)/2)}
Kab Lsa Lsb {k_halves}

* BETWEEN THE WINDINGS
Cw_p p sp {c_wind}
Cw_n pn sn {c_wind}

* SUBSTRATE
Csub_p p xp {kit_csub(lp)}
Rsub_p xp vss {kit_rsub(lp)}
Csub_pn pn xpn {kit_csub(lp)}
Rsub_pn xpn vss {kit_rsub(lp)}
Csub_sp sp xsp {kit_csub(ls)}
Rsub_sp xsp vss {kit_rsub(ls)}
Csub_sn sn xsn {kit_csub(ls)}
Rsub_sn xsn vss {kit_rsub(ls)}
.model met5_winding r tc1=3.5e-3 tnom=27
.ends balun

* KIT SPIRALS
* Each value is read linearly in the inductance at 1.5 GHz between the kit's ind_03_90,
* ind_05_125 and ind_05_220, each alone with one end and the substrate grounded at 27 C,
* and held at the end values outside them.
.func kit(l, v1, v2, v3) = {l < 6.1053e-9 ? v1 + (v2 - v1)*(max(l, 1.5336e-9) - 1.5336e-9)/4.5717e-9
+ : v2 + (v3 - v2)*(min(l, 12.0822e-9) - 6.1053e-9)/5.9769e-9}
.func kit_q(l) = {kit(l, 6.902, 11.773, 12.635)}
.func kit_srf(l) = {kit(l, 16.47e9, 6.514e9, 3.529e9)}
.func kit_rcross(l) = {kit(l, 50.11, 9.312, 9.064)}
.func kit_csub(l) = {kit(l, 53.8e-15, 357e-15, 223.7e-15)}
.func kit_rsub(l) = {kit(l, 21.56, 3.67e3, 5.358e3)}

* WINDING FIT
* A series RC as an admittance, and the winding's series R and L that leave the target
* impedance at w0 (w0 l (1/q + j)) once the substrate network and the capacitance across
* the winding are taken off. cross_next gives the capacitance that puts the self-resonance
* at w_res with that winding; it converges by about w0^2/w_res^2 a step.
.param pi_ = 3.14159265358979
.param w0 = 9.42477796e9
.func ycond(w, c, r) = {(w*c)^2*r/(1 + (w*c*r)^2)}
.func ysusc(w, c, r) = {w*c/(1 + (w*c*r)^2)}
.func g_wind(l, q, cp) = {q/(w0*l*(1 + q^2)) - ycond(w0, kit_csub(l), kit_rsub(l)) - ycond(w0, cp, kit_rcross(l))}
.func b_wind(l, q, cp) = {-q^2/(w0*l*(1 + q^2)) - ysusc(w0, kit_csub(l), kit_rsub(l)) - ysusc(w0, cp, kit_rcross(l))}
.func r_wind(l, q, cp) = {g_wind(l, q, cp)/(g_wind(l, q, cp)^2 + b_wind(l, q, cp)^2)}
.func l_wind(l, q, cp) = {-b_wind(l, q, cp)/(w0*(g_wind(l, q, cp)^2 + b_wind(l, q, cp)^2))}
.func cross_susc(l, q, w, cp) = {w*l_wind(l, q, cp)/(r_wind(l, q, cp)^2 + (w*l_wind(l, q, cp))^2) - ysusc(w, kit_csub(l), kit_rsub(l))}
.func cross_next(l, q, w, cp) = {(1 - sqrt(1 - 4*(cross_susc(l, q, w, cp)*kit_rcross(l))^2))/(2*cross_susc(l, q, w, cp)*kit_rcross(l)^2*w)}
