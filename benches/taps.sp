lovresidue ladder tap bench
* ------------------------------------------------------------------
* taps.sp     ladder threshold error at clkc after the phi2 step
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

* the cdac's reference decoupling, as in the stage
Xdecp1 vrefp vss cap_cmim w=57.7u l=57.7u
Xdecp2 vrefp vss cap_cmim w=57.7u l=57.7u
Xdecn1 vrefn vss cap_cmim w=57.7u l=57.7u
Xdecn2 vrefn vss cap_cmim w=57.7u l=57.7u
Vcm   cmsrc  0  0.70
Rcm   cmsrc  vcma   50

* ------------------------------------------------------------------
* one conversion
* ------------------------------------------------------------------
* The clockgen's spacing at typical: phi1 falls 0.2 ns after phi1e, phi2
* rises 0.3 ns later and clkc 0.9 ns after phi2. phi2 then stays high
* until the taps have settled.
Vphi1e  phi1e_src 0 PWL(0 {vdd} 0.05n {vdd} 0.15n 0)
Vphi1   phi1_src  0 PWL(0 {vdd} 0.25n {vdd} 0.35n 0)
Vphi2   phi2_src  0 PWL(0 0 0.55n 0 0.65n {vdd})
Vclkc   clkc_src  0 PWL(0 0 1.45n 0 1.55n {vdd})
Rphi1e  phi1e_src  phi1e  50
Rphi1   phi1_src   phi1   50
Rphi2   phi2_src   phi2   50
Rclkc   clkc_src   clkc   50

* ------------------------------------------------------------------
* input
* ------------------------------------------------------------------
vsp   sp  0  0.6
vsn   sn  0  0.6
rsp   sp  inp 25
rsn   sn  inn 25
cpp   inp 0 2p
cpn   inn 0 2p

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
* runs
* ------------------------------------------------------------------
* One conversion for each comparator k, with the input on its own
* threshold (2k-7)/7 of full scale, where its decision depends on its
* tap pair. The other five comparators' plates step the taps at phi2.
* The pair's difference, tap k of ladder p less tap 7-k of ladder n, is
* read as clkc crosses vdd/2 and again 30 ns later, by which time the
* ladder's slowest mode (about 5 ns) has died away.
.csparam half = {vdd/2}

.control
set num_threads=1
save v(clkc) v(xsubadc.tp1) v(xsubadc.tp2) v(xsubadc.tp3) v(xsubadc.tp4) v(xsubadc.tp5) v(xsubadc.tp6)
+ v(xsubadc.tn1) v(xsubadc.tn2) v(xsubadc.tn3) v(xsubadc.tn4) v(xsubadc.tn5) v(xsubadc.tn6)
echo "comparator at_clkc settled error_mv" > taps.txt
let worst = 0
foreach k 1 2 3 4 5 6
  let threshold = (2 * $k - 7) / 7 * 0.5
  let positive = 0.6 + threshold / 2
  let negative = 0.6 - threshold / 2
  alter vsp dc = $&positive
  alter vsn dc = $&negative
  tran 10p 31.5n 0 30p
  meas tran fire when v(clkc) = half rise=1
  let partner = 7 - $k
  let pair = v(xsubadc.tp$k) - v(xsubadc.tn$&partner)
  let last = length(time) - 1
  meas tran early find pair at=fire
  let settled = pair[last]
  let error = 1000 * (early - settled)
  if abs(error) > worst
    let worst = abs(error)
  end
  echo "$k $&early $&settled $&error" >> taps.txt
  destroy all
end
echo "error_mv = $&worst"
.endc
.end
