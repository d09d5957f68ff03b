* ------------------------------------------------------------------
* comparator.spice     capacitive front end and StrongARM latch
* ------------------------------------------------------------------

.subckt comparator inp inn tapa tapb vcma phi1 phi1e phi2 clkc outp outn vdd vss

* ------------------------------------------------------------------
* clock complements
* ------------------------------------------------------------------
Xi1n phi1b  phi1   vss  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xi1p phi1b  phi1   vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xi2n phi1eb phi1e  vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi2p phi1eb phi1e  vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* phi2 is buffered here, so the phase pin sees 12 um of gate instead of the 352 um
* of tap switches and dummies. The pin stage stays small because phi2 also drives the
* DAC gates and the clkc delay, and a pin stage of twice the old size slowed the phi2
* edges at slow_cold from 0.37 to 0.61 ns. phi2b is taken after phi2d, so the pin
* stage drives one inverter only.
Xi3n phi2n  phi2   vss  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xi3p phi2n  phi2   vdd  vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xi4n phi2d  phi2n  vss  vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.6u pd=27u
Xi4p phi2d  phi2n  vdd  vdd sg13_lv_pmos w=48u l=0.13u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u
Xi5n phi2b  phi2d  vss  vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
Xi5p phi2b  phi2d  vdd  vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u

* ------------------------------------------------------------------
* front end
* ------------------------------------------------------------------

* track switches, phi1
* sized for slow_cold, where both halves of the gate are near threshold around 0.55 V
* and the plate must still recover the phi2 edge charge within phi1
Xtpn botp   phi1   inp  vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
Xtpp botp   phi1b  inp  vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
Xtnn botn   phi1   inn  vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
Xtnp botn   phi1b  inn  vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* tap switches, phi2
* Both halves sit in wells tied to their own tap, the NMOS in an isolated p-well, so
* neither carries body effect. With the bulks on the rails, the plates of comparators
* 3 and 4 were still 4 mV short of their taps at clkc at slow_cold, and the common-mode
* kickback came back through the unequal low and high tap switches as 17 mV of offset.
* 48u/40u balances the low and the high tap at 1.08 V, where the NMOS has least drive.
Xapn botp   phi2d  tapa tapa sg13_lv_nmos w=48u l=0.13u ng=12 as=10.3p ad=9.12p ps=61.2u pd=52.6u
Xapp botp   phi2b  tapa tapa sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
Xbnn botn   phi2d  tapb tapb sg13_lv_nmos w=48u l=0.13u ng=12 as=10.3p ad=9.12p ps=61.2u pd=52.6u
Xbnp botn   phi2b  tapb tapb sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u

* tap dummies
* Each tap switch draws its channel charge from the ladder when phi2 rises. These
* devices turn off on the same edge and return that charge, which would otherwise
* pull every tap towards mid-supply while the latch decides.
Xdan tapa   phi2b  tapa tapa sg13_lv_nmos w=48u l=0.13u ng=12 as=10.3p ad=9.12p ps=61.2u pd=52.6u
Xdap tapa   phi2d  tapa tapa sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
Xdbn tapb   phi2b  tapb tapb sg13_lv_nmos w=48u l=0.13u ng=12 as=10.3p ad=9.12p ps=61.2u pd=52.6u
Xdbp tapb   phi2d  tapb tapb sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u

* isolated p-wells of the tap switches and dummies
* as drawn: 13.6 x 10.92 um around two rows of 12 fingers and the well tie
Xisoa tapa   vdd    vss  isolbox w=13.6u l=10.92u
Xisob tapb   vdd    vss  isolbox w=13.6u l=10.92u

* sampling capacitors
* 100 fF against about 15 fF of latch gate and switch keeps the attenuation near 0.85
Xcp  topp  botp   cap_cmim w=8.16u l=8.16u
Xcn  topn  botn   cap_cmim w=8.16u l=8.16u

* top-plate switches, phi1e
* the PMOS carries the switch at slow_cold, where the NMOS has under 0.4 V of gate drive;
* it must erase the latch kickback left from the last decision within phi1
Xspn topp   phi1e  vcma vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xspp topp   phi1eb vcma vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xsnn topn   phi1e  vcma vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsnp topn   phi1eb vcma vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------

* tail
* 10u, up from 2u, to pull xa and xb down sooner (0.09 ns at slow_cold); 4u more
* would buy under 10 ps. Ten 1u fingers keep row P at the pair's height.
Xmt  tail   clkc   vss  vss sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u

* input pair
* 1 um2 each, 5.5 mV sigma for the pair; a larger gate kicks the plates harder at clkc
* Each half is two 1u units drawn A B B A about the tail, as separate instances
* with their own mismatch draws in the schematic. The extracted view joins a and b
* into one device with one draw (layout/extract.py).
Xm1a xa     topp   tail vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm1b xa     topp   tail vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm2a xb     topn   tail vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm2b xb     topn   tail vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cross-coupled pairs
* Each device is two separate units, drawn B A A B (the reverse of the pair), so the
* offsets that the two orders leave through their end dummies cancel.
* NMOS l=0.25u (was 0.2u): at ss and -40 C the halo lifts the threshold of short
* gates, and at a gate-source voltage of 0.5 V 0.25u carries 60% more current per um.
* The gate area per side grows from 0.3 to 0.75 um2, so this pair's mismatch falls.
Xm3a oa     ob     xa   vss sg13_lv_nmos w=1.5u l=0.25u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm3b oa     ob     xa   vss sg13_lv_nmos w=1.5u l=0.25u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm4a ob     oa     xb   vss sg13_lv_nmos w=1.5u l=0.25u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm4b ob     oa     xb   vss sg13_lv_nmos w=1.5u l=0.25u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* PMOS l=0.13u (was 0.2u) for more current per fF of gate. At 0.39 against 0.4 um2
* per side its mismatch is unchanged.
Xm5a oa     ob     vdd  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm5b oa     ob     vdd  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm6a ob     oa     vdd  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm6b ob     oa     vdd  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* reset, clkc low
* 0.3u (was 1u): the whole clkc low time is left to restore the nodes, and every um
* of drain loads them while they regenerate
Xr1  oa     clkc   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xr2  ob     clkc   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xr3  xa     clkc   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xr4  xb     clkc   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------
* outputs
* ------------------------------------------------------------------

* topp above topn pulls oa low, so oa drives outn
* 0.5u/1.5u (was 1u/1u): less gate on oa and ob and an earlier rising output. The
* higher switching point lets the losing output rise to 0.18 V (fast_hot) in the
* common-mode dip before regeneration; 0.3u/1.75u was 7 ps faster and reached 0.32 V.
Xon  outn   oa     vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xop  outn   oa     vdd  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpn  outp   ob     vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpp  outp   ob     vdd  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

.ends comparator
