ophlna start-up bench: core current after a slow supply ramp and after an enable toggle
.include ../circuit/lna_core.spice
.include ../circuit/ophlna.spice

* SLOW SUPPLY RAMP
Vdd vdd 0 pwl(0 0 10u {vdd})

* CONTROLS
* enable follows the supply, then drops for 200 ns at 12 us; the bypass is closed during
* the ramp and the toggle, as the sequencer would hold it
Ven en_src 0 pwl(0 0 10u {vdd} 12u {vdd} 12.001u 0 12.2u 0 12.201u {vdd})
Ren en_src en 2k
Vbyp byp_src 0 pwl(0 0 10u {vdd} 10.5u {vdd} 10.501u 0 12u 0 12.001u {vdd} 12.4u {vdd} 12.401u 0)
Rbyp byp_src byp 2k

* SOURCE, PAD AND LOAD
Vemf emf 0 0
Rs emf rfin 50
Cpad rfin 0 0.5p
Xdut rfin rfout en byp vdd 0 ophlna
XCc rfout load sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
Rload load 0 1k
Cload load 0 200f

.control
save @l.xdut.lld[i] v(vdd)
tran 2n 14u 0 20n
meas tran ramp_core avg @l.xdut.lld[i] from=11.5u to=12u
meas tran toggle_core avg @l.xdut.lld[i] from=13.5u to=14u
let core_ma = 1000*ramp_core
print core_ma
let core_ma = 1000*toggle_core
print core_ma
.endc
.end
