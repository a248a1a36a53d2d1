ophlna sizing sweep: one finger of M1 against current density, for the power-constrained optimum
.options sparse

* M1 FINGER
* held at M1's drain voltage; the 1 Ohm resistor only carries the drain noise to a node.
* Its gate capacitance is cgg with the overlaps, as in the rf bench.
Vg g 0 dc 0.6 ac 1
Vd dsup 0 0.35
Rd dsup d 1
XM d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* GD0 TWIN
* at zero VDS and the finger's overdrive, its threshold lowered by gds/gm (VDS - VDSAT) as in
* the rf bench, because the kit's nfet_01v8 keeps its DIBL in the output conductance
Vg0 g0 0 0.6
Vd0 d0 0 0
XM0 d0 g0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

.control
let vgs = 0.6
let k = 0
while k < 15
  alter Vg dc = vgs
  alter Vg0 dc = vgs
  op
  let shift = (v(d) - @m.xm.msky130_fd_pr__nfet_01v8[vdsat])*@m.xm.msky130_fd_pr__nfet_01v8[gds]/@m.xm.msky130_fd_pr__nfet_01v8[gm]
  let gate0 = vgs + shift + @m.xm0.msky130_fd_pr__nfet_01v8[vth] - @m.xm.msky130_fd_pr__nfet_01v8[vth]
  alter Vg0 dc = gate0
  op
  let density = @m.xm.msky130_fd_pr__nfet_01v8[id]/5e-6
  let gm = @m.xm.msky130_fd_pr__nfet_01v8[gm]/5
  let cgs = @m.xm.msky130_fd_pr__nfet_01v8[cgg] + @m.xm.msky130_fd_pr__nfet_01v8[cgso]
  let cgs = (cgs + @m.xm.msky130_fd_pr__nfet_01v8[cgdo] + @m.xm.msky130_fd_pr__nfet_01v8[cgbo])/5
  let gd0 = @m.xm0.msky130_fd_pr__nfet_01v8[gds]/5
  let gds = @m.xm.msky130_fd_pr__nfet_01v8[gds]/5
  let shift = (v(d) - @m.xm.msky130_fd_pr__nfet_01v8[vdsat])*gds/gm
  let overdrive = v(g) - @m.xm.msky130_fd_pr__nfet_01v8[vth] + shift
  let overdrive0 = v(g0) - @m.xm0.msky130_fd_pr__nfet_01v8[vth]
  echo m1_sweep $&density $&gm $&cgs $&gd0 $&gds $&overdrive $&overdrive0
  noise v(d) Vg lin 1 1.5g 1.5g 1
  let m1_drain_noise = onoise.m.xm.msky130_fd_pr__nfet_01v8.id
  print m1_drain_noise
  let k = k + 1
  let vgs = vgs + 0.02
end
echo f0_hz = 1.5e9
echo drain_ma = 3.3
.endc
.end
