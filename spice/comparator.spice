* ------------------------------------------------------------------
* comparator.spice     capacitive front end and StrongARM latch
* ------------------------------------------------------------------

.subckt comparator inp inn tapa tapb vcma phi1 phi1e phi2 clkc outp outn vdd vss

* ------------------------------------------------------------------
* clock complements
* ------------------------------------------------------------------
Xi1n phi1b  phi1  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi1p phi1b  phi1  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xi2n phi1eb phi1e vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi2p phi1eb phi1e vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi3n phi2b  phi2  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi3p phi2b  phi2  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------
* front end
* ------------------------------------------------------------------

* track switches, phi1
* small on purpose: their channel charge lands on the floating plate at phi1 fall and is
* pushed into the ladder at phi2, and its signal-dependent part is an offset
Xtpn botp phi1  inp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtpp botp phi1b inp vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtnn botn phi1  inn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtnp botn phi1b inn vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tap switches, phi2
* the latch kickback at clkc rise pulls both plates, and unequal switch resistance on the
* two sides turns it into a differential error; 4u/11u balances the low tap (NMOS) and
* the high tap (PMOS) best between typ and slow_cold
Xapn botp phi2  tapa vss sg13_lv_nmos w=4u  l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u
Xapp botp phi2b tapa vdd sg13_lv_pmos w=11u l=0.13u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u
Xbnn botn phi2  tapb vss sg13_lv_nmos w=4u  l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u
Xbnp botn phi2b tapb vdd sg13_lv_pmos w=11u l=0.13u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u

* sampling capacitors
* 100 fF against about 15 fF of latch gate and switch keeps the attenuation near 0.85
Xcp topp botp cap_cmim w=8.16u l=8.16u
Xcn topn botn cap_cmim w=8.16u l=8.16u

* top-plate switches, phi1e
* the PMOS carries the switch at slow_cold, where the NMOS has under 0.4 V of gate drive;
* it must erase the latch kickback left from the last decision within phi1
Xspn topp phi1e  vcma vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xspp topp phi1eb vcma vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xsnn topn phi1e  vcma vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsnp topn phi1eb vcma vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------

* tail
Xmt  tail clkc vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* input pair
* 1 um2 each, 5.5 mV sigma for the pair; a larger gate kicks the plates harder at clkc
Xm1  xa topp tail vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xm2  xb topn tail vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* cross-coupled pairs
* l=0.2u for matching
Xm3  oa ob xa vss sg13_lv_nmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm4  ob oa xb vss sg13_lv_nmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm5  oa ob vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm6  ob oa vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset, clkc low
Xr1  oa clkc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xr2  ob clkc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xr3  xa clkc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xr4  xb clkc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------
* outputs
* ------------------------------------------------------------------

* topp above topn pulls oa low, so oa drives outn
* weak pull-ups keep the switching point low, which hides the common-mode dip before regeneration
Xon  outn oa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xop  outn oa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpn  outp ob vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpp  outp ob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
