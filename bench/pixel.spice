pixel follower linearity over a 1 V swing

.include photodiode_dj.spice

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

* row driver: both resets on, row selected
vrstn rstn_src 0 0
rrstn rstn_src rstn_g 1k
vrstp rstp_src 0 {vdd}
rrstp rstp_src rstp_g 1k
vseln seln_src 0 {vdd}
rseln seln_src seln_g 1k
vselp selp_src 0 0
rselp selp_src selp_g 1k

* reset levels, 11 steps of 0.1 V, 1 us each
vlvn lvn 0 pwl(0 2.6 1u 2.6 1.05u 2.5 2u 2.5 2.05u 2.4 3u 2.4 3.05u 2.3 4u 2.3 4.05u 2.2 5u 2.2 5.05u 2.1
+ 6u 2.1 6.05u 2.0 7u 2.0 7.05u 1.9 8u 1.9 8.05u 1.8 9u 1.8 9.05u 1.7 10u 1.7 10.05u 1.6)
rlvn lvn vrst_n 1k
vlvp lvp 0 pwl(0 0.5 1u 0.5 1.05u 0.6 2u 0.6 2.05u 0.7 3u 0.7 3.05u 0.8 4u 0.8 4.05u 0.9 5u 0.9 5.05u 1.0
+ 6u 1.0 6.05u 1.1 7u 1.1 7.05u 1.2 8u 1.2 8.05u 1.3 9u 1.3 9.05u 1.4 10u 1.4 10.05u 1.5)
rlvp lvp vrst_p 1k

xpd nw pp 0 photodiode_dj iph_n=0 iph_p=0
xdut nw pp col_n col_p vrst_n vrst_p rstn_g rstp_g seln_g selp_g vdd 0 pixel_dj

.control
save v(nw) v(pp) v(col_n) v(col_p)
tran 5n 11u
linearize v(nw) v(pp) v(col_n) v(col_p)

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
print yn
print yp
.endc

.end
