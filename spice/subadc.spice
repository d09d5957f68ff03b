* ------------------------------------------------------------------
* subadc.spice     ladder and six comparators
* ------------------------------------------------------------------

.subckt subadc inp inn vrefp vrefn vcma phi1 phi1e phi2 clkc
+ d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n d6p d6n vdd vss

xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 vss ladder

* comparator k compares against tap k minus tap 7-k, threshold (2k-7)/7
x1 inp inn tap1 tap6 vcma phi1 phi1e phi2 clkc d1p d1n vdd vss comparator
x2 inp inn tap2 tap5 vcma phi1 phi1e phi2 clkc d2p d2n vdd vss comparator
x3 inp inn tap3 tap4 vcma phi1 phi1e phi2 clkc d3p d3n vdd vss comparator
x4 inp inn tap4 tap3 vcma phi1 phi1e phi2 clkc d4p d4n vdd vss comparator
x5 inp inn tap5 tap2 vcma phi1 phi1e phi2 clkc d5p d5n vdd vss comparator
x6 inp inn tap6 tap1 vcma phi1 phi1e phi2 clkc d6p d6n vdd vss comparator

.ends subadc
