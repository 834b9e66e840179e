pixel follower linearity over a 1 V swing, and the junction clamps under bright light

* Until 11 us both resets are on and step the nodes through 1 V for the followers' linearity.
* Then the nodes are reset to 2.6 V and 0.5 V and exposed twice with ten times the light
* that the column bench plans (2 nA n-well, 4.5 nA p+): first p+ light alone, which drives
* p+ up into the p+/n-well junction, then both, which drive the n-well down into the
* n-well/p-substrate junction and p+ with it. A last exposure at the planned n-well light
* with no p+ light, as from deep-absorbed light, pulls p+ down with the n-well through the
* p+/n-well capacitance; it gives the n-well swing at which p+ reaches pp_floor_v.
* A second pixel, its reset and select off, gives the p+ level at which the reset's leakage
* reaches the p+ dark current of the cited fit (pp_floor_v), from a DC sweep of p+.

.include $ROOT/bench/photodiode_dj.spice

* supplies
vvdd vdd 0 {vdd}

* bias from a bench reference
iref vdd iref 2u
xbias iref nb pb pd pdb vdd 0 column_bias
vpd pd_src 0 0
rpd pd_src pd 1k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb 1k
xload col_n col_p nb pb pd pdb vdd 0 column_load

* column-line wire, 200 fF each
xcwn col_n 0 cap_cmim w=11.55u l=11.55u
xcwp col_p 0 cap_cmim w=11.55u l=11.55u

* row driver: resets on except during the three exposures, row selected
vrstn rstn_src 0 pwl(0 0 11.5u 0 11.502u {vdd} 14u {vdd} 14.002u 0 14.5u 0 14.502u {vdd}
+ 17.1u {vdd} 17.102u 0 17.5u 0 17.502u {vdd})
rrstn rstn_src rstn_g 1k
vrstp rstp_src 0 pwl(0 {vdd} 11.5u {vdd} 11.502u 0 14u 0 14.002u {vdd} 14.5u {vdd} 14.502u 0
+ 17.1u 0 17.102u {vdd} 17.5u {vdd} 17.502u 0)
rrstp rstp_src rstp_g 1k
vseln seln_src 0 {vdd}
rseln seln_src seln_g 1k
vselp selp_src 0 0
rselp selp_src selp_g 1k

* reset levels, 11 steps of 0.1 V, 1 us each
vlvn lvn 0 pwl(0 2.6 1u 2.6 1.05u 2.5 2u 2.5 2.05u 2.4 3u 2.4 3.05u 2.3 4u 2.3 4.05u 2.2 5u 2.2 5.05u 2.1
+ 6u 2.1 6.05u 2.0 7u 2.0 7.05u 1.9 8u 1.9 8.05u 1.8 9u 1.8 9.05u 1.7 10u 1.7 10.05u 1.6
+ 11u 1.6 11.05u 2.6)
rlvn lvn vrst_n 1k
vlvp lvp 0 pwl(0 0.5 1u 0.5 1.05u 0.6 2u 0.6 2.05u 0.7 3u 0.7 3.05u 0.8 4u 0.8 4.05u 0.9 5u 0.9 5.05u 1.0
+ 6u 1.0 6.05u 1.1 7u 1.1 7.05u 1.2 8u 1.2 8.05u 1.3 9u 1.3 9.05u 1.4 10u 1.4 10.05u 1.5
+ 11u 1.5 11.05u 0.5)
rlvp lvp vrst_p 1k

xpd nw pp 0 photodiode_dj iph_n=0 iph_p=0

* bright light, ten times the plan, 10 ns edges, then the planned n-well light alone
ilight_n nw 0 pwl(0 0 14.6u 0 14.61u 20n 17u 20n 17.01u 0 17.6u 0 17.61u 2n 20.6u 2n)
ilight_p nw pp pwl(0 0 11.6u 0 11.61u 45n 13.9u 45n 13.91u 0 14.6u 0 14.61u 45n 17u 45n 17.01u 0)
xdut nw pp col_n col_p vrst_n vrst_p rstn_g rstp_g seln_g selp_g vdd 0 pixel_dj

* p+ floor: a second pixel, p+ swept with its reset off, reset current through its own source
vfloor_nw floor_nw 0 2.6
vfloor_pp floor_pp 0 0.5
vfloor_rst floor_rst 0 0.5
rfloor_seln floor_seln 0 1k
rfloor_selp floor_selp vdd 1k
xfloor floor_nw floor_pp floor_coln floor_colp floor_nw floor_rst vdd 0 floor_seln floor_selp vdd 0 pixel_dj
rfloor_coln floor_coln 0 1meg
rfloor_colp floor_colp vdd 1meg
* p+ dark current of the cited fit across 1 GOhm, well below rshunt
bdark_p 0 dark_p I = 87e-18 * pow(2, (temper - 25) / 9)
rdark_p dark_p 0 1e9

.control
save v(nw) v(pp) v(col_n) v(col_p) i(vfloor_rst) v(dark_p)
tran 5n 20.6u
linearize v(nw) v(pp) v(col_n) v(col_p)
set tranplot = $curplot

* one sample near the end of each level
let xn = vector(11)
let yn = vector(11)
let xp = vector(11)
let yp = vector(11)
let k = 0
while k < 11
  let idx = floor(((k * 1u) + 0.9u) / 5n + 0.5)
  let xn[k] = v(nw)[idx]
  let yn[k] = v(col_n)[idx]
  let xp[k] = v(pp)[idx]
  let yp[k] = v(col_p)[idx]
  let k = k + 1
end

* straight-line fit, worst residual against the output swing
let mxn = mean(xn)
let myn = mean(yn)
let gain_n = mean((xn - mxn) * (yn - myn)) / mean((xn - mxn) * (xn - mxn))
let resn = yn - myn - gain_n * (xn - mxn)
let inl_n_pct = 100 * vecmax(abs(resn)) / (vecmax(yn) - vecmin(yn))
let mxp = mean(xp)
let myp = mean(yp)
let gain_p = mean((xp - mxp) * (yp - myp)) / mean((xp - mxp) * (xp - mxp))
let resp = yp - myp - gain_p * (xp - mxp)
let inl_p_pct = 100 * vecmax(abs(resp)) / (vecmax(yp) - vecmin(yp))

let swing_n = vecmax(xn) - vecmin(xn)
let swing_p = vecmax(xp) - vecmin(xp)
let col_n_hi = vecmax(yn)
let col_n_lo = vecmin(yn)
let col_p_lo = vecmin(yp)
let col_p_hi = vecmax(yp)
echo "inl_n_pct = $&inl_n_pct"
echo "inl_p_pct = $&inl_p_pct"
echo "gain_n = $&gain_n"
echo "gain_p = $&gain_p"
echo "swing_n = $&swing_n"
echo "swing_p = $&swing_p"
echo "col_n_hi = $&col_n_hi"
echo "col_n_lo = $&col_n_lo"
echo "col_p_lo = $&col_p_lo"
echo "col_p_hi = $&col_p_hi"

* clamps: p+ light alone, then both
meas tran pp_high_v max v(pp) from=11.6u to=13.9u
meas tran nw_at_pp_high_v find v(nw) at=13.85u
meas tran nw_low_v min v(nw) from=14.6u to=17u
meas tran pp_low_v min v(pp) from=14.6u to=17u
let pp_over_nw = pp_high_v - nw_at_pp_high_v
echo "pp_over_nw_v = $&pp_over_nw"

* p+ reset leakage against the p+ dark current of the cited fit
* the reset's drain junction at vrst_p leaks at every p+ level, so the channel share is
* taken against the level at vrst_p
dc vfloor_pp -0.3 0.5 0.01
let dark_p_fa = 1e6 * v(dark_p)[0]
let leak_fa = -1e15 * (i(vfloor_rst) - i(vfloor_rst)[length(i(vfloor_rst)) - 1])
meas dc reset_leak_017_fa find leak_fa at=0.17
meas dc reset_leak_0_fa find leak_fa at=0
meas dc pp_floor_v when leak_fa=$&dark_p_fa cross=last
echo "p_dark_fa = $&dark_p_fa"

* n-well swing under deep light that takes p+ down to its floor
set pp_floor = $&pp_floor_v
setplot $tranplot
meas tran nw_deep_start find v(nw) at=17.58u
meas tran pp_deep_start find v(pp) at=17.58u
meas tran nw_deep_1us find v(nw) at=18.6u
meas tran pp_deep_1us find v(pp) at=18.6u
let pp_per_nw = (pp_deep_start - pp_deep_1us) / (nw_deep_start - nw_deep_1us)
* when cold, the aA dark current is below the leakage at the reset level itself
let nw_swing_floor_v = 0
if $pp_floor < pp_deep_start
  meas tran nw_at_floor find v(nw) when v(pp)=$pp_floor td=17.6u fall=1
  let nw_swing_floor_v = nw_deep_start - nw_at_floor
end
echo "pp_per_nw = $&pp_per_nw"
echo "nw_swing_floor_v = $&nw_swing_floor_v"

.endc

.end
