loop gain of the core in its CDS transfer state

* The core holds the transfer state (az=0, fb=1, cn=1, cp=0, DAC window shut), and the loop is
* broken between its OTA output vout and its feedback return vfb, which the column joins.
* Tian's double injection there, a voltage run and a current run, gives the true loop gain with
* every load in place.

.param vcm_level=1.0 vref_level=1.4

* supplies through their source resistance
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 1

* references
vvref vref_src 0 {vref_level}
rvref vref_src vref 100
cvref vref 0 10p
vvcm vcm_src 0 {vcm_level}
rvcm vcm_src vcm 100
cvcm vcm 0 10p

* bench bias as the column builds it: 2 uA into an nb diode, pb from a mirror of it
iiref vdd iref_src 2u
riref iref_src nb 1k
xmbias_n nb nb 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbias_feed pb nb 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbias_p pb pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* power-down lines held active
vpd pd_src 0 0
rpd pd_src pd 1k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb 1k

* column lines: follower output resistance at 3 uA and the line of a tall array
vcoln coln_src 0 1.2
rcoln coln_src col_n 20k
vcolp colp_src 0 2.0
rcolp colp_src col_p 20k

* transfer state at 1.2 V through 100 ohm
rfb fb vddl 100
rcn cn vddl 100
raz az 0 100
rcp cp 0 100
rwin win 0 100
rboost boost 0 100

* DAC at mid code
rc5 c5 vddl 100
rc4 c4 0 100
rc3 c3 0 100
rc2 c2 0 100
rc1 c1 0 100
rc0 c0 0 100

* the core, broken between vout and vfb
xcore col_n col_p vcm vref vout vfb nb pb pd pdb az fb cn cp win boost c5 c4 c3 c2 c1 c0 vdd vddl 0 cds_core
vx vfb vout dc 0 ac 1
ix 0 vfb dc 0 ac 0

* next ADC and estimated wire loads
xcload vout 0 cap_cmim w=25.8u l=25.8u
cvout_wire vout 0 50f
ccoln col_n 0 500f
ccolp col_p 0 500f

* The summing island has no DC path in the transfer state. A 10 MOhm return from the far side
* of the break sets it, so the whole DC loop still runs through the break, and its corner
* (about 50 kHz on 300 fF) lies two decades below the crossover. vsh sets the output level:
* the island sits at vcm, so vout = vcm - vsh.
* With 1 GOhm the extracted core's island leakage (about 1.3 nA at fast_hot with vout at
* 2.4 V) pulled the output 1.3 V off its level.
rdc vsh_n xcore.sum 1e7 noisy=0
vsh vsh_n vfb dc -0.4

.control
let pm_min = 1000
let fu_min = 0
let misplaced = 0
let levels = vector(3)
let levels[0] = -0.4
let levels[1] = 0.4
let levels[2] = -1.4
let k = 0
while k < 3
  let shift = levels[k]
  set shift_text = "$&shift"
  alter vsh dc = $&shift
  alter @vx[acmag] = 1
  alter @ix[acmag] = 0
  op
  print v(vout) v(xcore.sum)
  let deviation = abs(v(vout) - (1.0 - $shift_text))
  set deviation_text = "$&deviation"
  setplot const
  if $deviation_text > 0.05
    let misplaced = misplaced + 1
  end
  ac dec 40 1k 1g
  set vrun = $curplot
  alter @vx[acmag] = 0
  alter @ix[acmag] = 1
  ac dec 40 1k 1g
  let tv = -{$vrun}.v(vout)/{$vrun}.v(vfb)
  let ia = -i(vx)
  let ti = -ia/(1 + ia)
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph at=fu
  meas ac dc_gain_db find tdb at=1k
  let pm = 180 + phu
  let vlevel = 1.0 - shift
  echo "output $&vlevel V: loop gain $&dc_gain_db dB at 1 kHz, unity gain $&fu Hz, margin $&pm deg"
  if pm < pm_min
    let pm_min = pm
    let fu_min = fu
  end
  let k = k + 1
end
* An output off its level means the summing island lost its DC return (in an extraction that
* renames the net, say), and then the margin belongs to another circuit: no figure is printed.
if misplaced > 0
  echo "the output missed its level at $&misplaced of 3 operating points"
else
  echo "phase_margin_deg = $&pm_min"
  let fu_mhz = fu_min/1e6
  echo "loop_unity_mhz = $&fu_mhz"
end
.endc
.end
