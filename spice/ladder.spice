* ------------------------------------------------------------------
* ladder.spice     reference ladder for the six thresholds
* ------------------------------------------------------------------

.subckt ladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 vss

* segments
* 250 ohm each, 1.75 kohm in all, 4u wide for matching. The ladder must restore the
* charge that the tap switches and plates take at phi2 rise within 0.9 ns, so it runs
* at twice the current that the thresholds alone would need.
Xr1 vrefn tap1 vss rppd w=4u l=3.6u b=0
Xr2 tap1  tap2 vss rppd w=4u l=3.6u b=0
Xr3 tap2  tap3 vss rppd w=4u l=3.6u b=0
Xr4 tap3  tap4 vss rppd w=4u l=3.6u b=0
Xr5 tap4  tap5 vss rppd w=4u l=3.6u b=0
Xr6 tap5  tap6 vss rppd w=4u l=3.6u b=0
Xr7 tap6 vrefp vss rppd w=4u l=3.6u b=0

* tap decoupling
* 2 pF each. Smaller caps settle sooner, but then the partner comparator's plate step
* (up to 0.36 V at phi2) and its latch kickback move the threshold by tens of mV
* while this comparator decides.
Xc1 tap1 vss cap_cmim w=36.5u l=36.5u
Xc2 tap2 vss cap_cmim w=36.5u l=36.5u
Xc3 tap3 vss cap_cmim w=36.5u l=36.5u
Xc4 tap4 vss cap_cmim w=36.5u l=36.5u
Xc5 tap5 vss cap_cmim w=36.5u l=36.5u
Xc6 tap6 vss cap_cmim w=36.5u l=36.5u

.ends ladder
