* ------------------------------------------------------------------
* cdac.spice     seven-element capacitor sub-DAC with drivers
* ------------------------------------------------------------------

.subckt cdac bp1 bp2 bp3 bp4 bp5 bp6 bp7 bn1 bn2 bn3 bn4 bn5 bn6 bn7 topp topn vrefp vrefn vcma
+ d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n d6p d6n pnp pnn phi1e phi1eb phi2 vdd vss

* ------------------------------------------------------------------
* unit capacitors
* ------------------------------------------------------------------

* The top metal (plus) faces the summing node to keep substrate
* capacitance off the top plates. The layout adds a ring of dummy units
* and one at the centre of the row, each with both plates on vss, so none
* is listed here.
Xcup1  topp  bp1  cap_cmim w=14.075u l=14.075u                           $ 300 fF at typical, 1.5 fF/um2 plus fringe
Xcup2  topp  bp2  cap_cmim w=14.075u l=14.075u                           $ matches cup1
Xcup3  topp  bp3  cap_cmim w=14.075u l=14.075u                           $ matches cup1
Xcup4  topp  bp4  cap_cmim w=14.075u l=14.075u                           $ matches cup1
Xcup5  topp  bp5  cap_cmim w=14.075u l=14.075u                           $ matches cup1
Xcup6  topp  bp6  cap_cmim w=14.075u l=14.075u                           $ matches cup1
Xcup7  topp  bp7  cap_cmim w=14.075u l=14.075u                           $ matches cup1

Xcun1  topn  bn1  cap_cmim w=14.075u l=14.075u                           $ 300 fF at typical, 1.5 fF/um2 plus fringe
Xcun2  topn  bn2  cap_cmim w=14.075u l=14.075u                           $ matches cun1
Xcun3  topn  bn3  cap_cmim w=14.075u l=14.075u                           $ matches cun1
Xcun4  topn  bn4  cap_cmim w=14.075u l=14.075u                           $ matches cun1
Xcun5  topn  bn5  cap_cmim w=14.075u l=14.075u                           $ matches cun1
Xcun6  topn  bn6  cap_cmim w=14.075u l=14.075u                           $ matches cun1
Xcun7  topn  bn7  cap_cmim w=14.075u l=14.075u                           $ matches cun1

* ------------------------------------------------------------------
* top-plate switches
* ------------------------------------------------------------------

* PMOS only, with their wells at vcma to remove the body effect. An NMOS
* half would be off at vcma at slow_cold, so phi1e is not used.
Xtsp     topp    phi1eb  vcma    vcma    sg13_lv_pmos w=100u l=0.13u ng=40 as=19.75p ad=19p ps=120.8u pd=115.2u                  $ under 100 ohm at slow_cold with 0.7 V of drive
Xtsn     topn    phi1eb  vcma    vcma    sg13_lv_pmos w=100u l=0.13u ng=40 as=19.75p ad=19p ps=120.8u pd=115.2u                  $ matches tsp

* ------------------------------------------------------------------
* element drivers
* ------------------------------------------------------------------

* Each plate has one PMOS to vrefp and one NMOS to vrefn, both off in
* phi1. dkp and dkn are never high together (nor are pnp and pnn), so the
* two switches on a plate never conduct at once. The PMOS wells sit at
* vrefp.

* element 1
Xgp1     upp1 phi2 d1p vdd vss      sg13g2_nand2_1   $ bp up and bn down on dkp in phi2
Xgn1     upn1 phi2 d1n vdd vss      sg13g2_nand2_1   $ bn up and bp down on dkn in phi2
Xip1     dnn1 upp1 vdd vss          sg13g2_inv_1     $ bn down switch
Xin1     dnp1 upn1 vdd vss          sg13g2_inv_1     $ bp down switch
Xupp1    bp1     upp1    vrefp   vrefp   sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u                   $ settles 0.5 V to 0.1 mV within 3 ns at slow_cold, 2 um fingers to fit a standard-cell row
Xdnp1    bp1     dnp1    vrefn   vss     sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u                    $ settles 0.5 V to 0.1 mV within 3 ns at slow_cold
Xupn1    bn1     upn1    vrefp   vrefp   sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u                   $ matches upp1
Xdnn1    bn1     dnn1    vrefn   vss     sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u                    $ matches dnp1

* element 2
Xgp2     upp2 phi2 d2p vdd vss      sg13g2_nand2_1
Xgn2     upn2 phi2 d2n vdd vss      sg13g2_nand2_1
Xip2     dnn2 upp2 vdd vss          sg13g2_inv_1
Xin2     dnp2 upn2 vdd vss          sg13g2_inv_1
Xupp2    bp2     upp2    vrefp   vrefp   sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u                   $ matches upp1
Xdnp2    bp2     dnp2    vrefn   vss     sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u                    $ matches dnp1
Xupn2    bn2     upn2    vrefp   vrefp   sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u                   $ matches upp1
Xdnn2    bn2     dnn2    vrefn   vss     sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u                    $ matches dnp1

* element 3
Xgp3     upp3 phi2 d3p vdd vss      sg13g2_nand2_1
Xgn3     upn3 phi2 d3n vdd vss      sg13g2_nand2_1
Xip3     dnn3 upp3 vdd vss          sg13g2_inv_1
Xin3     dnp3 upn3 vdd vss          sg13g2_inv_1
Xupp3    bp3     upp3    vrefp   vrefp   sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u                   $ matches upp1
Xdnp3    bp3     dnp3    vrefn   vss     sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u                    $ matches dnp1
Xupn3    bn3     upn3    vrefp   vrefp   sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u                   $ matches upp1
Xdnn3    bn3     dnn3    vrefn   vss     sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u                    $ matches dnp1

* element 4
Xgp4     upp4 phi2 d4p vdd vss      sg13g2_nand2_1
Xgn4     upn4 phi2 d4n vdd vss      sg13g2_nand2_1
Xip4     dnn4 upp4 vdd vss          sg13g2_inv_1
Xin4     dnp4 upn4 vdd vss          sg13g2_inv_1
Xupp4    bp4     upp4    vrefp   vrefp   sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u                   $ matches upp1
Xdnp4    bp4     dnp4    vrefn   vss     sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u                    $ matches dnp1
Xupn4    bn4     upn4    vrefp   vrefp   sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u                   $ matches upp1
Xdnn4    bn4     dnn4    vrefn   vss     sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u                    $ matches dnp1

* element 5
Xgp5     upp5 phi2 d5p vdd vss      sg13g2_nand2_1
Xgn5     upn5 phi2 d5n vdd vss      sg13g2_nand2_1
Xip5     dnn5 upp5 vdd vss          sg13g2_inv_1
Xin5     dnp5 upn5 vdd vss          sg13g2_inv_1
Xupp5    bp5     upp5    vrefp   vrefp   sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u                   $ matches upp1
Xdnp5    bp5     dnp5    vrefn   vss     sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u                    $ matches dnp1
Xupn5    bn5     upn5    vrefp   vrefp   sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u                   $ matches upp1
Xdnn5    bn5     dnn5    vrefn   vss     sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u                    $ matches dnp1

* element 6
Xgp6     upp6 phi2 d6p vdd vss      sg13g2_nand2_1
Xgn6     upn6 phi2 d6n vdd vss      sg13g2_nand2_1
Xip6     dnn6 upp6 vdd vss          sg13g2_inv_1
Xin6     dnp6 upn6 vdd vss          sg13g2_inv_1
Xupp6    bp6     upp6    vrefp   vrefp   sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u                   $ matches upp1
Xdnp6    bp6     dnp6    vrefn   vss     sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u                    $ matches dnp1
Xupn6    bn6     upn6    vrefp   vrefp   sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u                   $ matches upp1
Xdnn6    bn6     dnn6    vrefn   vss     sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u                    $ matches dnp1

* element 7, PN dither
Xgp7     upp7 phi2 pnp vdd vss      sg13g2_nand2_1
Xgn7     upn7 phi2 pnn vdd vss      sg13g2_nand2_1
Xip7     dnn7 upp7 vdd vss          sg13g2_inv_1
Xin7     dnp7 upn7 vdd vss          sg13g2_inv_1
Xupp7    bp7     upp7    vrefp   vrefp   sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u                   $ matches upp1
Xdnp7    bp7     dnp7    vrefn   vss     sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u                    $ matches dnp1
Xupn7    bn7     upn7    vrefp   vrefp   sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u                   $ matches upp1
Xdnn7    bn7     dnn7    vrefn   vss     sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u                    $ matches dnp1

* ------------------------------------------------------------------
* reference decoupling
* ------------------------------------------------------------------

Xdecp1  vrefp vss cap_cmim w=57.7u l=57.7u                           $ 5 pF, two per reference hold a full code change to about 15 mV
Xdecp2  vrefp vss cap_cmim w=57.7u l=57.7u
Xdecn1  vrefn vss cap_cmim w=57.7u l=57.7u
Xdecn2  vrefn vss cap_cmim w=57.7u l=57.7u

.ends cdac
