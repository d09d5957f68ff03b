lovresidue comparator regeneration bench
* ------------------------------------------------------------------
* regeneration.sp     one comparator's decision time about its trip
* ------------------------------------------------------------------
.include ../spice/comparator.spice

* ------------------------------------------------------------------
* supplies and common mode
* ------------------------------------------------------------------
Vdd   vdd    0  {vdd}
Vss   vss    0  0
Vcm   cmsrc  0  0.70
Rcm   cmsrc  vcma  50

* ------------------------------------------------------------------
* taps of comparator 3
* ------------------------------------------------------------------
* Taps 3 and 4 of two 3.5 kohm ladders between 0.35 and 0.85 V, each as
* its open-circuit voltage behind the ladder's 857 ohm at that tap, with
* its 2 pF of decoupling. Comparator 3's taps sit nearest mid-supply,
* where the tap switches have least drive.
Vta   tasrc  0  0.564286
Rta   tasrc  tapa  857
Cta   tapa   0  2p
Vtb   tbsrc  0  0.635714
Rtb   tbsrc  tapb  857
Ctb   tapb   0  2p

* ------------------------------------------------------------------
* one conversion
* ------------------------------------------------------------------
* The clockgen's spacing at typical: phi1 falls 0.2 ns after phi1e,
* phi2 rises 0.3 ns later and clkc 0.9 ns after phi2.
Vphi1e  phi1e_src  0  PWL(0 {vdd} 0.05n {vdd} 0.15n 0)
Vphi1   phi1_src   0  PWL(0 {vdd} 0.25n {vdd} 0.35n 0)
Vphi2   phi2_src   0  PWL(0 0 0.55n 0 0.65n {vdd})
Vclkc   clkc_src   0  PWL(0 0 1.45n 0 1.55n {vdd})
Rphi1e  phi1e_src  phi1e  50
Rphi1   phi1_src   phi1   50
Rphi2   phi2_src   phi2   50
Rclkc   clkc_src   clkc   50

* ------------------------------------------------------------------
* input, set by the search
* ------------------------------------------------------------------
vsp   sp   0    0.6
vsn   sn   0    0.6
rsp   sp   inp  25
rsn   sn   inn  25
cpp   inp  0    2p
cpn   inn  0    2p

* ------------------------------------------------------------------
* comparator and its sub-ADC load
* ------------------------------------------------------------------
Xdut  inp inn tapa tapb vcma phi1 phi1e phi2 clkc outp outn vdd vss comparator

* one kit inverter input and 5 fF of wire per output
Xlp   yp  outp  vdd vss sg13g2_inv_1
Xln   yn  outn  vdd vss sg13g2_inv_1
Cwp   outp  0  5f
Cwn   outn  0  5f

* ------------------------------------------------------------------
* trip search and regeneration
* ------------------------------------------------------------------
* Each run is one conversion from the tracking operating point. The
* search halves a window of +/-10 mV about the threshold nine times, to
* 0.04 mV, and reads each decision 2.5 ns after clkc. It fails unless
* both sides of the trip were decided at least once. The two runs at
* 1 mV either side of the trip then time clkc at vdd/2 to an output
* difference of vdd/2 in the expected direction.
.control
set num_threads=1
save v(outp) v(outn) v(clkc)
let threshold = (2 * 3 - 7) / 7 * 0.5
let low = -10e-3
let high = 10e-3
let decided_low = 0
let decided_high = 0
let count = 0
while count < 9
  let level = (low + high) / 2
  let positive = 0.6 + (threshold + level) / 2
  let negative = 0.6 - (threshold + level) / 2
  alter vsp dc = $&positive
  alter vsn dc = $&negative
  tran 10p 4n 0 20p
  let last = length(time) - 1
  let level_mv = 1000 * level
  let apart = v(outp)[last] - v(outn)[last]
  echo "search $&level_mv $&apart"
  if v(outp)[last] > v(outn)[last]
    let high = level
    let decided_high = 1
  else
    let low = level
    let decided_low = 1
  end
  destroy all
  let count = count + 1
end
if decided_low * decided_high = 0
  echo "regeneration: the trip lies outside +/-10 mV of the threshold"
  quit 1
end

let trip = (low + high) / 2
let offset_mv = 1000 * trip
echo "offset_mv = $&offset_mv"

let worst = 0
let side = -1
while side <= 1
  let level = trip + side * 1e-3
  let positive = 0.6 + (threshold + level) / 2
  let negative = 0.6 - (threshold + level) / 2
  alter vsp dc = $&positive
  alter vsn dc = $&negative
  tran 5p 4n 0 5p
  let half = v(clkc)[length(time) - 1] / 2
  let apart = side * (v(outp) - v(outn))
  meas tran clock_at when v(clkc)=half rise=1
  meas tran decided_at when apart=half rise=1
  let time_ns = 1e9 * (decided_at - clock_at)
  if time_ns > worst
    let worst = time_ns
  end
  destroy all
  let side = side + 2
end
echo "time_ns = $&worst"
.endc
.end
