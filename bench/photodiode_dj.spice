* photodiode_dj: stacked p+/n-well over n-well/p-substrate junctions

* Capacitances from Findlater, "A CMOS camera employing a double junction active pixel",
* section 5.3.4 (p+/n-well 10 fF, n-well/p-substrate 8 fF), met here at the reset bias
* (n-well 2.6 V, p+ 0.5 V, substrate 0 V). Dark current at 25 C from its table 6.2 in
* section 6.4.3: the p+/n-well output 87 aA and the n-well output 175 aA, which collects
* both junctions, so 88 aA is left for the n-well/p-substrate junction. Both double about
* every 9 C, as in that table.
* Both junctions are the kit's p+/n-well diode (dpantenna), so their capacitance follows
* the bias and they clamp a diode drop into forward. The kit has no plain n-well/p-substrate
* diode: its deep n-well box (ddnwpsub) leaks 2.9 fA at 27 C and 6.3 pA at 85 C at this
* size, 30 to 700 times the cited fit, so the n-well/p-substrate junction takes the
* p+/n-well law with its anode on the substrate. The kit diodes add their own reverse
* current to the fit, about 2 aA at 27 C and 4 fA at 85 C for each.
* With ngspice's default gmin across each junction, the simulated nodes leak far more than
* this dark current, at every temperature alike.

.subckt photodiode_dj nw pp vss iph_n=0 iph_p=0 idark_n=88e-18 idark_p=87e-18 tdouble=9

* junctions
* 10.0 fF at 2.1 V reverse, perimeter included
xjpn pp nw dpantenna l=4.26u w=4.26u
* 8.0 fF at 2.6 V reverse, perimeter included
xjns vss nw dpantenna l=3.9u w=3.9u

* photocurrents, n-well falls and p+ rises
IPHN nw vss {iph_n}
IPHP nw pp {iph_p}

* dark currents
BDKN nw vss I = {idark_n} * pow(2, (temper - 25) / {tdouble})
BDKP nw pp I = {idark_p} * pow(2, (temper - 25) / {tdouble})

.ends photodiode_dj
