ideal inductively degenerated stage with the rf bench's induced gate noise injection
.options sparse
.temp 16.85

* SOURCE
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50 noisy=0

* IDEAL DEVICE
* Cgs 500 fF, gm 50 mS (wT 1e11 rad/s), gd0 62.5 mS (alpha 0.8), gamma 1.25. Ls = Rs/wT and
* Lg + Ls resonates Cgs at 1.5 GHz, so the input is matched.
Lg rfin g 22.015818587n
Cgs g s 500f
Ls s 0 0.5n
Gm d s g s 50m
Rload d 0 1 noisy=0
Eload load 0 d 0 1

* DRAIN NOISE
* 4 k T gamma gd0 from Rdn = 1/(gamma gd0), from drain to source
Vdn drain_noise 0 0
Rdn drain_noise 0 12.8
Fdn d s Vdn 1

* INDUCED GATE NOISE
Vgn gate_noise 0 0
Rgn gate_noise 0 1k
Fgn g s Vgn 0
Vdr replica 0 0
Rdr replica 0 1k
Fdr d s Vdr 0
Fq 0 quadrature Vdr 1
Lq quadrature 0 1n
Gc g s quadrature 0 0

.control
noise v(load) Vemf lin 1 1.5g 1.5g 1
let inoise_emf = inoise_spectrum
print inoise_emf

foreach c 0.395 -0.395
let m1_cgate = 500f
let m1_gd0 = 62.5m
let m1_drain_density = 4*boltz*(@rdn[temp] - kelvin)/@rdn[resistance]
let gate_c = $c

* INJECTION SIZE
let kt = boltz*(@rgn[temp] - kelvin)
let gate_gamma = m1_drain_density/(4*kt*m1_gd0)
let gate_gg = (2*pi*1.5g*m1_cgate)^2/(5*m1_gd0)
alter Rgn = 1/(2*gate_gamma*gate_gg)
alter Rdr = 4*kt/m1_drain_density
alter Fgn gain = sqrt(1 - gate_c^2)
alter Fdr gain = 1
alter Gc gain = gate_c*sqrt(2/5)*m1_cgate/(m1_gd0*1n)
print gate_c gate_gamma

* GATE NOISE, CORRELATED
noise v(load) Vemf lin 1 1.5g 1.5g 1
let inoise_gate = inoise_spectrum
print inoise_gate
end

* DRAIN NOISE REPLICA
alter Fgn gain = 0
alter Gc gain = 0
noise v(load) Vemf lin 1 1.5g 1.5g 1
let inoise_replica = inoise_spectrum
print inoise_replica

* GATE NOISE, UNCORRELATED
alter Fdr gain = 0
alter Fgn gain = 1
noise v(load) Vemf lin 1 1.5g 1.5g 1
let inoise_gate_uncorrelated = inoise_spectrum
print inoise_gate_uncorrelated
alter Fgn gain = 0
.endc
.end
