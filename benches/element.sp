lovresidue cdac element settling bench
* ------------------------------------------------------------------
* element.sp     cdac element error 3 ns into phi2
* ------------------------------------------------------------------
.include ../spice/cdac.spice
.include ../spice/sampler.spice
.include ../spice/resamp.spice
.include ../benches/environment.spice

* ------------------------------------------------------------------
* supplies and references
* ------------------------------------------------------------------
vdd   vdd 0 {vdd}
vss   vss 0 0
vload vddload 0 {vdd}
vrp   vrefp_src 0 0.85
rrp   vrefp_src vrefp 5
vrn   vrefn_src 0 0.35
rrn   vrefn_src vrefn 5

* ------------------------------------------------------------------
* input, 25 ohm and pad per side
* ------------------------------------------------------------------
* Full scale of each sign, changed in phi2 while the sampler is off:
* x = -1 for the first conversion, then x = +1.
vinp inp_src 0 PWL(0 0.35 26n 0.35 27n 0.85)
vinn inn_src 0 PWL(0 0.85 26n 0.85 27n 0.35)
rinp inp_src inp 25
rinn inn_src inn 25
cpp  inp 0 2p
cpn  inn 0 2p

* ------------------------------------------------------------------
* phases
* ------------------------------------------------------------------
* Two conversions of 25 ns after a long first phi1. phi1e falls 0.2 ns
* ahead of phi1, and phi2 rises 0.2 ns after it (20.2 and 45.2 ns).
vphi1 phi1_src 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 32.7n 0 32.8n {vdd} 45n {vdd} 45.1n 0)
rphi1 phi1_src phi1 50
vphi1b phi1b_src 0 PWL(0 0 20n 0 20.1n {vdd} 32.7n {vdd} 32.8n 0 45n 0 45.1n {vdd})
rphi1b phi1b_src phi1b 50
vphi1e phi1e_src 0 PWL(0 {vdd} 19.8n {vdd} 19.9n 0 32.7n 0 32.8n {vdd} 44.8n {vdd} 44.9n 0)
rphi1e phi1e_src phi1e 50
vphi1eb phi1eb_src 0 PWL(0 0 19.8n 0 19.9n {vdd} 32.7n {vdd} 32.8n 0 44.8n 0 44.9n {vdd})
rphi1eb phi1eb_src phi1eb 50
vphi2 phi2_src 0 PWL(0 0 20.2n 0 20.3n {vdd} 32.5n {vdd} 32.6n 0 45.2n 0 45.3n {vdd} 57.5n {vdd} 57.6n 0)
rphi2 phi2_src phi2 50

* next stage tracks in phi2 and opens its bottom plates first
vtrk trk_src 0 PWL(0 0 20.2n 0 20.3n {vdd} 32.5n {vdd} 32.6n 0 45.2n 0 45.3n {vdd})
rtrk trk_src trk 50
vearly early_src 0 PWL(0 0 20.2n 0 20.3n {vdd} 32.3n {vdd} 32.4n 0 45.2n 0 45.3n {vdd})
rearly early_src early 50

* ------------------------------------------------------------------
* decisions
* ------------------------------------------------------------------
* Element 1 takes the full reference step against its sampled input
* (bp1 from 0.35 to 0.85 V, then back), while elements 2 to 7 go to
* the reference that they sampled. Decisions change in phi1.
vup   up_src   0 PWL(0 {vdd} 38n {vdd} 38.1n 0)
rup   up_src   up 50
vdown down_src 0 PWL(0 0 38n 0 38.1n {vdd})
rdown down_src down 50

* ------------------------------------------------------------------
* cell, amplifier and next stage
* ------------------------------------------------------------------
xsampler inp inn bp1 bp2 bp3 bp4 bp5 bp6 bp7 bn1 bn2 bn3 bn4 bn5 bn6 bn7 phi1 phi1b vdd vss sampler
xdut bp1 bp2 bp3 bp4 bp5 bp6 bp7 bn1 bn2 bn3 bn4 bn5 bn6 bn7 topp topn vrefp vrefn vcma
+ up down down up down up down up down up down up down up phi1e phi1eb phi2 vdd vss cdac
xamp topp topn outp outn vcma vdd vss resamp
xnext outp outn holdp holdn botp botn trk early vddload vss nextstage

.tran 20p 57.6n 0 20p

.control
set num_threads=1
save v(vdd) v(phi2) v(bp1) v(bn1)
run
let half = 0.5 * v(vdd)
meas tran middle find half at=1n
meas tran first when v(phi2)=$&middle rise=1
meas tran second when v(phi2)=$&middle rise=2
* The settled values are read 1 ns before phi2 falls, ahead of the kick
* from the next stage's early edge.
let first_at = first + 3n
let second_at = second + 3n
meas tran up_early find v(bp1) at=$&first_at
meas tran up_final find v(bp1) at=31.5n
meas tran down_early find v(bn1) at=$&first_at
meas tran down_final find v(bn1) at=31.5n
meas tran fall_early find v(bp1) at=$&second_at
meas tran fall_final find v(bp1) at=56.5n
meas tran rise_early find v(bn1) at=$&second_at
meas tran rise_final find v(bn1) at=56.5n
let errors = vector(4)
let errors[0] = abs(up_early - up_final)
let errors[1] = abs(down_early - down_final)
let errors[2] = abs(fall_early - fall_final)
let errors[3] = abs(rise_early - rise_final)
let error = 1000 * vecmax(errors)
echo "error_mv = $&error"
.endc
.end
