ophlna_diff start-up bench: each half core's current after a slow supply ramp and after an enable toggle
.include ../../circuit/balun.spice
.include ../../circuit/ophlna_diff.spice

* SLOW SUPPLY RAMP
Vdd vdd 0 pwl(0 0 10u {vdd})

* CONTROLS
* enable follows the supply, then drops for 200 ns at 12 us; the bypass is closed during
* the ramp and the toggle, as the sequencer would hold it
Ven en_src 0 pwl(0 0 10u {vdd} 12u {vdd} 12.001u 0 12.2u 0 12.201u {vdd})
Ren en_src en 2k
Vbyp byp_src 0 pwl(0 0 10u {vdd} 10.5u {vdd} 10.501u 0 12u 0 12.001u {vdd} 12.4u {vdd} 12.401u 0)
Rbyp byp_src byp 2k

* SOURCE AND PAD
Vemf emf 0 0
Rs emf rfin 50
Cpad rfin 0 0.5p

Xdut rfin out_p out_n en byp vdd 0 ophlna_diff

* MIXER LOAD
* once across the outputs, each side AC-coupled by a 2 pF MIM capacitor; 50 kOhm to ground
* sets the load's DC level
XCc_p out_p load_p sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
XCc_n out_n load_n sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
Rload load_p load_n 1k
Cload load_p load_n 200f
Rdc_p load_p 0 50k
Rdc_n load_n 0 50k

.control
save @l.xdut.xamplifier.xside_a.lld[i] @l.xdut.xamplifier.xside_b.lld[i] v(vdd)
tran 2n 14u 0 20n
meas tran ramp_core_a avg @l.xdut.xamplifier.xside_a.lld[i] from=11.5u to=12u
meas tran ramp_core_b avg @l.xdut.xamplifier.xside_b.lld[i] from=11.5u to=12u
meas tran toggle_core_a avg @l.xdut.xamplifier.xside_a.lld[i] from=13.5u to=14u
meas tran toggle_core_b avg @l.xdut.xamplifier.xside_b.lld[i] from=13.5u to=14u

* every value is judged, so the row takes the least of the four
let core_ma = 1000*ramp_core_a
print core_ma
let core_ma = 1000*ramp_core_b
print core_ma
let core_ma = 1000*toggle_core_a
print core_ma
let core_ma = 1000*toggle_core_b
print core_ma
.endc
.end
