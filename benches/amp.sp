lovresidue residue amplifier settling bench
* ------------------------------------------------------------------
* amp.sp     resamp alone, full residue of one sign after the other
* ------------------------------------------------------------------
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
xdecp1 vrefp vss cap_cmim w=57.7u l=57.7u
xdecp2 vrefp vss cap_cmim w=57.7u l=57.7u
xdecn1 vrefn vss cap_cmim w=57.7u l=57.7u
xdecn2 vrefn vss cap_cmim w=57.7u l=57.7u

* ------------------------------------------------------------------
* phases
* ------------------------------------------------------------------
* Element 1 flips at each amplify phase (20, 62.5 and 105 ns): to +1,
* then -1, then +1. Its steps are +/-2/7 of the DAC, so the residue is
* -2/7, then +2/7, then -2/7. The next stage tracks while trk is high and
* holds the last residue while the top plates are reset.
vphi phi1eb_src 0 PWL(0 0 19.8n 0 19.9n {vdd} 50.2n {vdd} 50.3n 0 62.3n 0 62.4n {vdd}
+ 92.7n {vdd} 92.8n 0 104.8n 0 104.9n {vdd})
rphi phi1eb_src phi1eb 50
vtrk trk_src 0 PWL(0 0 20n 0 20.1n {vdd} 50n {vdd} 50.1n 0 62.5n 0 62.6n {vdd}
+ 92.5n {vdd} 92.6n 0 105n 0 105.1n {vdd})
rtrk trk_src trk 50
vearly early_src 0 PWL(0 0 20n 0 20.1n {vdd} 49.8n {vdd} 49.9n 0 62.5n 0 62.6n {vdd}
+ 92.3n {vdd} 92.4n 0 105n 0 105.1n {vdd})
rearly early_src early 50
vflip flip_src 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 62.5n 0 62.6n {vdd} 105n {vdd} 105.1n 0)
rflip flip_src flip 50
vflipb flipb_src 0 PWL(0 0 20n 0 20.1n {vdd} 62.5n {vdd} 62.6n 0 105n 0 105.1n {vdd})
rflipb flipb_src flipb 50

* ------------------------------------------------------------------
* DAC: seven units per side and their drivers
* ------------------------------------------------------------------
* The cdac's own drivers: a PMOS to vrefp and an NMOS to vrefn on each
* plate. Element 1 switches, elements 2 to 4 sit at +1 and 5 to 7 at -1,
* each held through its one conducting driver.
xcp1 topp bp1 cap_cmim w=14.075u l=14.075u
xcp2 topp bp2 cap_cmim w=14.075u l=14.075u
xcp3 topp bp3 cap_cmim w=14.075u l=14.075u
xcp4 topp bp4 cap_cmim w=14.075u l=14.075u
xcp5 topp bp5 cap_cmim w=14.075u l=14.075u
xcp6 topp bp6 cap_cmim w=14.075u l=14.075u
xcp7 topp bp7 cap_cmim w=14.075u l=14.075u
xcn1 topn bn1 cap_cmim w=14.075u l=14.075u
xcn2 topn bn2 cap_cmim w=14.075u l=14.075u
xcn3 topn bn3 cap_cmim w=14.075u l=14.075u
xcn4 topn bn4 cap_cmim w=14.075u l=14.075u
xcn5 topn bn5 cap_cmim w=14.075u l=14.075u
xcn6 topn bn6 cap_cmim w=14.075u l=14.075u
xcn7 topn bn7 cap_cmim w=14.075u l=14.075u

xup1 bp1 flip  vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xdp1 bp1 flip  vrefn vss   sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p  ps=17.12u pd=11.52u
xun1 bn1 flipb vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xdn1 bn1 flipb vrefn vss   sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p  ps=17.12u pd=11.52u

xup2 bp2 vss vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xup3 bp3 vss vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xup4 bp4 vss vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xdp5 bp5 vdd vrefn vss   sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p  ps=17.12u pd=11.52u
xdp6 bp6 vdd vrefn vss   sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p  ps=17.12u pd=11.52u
xdp7 bp7 vdd vrefn vss   sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p  ps=17.12u pd=11.52u
xdn2 bn2 vdd vrefn vss   sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p  ps=17.12u pd=11.52u
xdn3 bn3 vdd vrefn vss   sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p  ps=17.12u pd=11.52u
xdn4 bn4 vdd vrefn vss   sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p  ps=17.12u pd=11.52u
xun5 bn5 vss vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xun6 bn6 vss vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xun7 bn7 vss vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

* top-plate switches as in the cdac, and its extracted top-plate wiring
xtsp topp phi1eb vcma vcma sg13_lv_pmos w=100u l=0.13u ng=40 as=19.75p ad=19p ps=120.8u pd=115.2u
xtsn topn phi1eb vcma vcma sg13_lv_pmos w=100u l=0.13u ng=40 as=19.75p ad=19p ps=120.8u pd=115.2u
cwirep topp vss 28f
cwiren topn vss 28f
cwirex topp topn 15f

* ------------------------------------------------------------------
* amplifier and next stage
* ------------------------------------------------------------------
xamp  topp topn outp outn vcma vdd vss resamp
xnext outp outn holdp holdn botp botn trk early vddload vss nextstage

.tran 50p 135n 0 50p

.control
set num_threads=1
save v(holdp) v(holdn)
run
let held = v(holdp) - v(holdn)
meas tran early_rise find held at=72.5n
meas tran final_rise find held at=91.5n
meas tran early_fall find held at=115n
meas tran final_fall find held at=134n
let error_rise = 1000 * abs(early_rise - final_rise)
let error_fall = 1000 * abs(early_fall - final_fall)
echo "settling_error_mv = $&error_rise"
echo "settling_error_mv = $&error_fall"
.endc
.end
