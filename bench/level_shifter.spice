level_shifter delay and leakage

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvddl_drv vddl_drv 0 {vddl}

* logic drive through a kit buffer
vstim stim 0 pulse(0 {vddl} 20n 2n 2n 98n 200n)
rstim stim stim_r 1k
xdrv in stim_r vddl_drv 0 sg13g2_buf_1

xdut in out outb vddl vdd 0 level_shifter

* next-stage gate and wire load, 20 fF each
xcout out 0 cap_cmim w=3.65u l=3.65u
xcoutb outb 0 cap_cmim w=3.65u l=3.65u

.control
tran 0.02n 200n
let vl_half = 0.5 * v(vddl)[0]
let vh_half = 0.5 * v(vdd)[0]
meas tran d_out_rise trig v(in) val=$&vl_half rise=1 targ v(out) val=$&vh_half rise=1
meas tran d_out_fall trig v(in) val=$&vl_half fall=1 targ v(out) val=$&vh_half fall=1
meas tran d_outb_fall trig v(in) val=$&vl_half rise=1 targ v(outb) val=$&vh_half fall=1
meas tran d_outb_rise trig v(in) val=$&vl_half fall=1 targ v(outb) val=$&vh_half rise=1
let dmax = max(max(d_out_rise, d_out_fall), max(d_outb_fall, d_outb_rise))
let delay_ns = dmax * 1e9
echo "delay_ns = $&delay_ns"

* static current of the shifter alone, both states
meas tran i_hi_vdd avg i(vvdd) from=100n to=115n
meas tran i_hi_vddl avg i(vvddl) from=100n to=115n
meas tran i_lo_vdd avg i(vvdd) from=160n to=195n
meas tran i_lo_vddl avg i(vvddl) from=160n to=195n
let leak_hi = abs(i_hi_vdd) + abs(i_hi_vddl)
let leak_lo = abs(i_lo_vdd) + abs(i_lo_vddl)
let leak_na = max(leak_hi, leak_lo) * 1e9
echo "leak_na = $&leak_na"
.endc

.end
