* ------------------------------------------------------------------
* stage.spice     lovresidue first stage, leaves only
* ------------------------------------------------------------------

.subckt stage inp inn outp outn vrefp vrefn clk pn t1 t2 t3 t4 t5 t6 vdd vss

* sampler and DAC
xsampler inp inn bp1 bp2 bp3 bp4 bp5 bp6 bp7 bn1 bn2 bn3 bn4 bn5 bn6 bn7 phi1 phi1b vdd vss sampler
xcdac    bp1 bp2 bp3 bp4 bp5 bp6 bp7 bn1 bn2 bn3 bn4 bn5 bn6 bn7 topp topn vrefp vrefn vcma
+        d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n d6p d6n pnp pnn phi1e phi1eb phi2 vdd vss cdac

* sub-ADC
xsubadc  inp inn vrefp vrefn vcma phi1 phi1e phi2 clkc
+        d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n d6p d6n vdd vss subadc

* residue amplifier; outp is the drain under topp
xamp     topp topn outp outn vcma vdd vss resamp

* phases and flip-flops
xclock   clk pn d1p d2p d3p d4p d5p d6p phi1 phi1b phi1e phi1eb phi2 clkc pnp pnn
+        t1 t2 t3 t4 t5 t6 vdd vss clockgen

.ends stage
