comparator bench: offset after auto-zero by a staircase, preamp gain, decision time, latch-input swing

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vss vss 0 0

* bench bias, 2 uA
Iref vdd nb 2u
XND nb nb vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNM pb nb vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPD pb pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* OTA input level, which also sets the latch-side plates
Vvcm vcmsrc 0 1.0
Rvcm vcmsrc vcm 100
Cvcm vcm 0 10p

* vcmp and the column output through 1 k, 1 pF output load
Vcmp cmpsrc 0 1.4
Rcmp cmpsrc inn 1k
Cinn inn 0 100f
Vin insrc cmpsrc pwl(0 -0.004 1.0000u -0.004 1.0010u -0.0038 2.0000u -0.0038 2.0010u -0.0036 3.0000u -0.0036 3.0010u -0.0034 4.0000u -0.0034 4.0010u -0.0032 5.0000u -0.0032 5.0010u -0.003 6.0000u -0.003 6.0010u -0.0028 7.0000u -0.0028 7.0010u -0.0026 8.0000u -0.0026 8.0010u -0.0024 9.0000u -0.0024 9.0010u -0.0022 10.0000u -0.0022 10.0010u -0.002 11.0000u -0.002 11.0010u -0.0018 12.0000u -0.0018 12.0010u -0.0016 13.0000u -0.0016 13.0010u -0.0014 14.0000u -0.0014 14.0010u -0.0012 15.0000u -0.0012 15.0010u -0.001 16.0000u -0.001 16.0010u -0.0008 17.0000u -0.0008 17.0010u -0.0006 18.0000u -0.0006 18.0010u -0.0004 19.0000u -0.0004 19.0010u -0.0002 20.0000u -0.0002 20.0010u 0 21.0000u 0 21.0010u 0.0002 22.0000u 0.0002 22.0010u 0.0004 23.0000u 0.0004 23.0010u 0.0006 24.0000u 0.0006 24.0010u 0.0008 25.0000u 0.0008 25.0010u 0.001 26.0000u 0.001 26.0010u 0.0012 27.0000u 0.0012 27.0010u 0.0014 28.0000u 0.0014 28.0010u 0.0016 29.0000u 0.0016 29.0010u 0.0018 30.0000u 0.0018 30.0010u 0.002 31.0000u 0.002 31.0010u 0.0022 32.0000u 0.0022 32.0010u 0.0024 33.0000u 0.0024 33.0010u 0.0026 34.0000u 0.0026 34.0010u 0.0028 35.0000u 0.0028 35.0010u 0.003 36.0000u 0.003 36.0010u 0.0032 37.0000u 0.0032 37.0010u 0.0034 38.0000u 0.0034 38.0010u 0.0036 39.0000u 0.0036 39.0010u 0.0038 40.0000u 0.0038 40.0010u 0.004 41.5000u 0.004 42.0000u 1.0 43.0000u -1.0 43.5000u 0)
Rin insrc inp 1k
Cinp inp 0 1p

* 1.2 V logic through 1 k, 1 ns edges. caz clamps the latch-side plates from the end of each
* decision, before the latch resets, until 10 ns before csel selects inp, so neither the input
* nor the latch's reset moves free plates.
Vcaz cazsrc 0 pwl(0 {1*vddl} 0.4000u {1*vddl} 0.4010u {0*vddl} 0.9300u {0*vddl} 0.9310u {1*vddl} 1.4000u {1*vddl} 1.4010u {0*vddl} 1.9300u {0*vddl} 1.9310u {1*vddl} 2.4000u {1*vddl} 2.4010u {0*vddl} 2.9300u {0*vddl} 2.9310u {1*vddl} 3.4000u {1*vddl} 3.4010u {0*vddl} 3.9300u {0*vddl} 3.9310u {1*vddl} 4.4000u {1*vddl} 4.4010u {0*vddl} 4.9300u {0*vddl} 4.9310u {1*vddl} 5.4000u {1*vddl} 5.4010u {0*vddl} 5.9300u {0*vddl} 5.9310u {1*vddl} 6.4000u {1*vddl} 6.4010u {0*vddl} 6.9300u {0*vddl} 6.9310u {1*vddl} 7.4000u {1*vddl} 7.4010u {0*vddl} 7.9300u {0*vddl} 7.9310u {1*vddl} 8.4000u {1*vddl} 8.4010u {0*vddl} 8.9300u {0*vddl} 8.9310u {1*vddl} 9.4000u {1*vddl} 9.4010u {0*vddl} 9.9300u {0*vddl} 9.9310u {1*vddl} 10.4000u {1*vddl} 10.4010u {0*vddl} 10.9300u {0*vddl} 10.9310u {1*vddl} 11.4000u {1*vddl} 11.4010u {0*vddl} 11.9300u {0*vddl} 11.9310u {1*vddl} 12.4000u {1*vddl} 12.4010u {0*vddl} 12.9300u {0*vddl} 12.9310u {1*vddl} 13.4000u {1*vddl} 13.4010u {0*vddl} 13.9300u {0*vddl} 13.9310u {1*vddl} 14.4000u {1*vddl} 14.4010u {0*vddl} 14.9300u {0*vddl} 14.9310u {1*vddl} 15.4000u {1*vddl} 15.4010u {0*vddl} 15.9300u {0*vddl} 15.9310u {1*vddl} 16.4000u {1*vddl} 16.4010u {0*vddl} 16.9300u {0*vddl} 16.9310u {1*vddl} 17.4000u {1*vddl} 17.4010u {0*vddl} 17.9300u {0*vddl} 17.9310u {1*vddl} 18.4000u {1*vddl} 18.4010u {0*vddl} 18.9300u {0*vddl} 18.9310u {1*vddl} 19.4000u {1*vddl} 19.4010u {0*vddl} 19.9300u {0*vddl} 19.9310u {1*vddl} 20.4000u {1*vddl} 20.4010u {0*vddl} 20.9300u {0*vddl} 20.9310u {1*vddl} 21.4000u {1*vddl} 21.4010u {0*vddl} 21.9300u {0*vddl} 21.9310u {1*vddl} 22.4000u {1*vddl} 22.4010u {0*vddl} 22.9300u {0*vddl} 22.9310u {1*vddl} 23.4000u {1*vddl} 23.4010u {0*vddl} 23.9300u {0*vddl} 23.9310u {1*vddl} 24.4000u {1*vddl} 24.4010u {0*vddl} 24.9300u {0*vddl} 24.9310u {1*vddl} 25.4000u {1*vddl} 25.4010u {0*vddl} 25.9300u {0*vddl} 25.9310u {1*vddl} 26.4000u {1*vddl} 26.4010u {0*vddl} 26.9300u {0*vddl} 26.9310u {1*vddl} 27.4000u {1*vddl} 27.4010u {0*vddl} 27.9300u {0*vddl} 27.9310u {1*vddl} 28.4000u {1*vddl} 28.4010u {0*vddl} 28.9300u {0*vddl} 28.9310u {1*vddl} 29.4000u {1*vddl} 29.4010u {0*vddl} 29.9300u {0*vddl} 29.9310u {1*vddl} 30.4000u {1*vddl} 30.4010u {0*vddl} 30.9300u {0*vddl} 30.9310u {1*vddl} 31.4000u {1*vddl} 31.4010u {0*vddl} 31.9300u {0*vddl} 31.9310u {1*vddl} 32.4000u {1*vddl} 32.4010u {0*vddl} 32.9300u {0*vddl} 32.9310u {1*vddl} 33.4000u {1*vddl} 33.4010u {0*vddl} 33.9300u {0*vddl} 33.9310u {1*vddl} 34.4000u {1*vddl} 34.4010u {0*vddl} 34.9300u {0*vddl} 34.9310u {1*vddl} 35.4000u {1*vddl} 35.4010u {0*vddl} 35.9300u {0*vddl} 35.9310u {1*vddl} 36.4000u {1*vddl} 36.4010u {0*vddl} 36.9300u {0*vddl} 36.9310u {1*vddl} 37.4000u {1*vddl} 37.4010u {0*vddl} 37.9300u {0*vddl} 37.9310u {1*vddl} 38.4000u {1*vddl} 38.4010u {0*vddl} 38.9300u {0*vddl} 38.9310u {1*vddl} 39.4000u {1*vddl} 39.4010u {0*vddl} 39.9300u {0*vddl} 39.9310u {1*vddl} 40.4000u {1*vddl} 40.4010u {0*vddl} 40.9300u {0*vddl} 40.9310u {1*vddl})
Rcaz cazsrc caz 1k
Vcsel cselsrc 0 pwl(0 {0*vddl} 0.4100u {0*vddl} 0.4110u {1*vddl} 0.9700u {1*vddl} 0.9710u {0*vddl} 1.4100u {0*vddl} 1.4110u {1*vddl} 1.9700u {1*vddl} 1.9710u {0*vddl} 2.4100u {0*vddl} 2.4110u {1*vddl} 2.9700u {1*vddl} 2.9710u {0*vddl} 3.4100u {0*vddl} 3.4110u {1*vddl} 3.9700u {1*vddl} 3.9710u {0*vddl} 4.4100u {0*vddl} 4.4110u {1*vddl} 4.9700u {1*vddl} 4.9710u {0*vddl} 5.4100u {0*vddl} 5.4110u {1*vddl} 5.9700u {1*vddl} 5.9710u {0*vddl} 6.4100u {0*vddl} 6.4110u {1*vddl} 6.9700u {1*vddl} 6.9710u {0*vddl} 7.4100u {0*vddl} 7.4110u {1*vddl} 7.9700u {1*vddl} 7.9710u {0*vddl} 8.4100u {0*vddl} 8.4110u {1*vddl} 8.9700u {1*vddl} 8.9710u {0*vddl} 9.4100u {0*vddl} 9.4110u {1*vddl} 9.9700u {1*vddl} 9.9710u {0*vddl} 10.4100u {0*vddl} 10.4110u {1*vddl} 10.9700u {1*vddl} 10.9710u {0*vddl} 11.4100u {0*vddl} 11.4110u {1*vddl} 11.9700u {1*vddl} 11.9710u {0*vddl} 12.4100u {0*vddl} 12.4110u {1*vddl} 12.9700u {1*vddl} 12.9710u {0*vddl} 13.4100u {0*vddl} 13.4110u {1*vddl} 13.9700u {1*vddl} 13.9710u {0*vddl} 14.4100u {0*vddl} 14.4110u {1*vddl} 14.9700u {1*vddl} 14.9710u {0*vddl} 15.4100u {0*vddl} 15.4110u {1*vddl} 15.9700u {1*vddl} 15.9710u {0*vddl} 16.4100u {0*vddl} 16.4110u {1*vddl} 16.9700u {1*vddl} 16.9710u {0*vddl} 17.4100u {0*vddl} 17.4110u {1*vddl} 17.9700u {1*vddl} 17.9710u {0*vddl} 18.4100u {0*vddl} 18.4110u {1*vddl} 18.9700u {1*vddl} 18.9710u {0*vddl} 19.4100u {0*vddl} 19.4110u {1*vddl} 19.9700u {1*vddl} 19.9710u {0*vddl} 20.4100u {0*vddl} 20.4110u {1*vddl} 20.9700u {1*vddl} 20.9710u {0*vddl} 21.4100u {0*vddl} 21.4110u {1*vddl} 21.9700u {1*vddl} 21.9710u {0*vddl} 22.4100u {0*vddl} 22.4110u {1*vddl} 22.9700u {1*vddl} 22.9710u {0*vddl} 23.4100u {0*vddl} 23.4110u {1*vddl} 23.9700u {1*vddl} 23.9710u {0*vddl} 24.4100u {0*vddl} 24.4110u {1*vddl} 24.9700u {1*vddl} 24.9710u {0*vddl} 25.4100u {0*vddl} 25.4110u {1*vddl} 25.9700u {1*vddl} 25.9710u {0*vddl} 26.4100u {0*vddl} 26.4110u {1*vddl} 26.9700u {1*vddl} 26.9710u {0*vddl} 27.4100u {0*vddl} 27.4110u {1*vddl} 27.9700u {1*vddl} 27.9710u {0*vddl} 28.4100u {0*vddl} 28.4110u {1*vddl} 28.9700u {1*vddl} 28.9710u {0*vddl} 29.4100u {0*vddl} 29.4110u {1*vddl} 29.9700u {1*vddl} 29.9710u {0*vddl} 30.4100u {0*vddl} 30.4110u {1*vddl} 30.9700u {1*vddl} 30.9710u {0*vddl} 31.4100u {0*vddl} 31.4110u {1*vddl} 31.9700u {1*vddl} 31.9710u {0*vddl} 32.4100u {0*vddl} 32.4110u {1*vddl} 32.9700u {1*vddl} 32.9710u {0*vddl} 33.4100u {0*vddl} 33.4110u {1*vddl} 33.9700u {1*vddl} 33.9710u {0*vddl} 34.4100u {0*vddl} 34.4110u {1*vddl} 34.9700u {1*vddl} 34.9710u {0*vddl} 35.4100u {0*vddl} 35.4110u {1*vddl} 35.9700u {1*vddl} 35.9710u {0*vddl} 36.4100u {0*vddl} 36.4110u {1*vddl} 36.9700u {1*vddl} 36.9710u {0*vddl} 37.4100u {0*vddl} 37.4110u {1*vddl} 37.9700u {1*vddl} 37.9710u {0*vddl} 38.4100u {0*vddl} 38.4110u {1*vddl} 38.9700u {1*vddl} 38.9710u {0*vddl} 39.4100u {0*vddl} 39.4110u {1*vddl} 39.9700u {1*vddl} 39.9710u {0*vddl} 40.4100u {0*vddl} 40.4110u {1*vddl} 40.9700u {1*vddl} 40.9710u {0*vddl})
Rcsel cselsrc csel 1k
Vclatch clatchsrc 0 pwl(0 {0*vddl} 0.9000u {0*vddl} 0.9010u {1*vddl} 0.9500u {1*vddl} 0.9510u {0*vddl} 1.9000u {0*vddl} 1.9010u {1*vddl} 1.9500u {1*vddl} 1.9510u {0*vddl} 2.9000u {0*vddl} 2.9010u {1*vddl} 2.9500u {1*vddl} 2.9510u {0*vddl} 3.9000u {0*vddl} 3.9010u {1*vddl} 3.9500u {1*vddl} 3.9510u {0*vddl} 4.9000u {0*vddl} 4.9010u {1*vddl} 4.9500u {1*vddl} 4.9510u {0*vddl} 5.9000u {0*vddl} 5.9010u {1*vddl} 5.9500u {1*vddl} 5.9510u {0*vddl} 6.9000u {0*vddl} 6.9010u {1*vddl} 6.9500u {1*vddl} 6.9510u {0*vddl} 7.9000u {0*vddl} 7.9010u {1*vddl} 7.9500u {1*vddl} 7.9510u {0*vddl} 8.9000u {0*vddl} 8.9010u {1*vddl} 8.9500u {1*vddl} 8.9510u {0*vddl} 9.9000u {0*vddl} 9.9010u {1*vddl} 9.9500u {1*vddl} 9.9510u {0*vddl} 10.9000u {0*vddl} 10.9010u {1*vddl} 10.9500u {1*vddl} 10.9510u {0*vddl} 11.9000u {0*vddl} 11.9010u {1*vddl} 11.9500u {1*vddl} 11.9510u {0*vddl} 12.9000u {0*vddl} 12.9010u {1*vddl} 12.9500u {1*vddl} 12.9510u {0*vddl} 13.9000u {0*vddl} 13.9010u {1*vddl} 13.9500u {1*vddl} 13.9510u {0*vddl} 14.9000u {0*vddl} 14.9010u {1*vddl} 14.9500u {1*vddl} 14.9510u {0*vddl} 15.9000u {0*vddl} 15.9010u {1*vddl} 15.9500u {1*vddl} 15.9510u {0*vddl} 16.9000u {0*vddl} 16.9010u {1*vddl} 16.9500u {1*vddl} 16.9510u {0*vddl} 17.9000u {0*vddl} 17.9010u {1*vddl} 17.9500u {1*vddl} 17.9510u {0*vddl} 18.9000u {0*vddl} 18.9010u {1*vddl} 18.9500u {1*vddl} 18.9510u {0*vddl} 19.9000u {0*vddl} 19.9010u {1*vddl} 19.9500u {1*vddl} 19.9510u {0*vddl} 20.9000u {0*vddl} 20.9010u {1*vddl} 20.9500u {1*vddl} 20.9510u {0*vddl} 21.9000u {0*vddl} 21.9010u {1*vddl} 21.9500u {1*vddl} 21.9510u {0*vddl} 22.9000u {0*vddl} 22.9010u {1*vddl} 22.9500u {1*vddl} 22.9510u {0*vddl} 23.9000u {0*vddl} 23.9010u {1*vddl} 23.9500u {1*vddl} 23.9510u {0*vddl} 24.9000u {0*vddl} 24.9010u {1*vddl} 24.9500u {1*vddl} 24.9510u {0*vddl} 25.9000u {0*vddl} 25.9010u {1*vddl} 25.9500u {1*vddl} 25.9510u {0*vddl} 26.9000u {0*vddl} 26.9010u {1*vddl} 26.9500u {1*vddl} 26.9510u {0*vddl} 27.9000u {0*vddl} 27.9010u {1*vddl} 27.9500u {1*vddl} 27.9510u {0*vddl} 28.9000u {0*vddl} 28.9010u {1*vddl} 28.9500u {1*vddl} 28.9510u {0*vddl} 29.9000u {0*vddl} 29.9010u {1*vddl} 29.9500u {1*vddl} 29.9510u {0*vddl} 30.9000u {0*vddl} 30.9010u {1*vddl} 30.9500u {1*vddl} 30.9510u {0*vddl} 31.9000u {0*vddl} 31.9010u {1*vddl} 31.9500u {1*vddl} 31.9510u {0*vddl} 32.9000u {0*vddl} 32.9010u {1*vddl} 32.9500u {1*vddl} 32.9510u {0*vddl} 33.9000u {0*vddl} 33.9010u {1*vddl} 33.9500u {1*vddl} 33.9510u {0*vddl} 34.9000u {0*vddl} 34.9010u {1*vddl} 34.9500u {1*vddl} 34.9510u {0*vddl} 35.9000u {0*vddl} 35.9010u {1*vddl} 35.9500u {1*vddl} 35.9510u {0*vddl} 36.9000u {0*vddl} 36.9010u {1*vddl} 36.9500u {1*vddl} 36.9510u {0*vddl} 37.9000u {0*vddl} 37.9010u {1*vddl} 37.9500u {1*vddl} 37.9510u {0*vddl} 38.9000u {0*vddl} 38.9010u {1*vddl} 38.9500u {1*vddl} 38.9510u {0*vddl} 39.9000u {0*vddl} 39.9010u {1*vddl} 39.9500u {1*vddl} 39.9510u {0*vddl} 40.9000u {0*vddl} 40.9010u {1*vddl} 40.9500u {1*vddl} 40.9510u {0*vddl})
Rclatch clatchsrc clatch 1k

Xcmp inp inn cmp caz csel clatch nb pb vcm vdd vddl vss comparator
* next stage
Xload cmpl cmp vddl vss sg13g2_inv_1

.options method=gear reltol=1e-4 num_threads=1
.control
save v(cmp) v(inp) v(inn) v(clatch) v(xcmp.lp) v(xcmp.lm) v(xcmp.gp) v(xcmp.outp) v(xcmp.outm)
tran 1n 44.5u
meas tran tflip when v(cmp)=0.6 rise=1 td=1.1u
let kflip = floor(tflip/1e-6)
let tlat = kflip*1.0e-6+0.9e-6+0.5e-9
let tpre = tlat-20e-9
meas tran vin find v(inp) at=tpre
meas tran vref find v(inn) at=tpre
let offset_mv = (vin-vref-0.0001)*1e3
meas tran tlatch50 when v(clatch)=0.6 rise=1 td=tlat
let decision_ns = (tflip-tlat)*1e9
* gains of the preamp and on to the latch gates: output differences from release to strobe,
* at -4 mV and at +4 mV
let outputs = v(xcmp.outp) - v(xcmp.outm)
meas tran o0_release find outputs at=0.408u
meas tran o0_strobe find outputs at=0.895u
meas tran o40_release find outputs at=40.408u
meas tran o40_strobe find outputs at=40.895u
let preamp_gain = ((o40_strobe - o40_release) - (o0_strobe - o0_release)) / 8e-3
let plates = v(xcmp.lp) - v(xcmp.lm)
meas tran d0_release find plates at=0.408u
meas tran d0_strobe find plates at=0.895u
meas tran d40_release find plates at=40.408u
meas tran d40_strobe find plates at=40.895u
let latch_gain = ((d40_strobe - d40_release) - (d0_strobe - d0_release)) / 8e-3
meas tran latch_run_p max v(xcmp.lp) from=0.1u to=41.5u
meas tran latch_run_m max v(xcmp.lm) from=0.1u to=41.5u
let latch_run_max_v = max(latch_run_p, latch_run_m)
meas tran latch_in_max max v(xcmp.lp) from=41.5u to=44.5u
meas tran latch_im_max max v(xcmp.lm) from=41.5u to=44.5u
meas tran gp_max max v(xcmp.gp) from=41.5u to=44.5u
meas tran gp_min min v(xcmp.gp) from=41.5u to=44.5u
let latch_in_max_v = max(latch_in_max, latch_im_max)
let parked_input_dev_mv = max(abs(gp_max-1.4), abs(gp_min-1.4))*1e3
echo offset_mv = $&offset_mv
echo preamp_gain = $&preamp_gain
echo latch_gain = $&latch_gain
echo latch_run_max_v = $&latch_run_max_v
echo decision_ns = $&decision_ns
echo latch_in_max_v = $&latch_in_max_v
echo parked_input_dev_mv = $&parked_input_dev_mv
.endc
.end
