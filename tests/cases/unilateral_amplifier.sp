Unilateral transconductance stage between two 50 Ohm ports
vp1 in 0 dc 0 portnum 1 z0 50
vp2 out 0 dc 0 portnum 2 z0 50
rin in 0 100
g1 out 0 in 0 20m
rout out 0 150
.csparam Rbase=50
.control
sp dec 10 10meg 10g
wrs2p unilateral_amplifier.s2p
.endc
.end
