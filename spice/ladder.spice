* ------------------------------------------------------------------
* ladder.spice     the sub-ADC's two reference ladders
* ------------------------------------------------------------------

* The two ladders share one cell because their segments are drawn
* interleaved in one row. Ladder p serves the plates that track inp and
* ladder n those that track inn.
.subckt ladder vrefp vrefn tp1 tp2 tp3 tp4 tp5 tp6 tn1 tn2 tn3 tn4 tn5 tn6 vss

* segments
* 500 ohm each, 3.5 kohm a ladder. The two in parallel draw the 286 uA
* of one 1.75 kohm ladder.
Xrp1 vrefn tp1   vss rppd w=2u l=3.6u b=0
Xrp2 tp1   tp2   vss rppd w=2u l=3.6u b=0
Xrp3 tp2   tp3   vss rppd w=2u l=3.6u b=0
Xrp4 tp3   tp4   vss rppd w=2u l=3.6u b=0
Xrp5 tp4   tp5   vss rppd w=2u l=3.6u b=0
Xrp6 tp5   tp6   vss rppd w=2u l=3.6u b=0
Xrp7 tp6   vrefp vss rppd w=2u l=3.6u b=0

Xrn1 vrefn tn1   vss rppd w=2u l=3.6u b=0
Xrn2 tn1   tn2   vss rppd w=2u l=3.6u b=0
Xrn3 tn2   tn3   vss rppd w=2u l=3.6u b=0
Xrn4 tn3   tn4   vss rppd w=2u l=3.6u b=0
Xrn5 tn4   tn5   vss rppd w=2u l=3.6u b=0
Xrn6 tn5   tn6   vss rppd w=2u l=3.6u b=0
Xrn7 tn6   vrefp vss rppd w=2u l=3.6u b=0

* tap decoupling
* 2 pF each. Each tap feeds one plate of one comparator, whose step at phi2
* is zero at that comparator's own trip point. The caps hold the taps while
* the ladder restores the charge that the other comparators' plates take.
Xcp1 tp1 vss cap_cmim w=36.5u l=36.5u
Xcp2 tp2 vss cap_cmim w=36.5u l=36.5u
Xcp3 tp3 vss cap_cmim w=36.5u l=36.5u
Xcp4 tp4 vss cap_cmim w=36.5u l=36.5u
Xcp5 tp5 vss cap_cmim w=36.5u l=36.5u
Xcp6 tp6 vss cap_cmim w=36.5u l=36.5u

Xcn1 tn1 vss cap_cmim w=36.5u l=36.5u
Xcn2 tn2 vss cap_cmim w=36.5u l=36.5u
Xcn3 tn3 vss cap_cmim w=36.5u l=36.5u
Xcn4 tn4 vss cap_cmim w=36.5u l=36.5u
Xcn5 tn5 vss cap_cmim w=36.5u l=36.5u
Xcn6 tn6 vss cap_cmim w=36.5u l=36.5u

.ends ladder
