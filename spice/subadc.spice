* ------------------------------------------------------------------
* subadc.spice     two ladders and six comparators
* ------------------------------------------------------------------

.subckt subadc inp inn vrefp vrefn vcma phi1 phi1e phi2 clkc
+ d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n d6p d6n vdd vss

* ladders
* One ladder serves the plates that track inp and the other those that
* track inn. On a single shared ladder, tap k also took the inn plate of
* comparator 7-k, whose step at phi2 is largest just where comparator k
* decides. Its charge was still settling at clkc and pulled the outer
* thresholds 4 to 5 mV towards zero at typical.
* Both ladders are one cell and one instance, because the layout
* interleaves their segments in one row.
xladder vrefp vrefn tp1 tp2 tp3 tp4 tp5 tp6 tn1 tn2 tn3 tn4 tn5 tn6 vss ladder

* comparator k compares against tap k minus tap 7-k, threshold (2k-7)/7
x1 inp inn tp1 tn6 vcma phi1 phi1e phi2 clkc d1p d1n vdd vss comparator
x2 inp inn tp2 tn5 vcma phi1 phi1e phi2 clkc d2p d2n vdd vss comparator
x3 inp inn tp3 tn4 vcma phi1 phi1e phi2 clkc d3p d3n vdd vss comparator
x4 inp inn tp4 tn3 vcma phi1 phi1e phi2 clkc d4p d4n vdd vss comparator
x5 inp inn tp5 tn2 vcma phi1 phi1e phi2 clkc d5p d5n vdd vss comparator
x6 inp inn tp6 tn1 vcma phi1 phi1e phi2 clkc d6p d6n vdd vss comparator

.ends subadc
