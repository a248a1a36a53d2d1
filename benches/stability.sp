ophlna stability bench: S-parameters from 10 MHz to 10 GHz for mu
.include ../circuit/lna_core.spice
.include ../circuit/ophlna.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 2k
Vbyp byp_src 0 0
Rbyp byp_src byp 2k

* PORTS
* the two-port is the die from the pad to rfout; the 1 uF capacitor is the DC block of a bias
* tee, because rfout sits at vdd. Behind the mixer's coupling capacitor the two-port turns
* lossless at 10 MHz and mu approaches 1 from above whatever the circuit.
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Cpad rfin 0 0.5p
Xdut rfin rfout en byp vdd 0 ophlna
Cblock rfout port2 1u
Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50

* wrs2p writes the reference impedance from Rbase
.csparam Rbase=50

.control
op
let core_ma = 1000*@l.xdut.lld[i]
print core_ma
sp dec 40 10meg 10g
wrs2p lna.s2p
.endc
.end
