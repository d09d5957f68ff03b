* ------------------------------------------------------------------
* ladder.spice     reference ladder for the six thresholds
* ------------------------------------------------------------------

.subckt ladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 vss

* segments
* 500 ohm each, 3.5 kohm in all. The sub-ADC runs two of these in parallel,
* so together they draw the 286 uA of one 1.75 kohm ladder.
Xr1 vrefn tap1 vss rppd w=2u l=3.6u b=0
Xr2 tap1  tap2 vss rppd w=2u l=3.6u b=0
Xr3 tap2  tap3 vss rppd w=2u l=3.6u b=0
Xr4 tap3  tap4 vss rppd w=2u l=3.6u b=0
Xr5 tap4  tap5 vss rppd w=2u l=3.6u b=0
Xr6 tap5  tap6 vss rppd w=2u l=3.6u b=0
Xr7 tap6 vrefp vss rppd w=2u l=3.6u b=0

* tap decoupling
* 2 pF each. Each tap feeds one plate of one comparator, whose step at phi2
* is zero at that comparator's own trip point; the caps hold the taps while
* the ladder restores the charge that the other comparators' plates take.
Xc1 tap1 vss cap_cmim w=36.5u l=36.5u
Xc2 tap2 vss cap_cmim w=36.5u l=36.5u
Xc3 tap3 vss cap_cmim w=36.5u l=36.5u
Xc4 tap4 vss cap_cmim w=36.5u l=36.5u
Xc5 tap5 vss cap_cmim w=36.5u l=36.5u
Xc6 tap6 vss cap_cmim w=36.5u l=36.5u

.ends ladder
