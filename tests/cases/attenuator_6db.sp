Matched 6.02 dB tee attenuator between two 50 Ohm ports
vp1 in 0 dc 0 portnum 1 z0 50
vp2 out 0 dc 0 portnum 2 z0 50
r1 in mid 16.6666667
r2 mid 0 66.6666667
r3 mid out 16.6666667
.csparam Rbase=50
.control
sp dec 10 10meg 10g
wrs2p attenuator_6db.s2p
.endc
.end
