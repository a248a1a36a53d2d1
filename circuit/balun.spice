.subckt balun p pn sp sn ct vss lp=4n lh=3n k=0.7 q_scale=1 c_wind=100f

* ASSUMPTIONS
* Fixed, and never tuned to meet a row (the datasheet states each one and what it costs):
* - coupling k = 0.7 between the primary and each secondary half, and between the halves
* - each winding's Q at 1.5 GHz and 27 C is the kit's spiral of the same inductance less
*   20% for the second winding beside it; the kit's spirals give 6.90 at 1.53 nH, 11.77 at
*   6.11 nH and 12.63 at 12.08 nH, read linearly in between and held above 12.08 nH
* - winding resistance with met5's temperature coefficient, 3.5e-3 per K
* - each winding end with the substrate network of the kit's spiral nearest in inductance
* - c_wind between the windings at each end
* q_scale and k are the assumptions' sweep handles; the product runs at 1 and 0.7.
.param w0 = 9.42478e9
.param l2 = {2*lh*1.7}
.param qkit_p = {6.90 + 4.87*(min(lp, 6.11e-9) - 1.53e-9)/4.58e-9 + 0.86*(max(min(lp, 12.08e-9), 6.11e-9) - 6.11e-9)/5.97e-9}
.param qkit_s = {6.90 + 4.87*(min(l2, 6.11e-9) - 1.53e-9)/4.58e-9 + 0.86*(max(min(l2, 12.08e-9), 6.11e-9) - 6.11e-9)/5.97e-9}
.param rp = {w0*lp/(0.8*q_scale*qkit_p)}
.param rh = {w0*l2/(0.8*q_scale*qkit_s)/2}

* PRIMARY
Lp p np {lp}
Rp np pn {rp} tc1=3.5e-3

* SECONDARY
* two halves around the centre tap; the whole winding's Q sets their loss
Lsa sp nsa {lh}
Rsa nsa ct {rh} tc1=3.5e-3
Lsb ct nsb {lh}
Rsb nsb sn {rh} tc1=3.5e-3
Kpa Lp Lsa {k}
Kpb Lp Lsb {k}
Kab Lsa Lsb {k}

* BETWEEN THE WINDINGS
Cw_p p sp {c_wind}
Cw_n pn sn {c_wind}

* SUBSTRATE
* the network of the kit's spiral nearest in inductance, at both ends of each winding:
* ind_03_90 (1.53 nH), ind_05_125 (6.11 nH) or ind_05_220 (12.08 nH)
.param csub_p = {lp < 3.82e-9 ? 53.8e-15 : (lp < 9.095e-9 ? 357e-15 : 223.7e-15)}
.param rsub_p = {lp < 3.82e-9 ? 21.56 : (lp < 9.095e-9 ? 3.67e3 : 5.358e3)}
.param csub_s = {l2 < 3.82e-9 ? 53.8e-15 : (l2 < 9.095e-9 ? 357e-15 : 223.7e-15)}
.param rsub_s = {l2 < 3.82e-9 ? 21.56 : (l2 < 9.095e-9 ? 3.67e3 : 5.358e3)}
Csub_p p xp {csub_p}
Rsub_p xp vss {rsub_p}
Csub_pn pn xpn {csub_p}
Rsub_pn xpn vss {rsub_p}
Csub_sp sp xsp {csub_s}
Rsub_sp xsp vss {rsub_s}
Csub_sn sn xsn {csub_s}
Rsub_sn xsn vss {rsub_s}
.ends balun
