.subckt decoupling vdd vss

* SUPPLY DECOUPLING
* With the package's 1 nH a bare capacitor of a few pF would resonate in the band, so the
* bank puts that resonance near 0.46 GHz, and a series resistor damps it to a Q of 0.7 at
* tt. The resistor is local interconnect for its low temperature coefficient; metal 1 fell
* to two thirds of its value at ff_cold and let the resonance peak by 4 dB.
* 120 pF: 66 units of 30 x 30 um in parallel, 0.059 mm2 of MIM
XCbank vdd nbank sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1 m=66
* damping, 3.6 Ohm at tt and 2.7 to 4.5 Ohm over the corners; 20 um wide, so its contacts
* add little
Rdamp nbank vss sky130_fd_pr__res_generic_l1 w=20 l=5.85

.ends decoupling
