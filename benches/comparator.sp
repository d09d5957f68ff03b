comparator offsets of the sub-ADC from one slow ramp
* ------------------------------------------------------------------
* comparator.sp     sub-ADC threshold ramp and six offsets
* ------------------------------------------------------------------

.include ../spice/ladder.spice
.include ../spice/comparator.spice
.include ../spice/subadc.spice

* ------------------------------------------------------------------
* supplies and references
* ------------------------------------------------------------------
Vdd   vdd    0  {vdd}
Vss   vss    0  0
Vrp   rpsrc  0  0.85
Rrp   rpsrc  vrefp  5
Vrn   rnsrc  0  0.35
Rrn   rnsrc  vrefn  5
Vcm   cmsrc  0  0.70
Rcm   cmsrc  vcma   50

* ------------------------------------------------------------------
* clock phases, 40 MHz
* ------------------------------------------------------------------
* 50 % points: phi1 0.3 to 12.3 ns, phi1e 0.3 to 12.1 ns,
* phi2 12.6 to 25.0 ns, clkc 12.9 to 25.3 ns
Vphi1   s1   0  PULSE(0 {vdd} 0.25n  0.1n 0.1n 11.9n 25n)
Vphi1e  s1e  0  PULSE(0 {vdd} 0.25n  0.1n 0.1n 11.7n 25n)
Vphi2   s2   0  PULSE(0 {vdd} 12.55n 0.1n 0.1n 12.3n 25n)
Vclkc   sc   0  PULSE(0 {vdd} 12.85n 0.1n 0.1n 12.3n 25n)
Rphi1   s1   phi1   50
Rphi1e  s1e  phi1e  50
Rphi2   s2   phi2   50
Rclkc   sc   clkc   50

* ------------------------------------------------------------------
* input staircase
* ------------------------------------------------------------------
* one step per conversion, made mid-phi2; 2 mV apart within 11 mV of each
* threshold, then 17 and 25 mV out, and one jump between thresholds
Vsp  sp  0  PWL(
+ 0 0.390000  18.75n 0.390000 18.85n 0.408929  43.75n 0.408929 43.85n 0.412929
+ 68.75n 0.412929 68.85n 0.415929  93.75n 0.415929 93.85n 0.416929  118.75n 0.416929 118.85n 0.417929
+ 143.75n 0.417929 143.85n 0.418929  168.75n 0.418929 168.85n 0.419929  193.75n 0.419929 193.85n 0.420929
+ 218.75n 0.420929 218.85n 0.421929  243.75n 0.421929 243.85n 0.422929  268.75n 0.422929 268.85n 0.423929
+ 293.75n 0.423929 293.85n 0.424929  318.75n 0.424929 318.85n 0.425929  343.75n 0.425929 343.85n 0.426929
+ 368.75n 0.426929 368.85n 0.429929  393.75n 0.429929 393.85n 0.433929  418.75n 0.433929 418.85n 0.480357
+ 443.75n 0.480357 443.85n 0.484357  468.75n 0.484357 468.85n 0.487357  493.75n 0.487357 493.85n 0.488357
+ 518.75n 0.488357 518.85n 0.489357  543.75n 0.489357 543.85n 0.490357  568.75n 0.490357 568.85n 0.491357
+ 593.75n 0.491357 593.85n 0.492357  618.75n 0.492357 618.85n 0.493357  643.75n 0.493357 643.85n 0.494357
+ 668.75n 0.494357 668.85n 0.495357  693.75n 0.495357 693.85n 0.496357  718.75n 0.496357 718.85n 0.497357
+ 743.75n 0.497357 743.85n 0.498357  768.75n 0.498357 768.85n 0.501357  793.75n 0.501357 793.85n 0.505357
+ 818.75n 0.505357 818.85n 0.551786  843.75n 0.551786 843.85n 0.555786  868.75n 0.555786 868.85n 0.558786
+ 893.75n 0.558786 893.85n 0.559786  918.75n 0.559786 918.85n 0.560786  943.75n 0.560786 943.85n 0.561786
+ 968.75n 0.561786 968.85n 0.562786  993.75n 0.562786 993.85n 0.563786  1018.75n 0.563786 1018.85n 0.564786
+ 1043.75n 0.564786 1043.85n 0.565786  1068.75n 0.565786 1068.85n 0.566786  1093.75n 0.566786 1093.85n 0.567786
+ 1118.75n 0.567786 1118.85n 0.568786  1143.75n 0.568786 1143.85n 0.569786  1168.75n 0.569786 1168.85n 0.572786
+ 1193.75n 0.572786 1193.85n 0.576786  1218.75n 0.576786 1218.85n 0.623214  1243.75n 0.623214 1243.85n 0.627214
+ 1268.75n 0.627214 1268.85n 0.630214  1293.75n 0.630214 1293.85n 0.631214  1318.75n 0.631214 1318.85n 0.632214
+ 1343.75n 0.632214 1343.85n 0.633214  1368.75n 0.633214 1368.85n 0.634214  1393.75n 0.634214 1393.85n 0.635214
+ 1418.75n 0.635214 1418.85n 0.636214  1443.75n 0.636214 1443.85n 0.637214  1468.75n 0.637214 1468.85n 0.638214
+ 1493.75n 0.638214 1493.85n 0.639214  1518.75n 0.639214 1518.85n 0.640214  1543.75n 0.640214 1543.85n 0.641214
+ 1568.75n 0.641214 1568.85n 0.644214  1593.75n 0.644214 1593.85n 0.648214  1618.75n 0.648214 1618.85n 0.694643
+ 1643.75n 0.694643 1643.85n 0.698643  1668.75n 0.698643 1668.85n 0.701643  1693.75n 0.701643 1693.85n 0.702643
+ 1718.75n 0.702643 1718.85n 0.703643  1743.75n 0.703643 1743.85n 0.704643  1768.75n 0.704643 1768.85n 0.705643
+ 1793.75n 0.705643 1793.85n 0.706643  1818.75n 0.706643 1818.85n 0.707643  1843.75n 0.707643 1843.85n 0.708643
+ 1868.75n 0.708643 1868.85n 0.709643  1893.75n 0.709643 1893.85n 0.710643  1918.75n 0.710643 1918.85n 0.711643
+ 1943.75n 0.711643 1943.85n 0.712643  1968.75n 0.712643 1968.85n 0.715643  1993.75n 0.715643 1993.85n 0.719643
+ 2018.75n 0.719643 2018.85n 0.766071  2043.75n 0.766071 2043.85n 0.770071  2068.75n 0.770071 2068.85n 0.773071
+ 2093.75n 0.773071 2093.85n 0.774071  2118.75n 0.774071 2118.85n 0.775071  2143.75n 0.775071 2143.85n 0.776071
+ 2168.75n 0.776071 2168.85n 0.777071  2193.75n 0.777071 2193.85n 0.778071  2218.75n 0.778071 2218.85n 0.779071
+ 2243.75n 0.779071 2243.85n 0.780071  2268.75n 0.780071 2268.85n 0.781071  2293.75n 0.781071 2293.85n 0.782071
+ 2318.75n 0.782071 2318.85n 0.783071  2343.75n 0.783071 2343.85n 0.784071  2368.75n 0.784071 2368.85n 0.787071
+ 2393.75n 0.787071 2393.85n 0.791071  2418.75n 0.791071 2418.85n 0.810000 )
Vsn  sn  0  PWL(
+ 0 0.810000  18.75n 0.810000 18.85n 0.791071  43.75n 0.791071 43.85n 0.787071
+ 68.75n 0.787071 68.85n 0.784071  93.75n 0.784071 93.85n 0.783071  118.75n 0.783071 118.85n 0.782071
+ 143.75n 0.782071 143.85n 0.781071  168.75n 0.781071 168.85n 0.780071  193.75n 0.780071 193.85n 0.779071
+ 218.75n 0.779071 218.85n 0.778071  243.75n 0.778071 243.85n 0.777071  268.75n 0.777071 268.85n 0.776071
+ 293.75n 0.776071 293.85n 0.775071  318.75n 0.775071 318.85n 0.774071  343.75n 0.774071 343.85n 0.773071
+ 368.75n 0.773071 368.85n 0.770071  393.75n 0.770071 393.85n 0.766071  418.75n 0.766071 418.85n 0.719643
+ 443.75n 0.719643 443.85n 0.715643  468.75n 0.715643 468.85n 0.712643  493.75n 0.712643 493.85n 0.711643
+ 518.75n 0.711643 518.85n 0.710643  543.75n 0.710643 543.85n 0.709643  568.75n 0.709643 568.85n 0.708643
+ 593.75n 0.708643 593.85n 0.707643  618.75n 0.707643 618.85n 0.706643  643.75n 0.706643 643.85n 0.705643
+ 668.75n 0.705643 668.85n 0.704643  693.75n 0.704643 693.85n 0.703643  718.75n 0.703643 718.85n 0.702643
+ 743.75n 0.702643 743.85n 0.701643  768.75n 0.701643 768.85n 0.698643  793.75n 0.698643 793.85n 0.694643
+ 818.75n 0.694643 818.85n 0.648214  843.75n 0.648214 843.85n 0.644214  868.75n 0.644214 868.85n 0.641214
+ 893.75n 0.641214 893.85n 0.640214  918.75n 0.640214 918.85n 0.639214  943.75n 0.639214 943.85n 0.638214
+ 968.75n 0.638214 968.85n 0.637214  993.75n 0.637214 993.85n 0.636214  1018.75n 0.636214 1018.85n 0.635214
+ 1043.75n 0.635214 1043.85n 0.634214  1068.75n 0.634214 1068.85n 0.633214  1093.75n 0.633214 1093.85n 0.632214
+ 1118.75n 0.632214 1118.85n 0.631214  1143.75n 0.631214 1143.85n 0.630214  1168.75n 0.630214 1168.85n 0.627214
+ 1193.75n 0.627214 1193.85n 0.623214  1218.75n 0.623214 1218.85n 0.576786  1243.75n 0.576786 1243.85n 0.572786
+ 1268.75n 0.572786 1268.85n 0.569786  1293.75n 0.569786 1293.85n 0.568786  1318.75n 0.568786 1318.85n 0.567786
+ 1343.75n 0.567786 1343.85n 0.566786  1368.75n 0.566786 1368.85n 0.565786  1393.75n 0.565786 1393.85n 0.564786
+ 1418.75n 0.564786 1418.85n 0.563786  1443.75n 0.563786 1443.85n 0.562786  1468.75n 0.562786 1468.85n 0.561786
+ 1493.75n 0.561786 1493.85n 0.560786  1518.75n 0.560786 1518.85n 0.559786  1543.75n 0.559786 1543.85n 0.558786
+ 1568.75n 0.558786 1568.85n 0.555786  1593.75n 0.555786 1593.85n 0.551786  1618.75n 0.551786 1618.85n 0.505357
+ 1643.75n 0.505357 1643.85n 0.501357  1668.75n 0.501357 1668.85n 0.498357  1693.75n 0.498357 1693.85n 0.497357
+ 1718.75n 0.497357 1718.85n 0.496357  1743.75n 0.496357 1743.85n 0.495357  1768.75n 0.495357 1768.85n 0.494357
+ 1793.75n 0.494357 1793.85n 0.493357  1818.75n 0.493357 1818.85n 0.492357  1843.75n 0.492357 1843.85n 0.491357
+ 1868.75n 0.491357 1868.85n 0.490357  1893.75n 0.490357 1893.85n 0.489357  1918.75n 0.489357 1918.85n 0.488357
+ 1943.75n 0.488357 1943.85n 0.487357  1968.75n 0.487357 1968.85n 0.484357  1993.75n 0.484357 1993.85n 0.480357
+ 2018.75n 0.480357 2018.85n 0.433929  2043.75n 0.433929 2043.85n 0.429929  2068.75n 0.429929 2068.85n 0.426929
+ 2093.75n 0.426929 2093.85n 0.425929  2118.75n 0.425929 2118.85n 0.424929  2143.75n 0.424929 2143.85n 0.423929
+ 2168.75n 0.423929 2168.85n 0.422929  2193.75n 0.422929 2193.85n 0.421929  2218.75n 0.421929 2218.85n 0.420929
+ 2243.75n 0.420929 2243.85n 0.419929  2268.75n 0.419929 2268.85n 0.418929  2293.75n 0.418929 2293.85n 0.417929
+ 2318.75n 0.417929 2318.85n 0.416929  2343.75n 0.416929 2343.85n 0.415929  2368.75n 0.415929 2368.85n 0.412929
+ 2393.75n 0.412929 2393.85n 0.408929  2418.75n 0.408929 2418.85n 0.390000 )
Rsp  sp  inp  25
Rsn  sn  inn  25
Cpp  inp 0    2p
Cpn  inn 0    2p

* midpoint of each step and the one before, for the half-step correction
Vmid mid 0  PWL(
+ 0 -0.420000  18.75n -0.420000 18.85n -0.401071  43.75n -0.401071 43.85n -0.378143
+ 68.75n -0.378143 68.85n -0.371143  93.75n -0.371143 93.85n -0.367143  118.75n -0.367143 118.85n -0.365143
+ 143.75n -0.365143 143.85n -0.363143  168.75n -0.363143 168.85n -0.361143  193.75n -0.361143 193.85n -0.359143
+ 218.75n -0.359143 218.85n -0.357143  243.75n -0.357143 243.85n -0.355143  268.75n -0.355143 268.85n -0.353143
+ 293.75n -0.353143 293.85n -0.351143  318.75n -0.351143 318.85n -0.349143  343.75n -0.349143 343.85n -0.347143
+ 368.75n -0.347143 368.85n -0.343143  393.75n -0.343143 393.85n -0.336143  418.75n -0.336143 418.85n -0.285714
+ 443.75n -0.285714 443.85n -0.235286  468.75n -0.235286 468.85n -0.228286  493.75n -0.228286 493.85n -0.224286
+ 518.75n -0.224286 518.85n -0.222286  543.75n -0.222286 543.85n -0.220286  568.75n -0.220286 568.85n -0.218286
+ 593.75n -0.218286 593.85n -0.216286  618.75n -0.216286 618.85n -0.214286  643.75n -0.214286 643.85n -0.212286
+ 668.75n -0.212286 668.85n -0.210286  693.75n -0.210286 693.85n -0.208286  718.75n -0.208286 718.85n -0.206286
+ 743.75n -0.206286 743.85n -0.204286  768.75n -0.204286 768.85n -0.200286  793.75n -0.200286 793.85n -0.193286
+ 818.75n -0.193286 818.85n -0.142857  843.75n -0.142857 843.85n -0.092429  868.75n -0.092429 868.85n -0.085429
+ 893.75n -0.085429 893.85n -0.081429  918.75n -0.081429 918.85n -0.079429  943.75n -0.079429 943.85n -0.077429
+ 968.75n -0.077429 968.85n -0.075429  993.75n -0.075429 993.85n -0.073429  1018.75n -0.073429 1018.85n -0.071429
+ 1043.75n -0.071429 1043.85n -0.069429  1068.75n -0.069429 1068.85n -0.067429  1093.75n -0.067429 1093.85n -0.065429
+ 1118.75n -0.065429 1118.85n -0.063429  1143.75n -0.063429 1143.85n -0.061429  1168.75n -0.061429 1168.85n -0.057429
+ 1193.75n -0.057429 1193.85n -0.050429  1218.75n -0.050429 1218.85n 0.000000  1243.75n 0.000000 1243.85n 0.050429
+ 1268.75n 0.050429 1268.85n 0.057429  1293.75n 0.057429 1293.85n 0.061429  1318.75n 0.061429 1318.85n 0.063429
+ 1343.75n 0.063429 1343.85n 0.065429  1368.75n 0.065429 1368.85n 0.067429  1393.75n 0.067429 1393.85n 0.069429
+ 1418.75n 0.069429 1418.85n 0.071429  1443.75n 0.071429 1443.85n 0.073429  1468.75n 0.073429 1468.85n 0.075429
+ 1493.75n 0.075429 1493.85n 0.077429  1518.75n 0.077429 1518.85n 0.079429  1543.75n 0.079429 1543.85n 0.081429
+ 1568.75n 0.081429 1568.85n 0.085429  1593.75n 0.085429 1593.85n 0.092429  1618.75n 0.092429 1618.85n 0.142857
+ 1643.75n 0.142857 1643.85n 0.193286  1668.75n 0.193286 1668.85n 0.200286  1693.75n 0.200286 1693.85n 0.204286
+ 1718.75n 0.204286 1718.85n 0.206286  1743.75n 0.206286 1743.85n 0.208286  1768.75n 0.208286 1768.85n 0.210286
+ 1793.75n 0.210286 1793.85n 0.212286  1818.75n 0.212286 1818.85n 0.214286  1843.75n 0.214286 1843.85n 0.216286
+ 1868.75n 0.216286 1868.85n 0.218286  1893.75n 0.218286 1893.85n 0.220286  1918.75n 0.220286 1918.85n 0.222286
+ 1943.75n 0.222286 1943.85n 0.224286  1968.75n 0.224286 1968.85n 0.228286  1993.75n 0.228286 1993.85n 0.235286
+ 2018.75n 0.235286 2018.85n 0.285714  2043.75n 0.285714 2043.85n 0.336143  2068.75n 0.336143 2068.85n 0.343143
+ 2093.75n 0.343143 2093.85n 0.347143  2118.75n 0.347143 2118.85n 0.349143  2143.75n 0.349143 2143.85n 0.351143
+ 2168.75n 0.351143 2168.85n 0.353143  2193.75n 0.353143 2193.85n 0.355143  2218.75n 0.355143 2218.85n 0.357143
+ 2243.75n 0.357143 2243.85n 0.359143  2268.75n 0.359143 2268.85n 0.361143  2293.75n 0.361143 2293.85n 0.363143
+ 2318.75n 0.363143 2318.85n 0.365143  2343.75n 0.365143 2343.85n 0.367143  2368.75n 0.367143 2368.85n 0.371143
+ 2393.75n 0.371143 2393.85n 0.378143  2418.75n 0.378143 2418.85n 0.401071 )

* ------------------------------------------------------------------
* sub-ADC and loads
* ------------------------------------------------------------------
Xsubadc inp inn vrefp vrefn vcma phi1 phi1e phi2 clkc
+ d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n d6p d6n vdd vss subadc

* one kit inverter input and 5 fF of wire per output
Xl1p  y1p  d1p  vdd vss sg13g2_inv_1
Xl1n  y1n  d1n  vdd vss sg13g2_inv_1
Xl2p  y2p  d2p  vdd vss sg13g2_inv_1
Xl2n  y2n  d2n  vdd vss sg13g2_inv_1
Xl3p  y3p  d3p  vdd vss sg13g2_inv_1
Xl3n  y3n  d3n  vdd vss sg13g2_inv_1
Xl4p  y4p  d4p  vdd vss sg13g2_inv_1
Xl4n  y4n  d4n  vdd vss sg13g2_inv_1
Xl5p  y5p  d5p  vdd vss sg13g2_inv_1
Xl5n  y5n  d5n  vdd vss sg13g2_inv_1
Xl6p  y6p  d6p  vdd vss sg13g2_inv_1
Xl6n  y6n  d6n  vdd vss sg13g2_inv_1
Cw1p  d1p  0  5f
Cw1n  d1n  0  5f
Cw2p  d2p  0  5f
Cw2n  d2n  0  5f
Cw3p  d3p  0  5f
Cw3n  d3n  0  5f
Cw4p  d4p  0  5f
Cw4n  d4n  0  5f
Cw5p  d5p  0  5f
Cw5n  d5n  0  5f
Cw6p  d6p  0  5f
Cw6n  d6n  0  5f

* ------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------
* a 2 ns step ceiling lets the idle half-phases pass in a few points
.save v(mid) v(d1p) v(d2p) v(d3p) v(d4p) v(d5p) v(d6p)
.tran 0.2n 2450n 0 2n

* ------------------------------------------------------------------
* trip points
* ------------------------------------------------------------------
* conversion 0 settles from the operating point and is skipped
.meas tran trip1 find v(mid) when v(d1p)='vdd/2' rise=1 td=26n
.meas tran trip2 find v(mid) when v(d2p)='vdd/2' rise=1 td=26n
.meas tran trip3 find v(mid) when v(d3p)='vdd/2' rise=1 td=26n
.meas tran trip4 find v(mid) when v(d4p)='vdd/2' rise=1 td=26n
.meas tran trip5 find v(mid) when v(d5p)='vdd/2' rise=1 td=26n
.meas tran trip6 find v(mid) when v(d6p)='vdd/2' rise=1 td=26n

.meas tran offset1_mv param='1000*trip1 + 2500/7'
.meas tran offset2_mv param='1000*trip2 + 1500/7'
.meas tran offset3_mv param='1000*trip3 + 500/7'
.meas tran offset4_mv param='1000*trip4 - 500/7'
.meas tran offset5_mv param='1000*trip5 - 1500/7'
.meas tran offset6_mv param='1000*trip6 - 2500/7'
.meas tran offset_mv  param='offset6_mv'

.end
