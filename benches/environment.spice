* ------------------------------------------------------------------
* environment.spice     next-stage sampler that loads the stage
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* next stage: transmission gate and 1.2 pF per side
* ------------------------------------------------------------------
* trk is high while the next stage tracks (the stage's phi2) and low
* while it holds the last residue (phi1). early falls 0.2 ns before trk
* and opens the bottom plates first, so the gates' signal-dependent charge
* injection cannot reach the held difference (bottom-plate sampling).

.subckt nextstage inp inn holdp holdn botp botn trk early vdd vss
* switch drive
xin   trkb trk vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xip   trkb trk vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* gates: PMOS-heavy because the outputs sit at 0.65 to 1.0 V, where a
* 64u/160u gate stays under 100 ohm at the slow corners
xnp   inp  trk  holdp vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xpp   inp  trkb holdp vdd sg13_lv_pmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u
xnn   inn  trk  holdn vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xpn   inn  trkb holdn vdd sg13_lv_pmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u

* sampling capacitors, 1.2 pF at 1.5 fF/um2
xcp   holdp botp cap_cmim w=28.2u l=28.2u
xcn   holdn botn cap_cmim w=28.2u l=28.2u

* bottom-plate switches, 15 ohm
xbp   botp early vss vss sg13_lv_nmos w=40u l=0.13u ng=10 as=9.52p ad=7.6p ps=113.52u pd=95.2u
xbn   botn early vss vss sg13_lv_nmos w=40u l=0.13u ng=10 as=9.52p ad=7.6p ps=113.52u pd=95.2u

* wire to the next stage, estimated
cwp   holdp vss 20f
cwn   holdn vss 20f
.ends nextstage
