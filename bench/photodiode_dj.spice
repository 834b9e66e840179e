* photodiode_dj: stacked p+/n-well over n-well/p-substrate junctions

* Capacitances from Findlater, "A CMOS camera employing a double junction active pixel",
* section 5.3.4 (p+/n-well 10 fF, n-well/p-substrate 8 fF). Dark current at 25 C from its
* table 6.2 in section 6.4.3: the p+/n-well output 87 aA and the n-well output 175 aA, which
* collects both junctions, so 88 aA is left for the n-well/p-substrate junction. Both double
* about every 9 C, as in that table.
* The kit has no photodiode device, so the junctions are held on cap_cmim and stay linear.
* A real junction gains 20% or more over the 1 V swing, which bends the charge-to-voltage gain
* but not the follower linearity that the pixel bench measures.

.subckt photodiode_dj nw pp vss iph_n=0 iph_p=0 idark_n=88e-18 idark_p=87e-18 tdouble=9

* junction capacitances
* 10 fF p+/n-well, perimeter included
XCPN pp nw cap_cmim w=2.53u l=2.53u
* 8 fF n-well/p-substrate, perimeter included
XCNS nw vss cap_cmim w=2.26u l=2.26u

* photocurrents, n-well falls and p+ rises
IPHN nw vss {iph_n}
IPHP nw pp {iph_p}

* dark currents
BDKN nw vss I = {idark_n} * pow(2, (temper - 25) / {tdouble})
BDKP nw pp I = {idark_p} * pow(2, (temper - 25) / {tdouble})

.ends photodiode_dj
