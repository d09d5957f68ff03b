* ------------------------------------------------------------------
* sampler.spice     bootstrapped input switches for both sides
* ------------------------------------------------------------------

.subckt sampler inp inn bp1 bp2 bp3 bp4 bp5 bp6 bp7 bn1 bn2 bn3 bn4 bn5 bn6 bn7 phi1 phi1b vdd vss

* Every NMOS whose gate is boosted sits in an isolated p-well (nBuLay)
* that follows the input in phi1 and is grounded in phi2, so no gate
* or junction has to hold more than vdd. The boost PMOS wells sit on the
* boost capacitor's top plate. phi1b is not used, because the boost needs
* the skewed edges made locally from phi1.

* ------------------------------------------------------------------
* local phase timing
* ------------------------------------------------------------------

* Three local phases sequence each boost. plate grounds the boost
* plates, rel enables the gate discharge and relb releases sel. At phi1
* fall plate rises first and brings each gate down to vdd through its
* boost capacitor, and rel follows only once plateb has fallen, so no
* cascode sees more than vdd. At phi1 rise rel falls first while selb
* pulls sel down against the weak sela, and plate falls only after relb
* is up, so the gates are lifted from a solid plate. A floating plate was pulled about 0.45 V
* below ground by the first charge drawn. The two caps slow plateb and
* relb against the kicks from their fast neighbours, because each of
* them sits exactly one vdd from another node of its devices.

* plate: high in phi2, falls after relb rises
Xplpa    plate   phi1    vdd     vdd     sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                  $ weak, plate rises over about 0.7 ns so the gates follow their boost plates down
Xplpb    plate   relb    vdd     vdd     sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                  $ holds plate in phi2
Xplna    plate   relb    plmid   vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ stack lets plate fall over about 0.35 ns
Xplnb    plmid   phi1    vss     vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ matches plna
Xpbn     plateb  plate   vss     vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ small inverter, delay from plate to rel
Xpbp     plateb  plate   vdd     vdd     sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ small inverter, delay from plate to rel
Xcplateb plateb  vss     cap_cmim w=2u l=2u                                                                                      $ about 6 fF, plate's edge kicked plateb over vdd

* rel: rises after plate, falls with phi1
Xrelna   rel     phi1    vss     vss     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u                  $ rel falls in about 0.15 ns
Xrelnb   rel     plateb  vss     vss     sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                  $ NOR partner, holds rel low in phi1
Xrelpa   relhi   phi1    vdd     vdd     sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ phi1 device on the supply side, keeps its edge off rel
Xrelpb   rel     plateb  relhi   vdd     sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ rel rises over about 0.5 ns

* relb: skewed inverter on rel
Xrelbn   relb    rel     vss     vss     sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u                      $ strong, holds relb at ground while rel and sel fall
Xrelbp   relb    rel     vdd     vdd     sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u                  $ lifts relb in about 0.15 ns
Xcrelb   relb    vss     cap_cmim w=3u l=3u                                                                                      $ about 14 fF, rel and sel edges pulled relb below ground

* ------------------------------------------------------------------
* p side
* ------------------------------------------------------------------

* element switches
Xswp1    bp1     gatep   inp     wellp   sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u                   $ seven in parallel under 60 ohm at slow_cold
Xswp2    bp2     gatep   inp     wellp   sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u                   $ matches swp1
Xswp3    bp3     gatep   inp     wellp   sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u                   $ matches swp1
Xswp4    bp4     gatep   inp     wellp   sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u                   $ matches swp1
Xswp5    bp5     gatep   inp     wellp   sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u                   $ matches swp1
Xswp6    bp6     gatep   inp     wellp   sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u                   $ matches swp1
Xswp7    bp7     gatep   inp     wellp   sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u                   $ matches swp1

* boost capacitor and its charger
Xcbp     ctopp   cbotp   cap_cmim w=20u l=20u                                                                                    $ 600 fF holds Vgs near 0.91 vdd against the gate load
Xchgp    ctopp   gatep   vdd     ctopp   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ recharges the boost cap within phi2
Xbotp    cbotp   plate   vss     vss     sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u                     $ holds the boost plate while the gate load draws its charge

* boost path in phi1
Xinbp    cbotp   gatep   inp     wellp   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ lifts the boost plate to the input
Xpassp   gatep   selp    ctopp   ctopp   sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u                      $ gate lags its boost plate by at most 0.1 V at phi1 fall
Xselap   selp    relb    vdd     vdd     sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                      $ weak, selbp wins at once at phi1 rise
Xselbp   selp    phi1    cbotp   vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ starts passp at phi1 rise, before rel is low
Xseldp   selp    relb    cbotp   vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ holds selp between phi1 fall and selap turning on
Xcselp   selp    cbotp   cap_cmim w=2u l=2u                                                                                      $ about 6 fF, keeps selp off ground when an uncharged boost cap leaves it weakly held
Xselcp   selp    gatep   cbotp   wellp   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ keeps selp on the boost plate as it falls

* gate discharge
Xoffap   gatep   vdd     midp    wellp   sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u                      $ cascode, keeps offbp under vdd in phi1
Xoffbp   midp    rel     vss     vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ gate down within 2 ns of phi1 fall at slow_cold, small channel charge
Xdmidp   midp    relb    midp    vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ half-size dummy takes back offbp's channel charge

* well switching
Xwonp    wellp   gatep   inp     wellp   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ well follows the input in phi1
Xwoffp   wellp   rel     vss     vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ well grounded once the gate is down to vdd
Xdwellp  wellp   relb    wellp   vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ half-size dummy takes back woffp's channel charge

* isolated well
Xisop    wellp   vdd     vss     isolbox w=16u l=6u                                                                              $ p-well and n-tub junctions, 16 x 6 um estimated for 22 fingers in one row

* ------------------------------------------------------------------
* n side
* ------------------------------------------------------------------

* element switches
Xswn1    bn1     gaten   inn     welln   sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u                   $ seven in parallel under 60 ohm at slow_cold
Xswn2    bn2     gaten   inn     welln   sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u                   $ matches swn1
Xswn3    bn3     gaten   inn     welln   sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u                   $ matches swn1
Xswn4    bn4     gaten   inn     welln   sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u                   $ matches swn1
Xswn5    bn5     gaten   inn     welln   sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u                   $ matches swn1
Xswn6    bn6     gaten   inn     welln   sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u                   $ matches swn1
Xswn7    bn7     gaten   inn     welln   sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u                   $ matches swn1

* boost capacitor and its charger
Xcbn     ctopn   cbotn   cap_cmim w=20u l=20u                                                                                    $ 600 fF holds Vgs near 0.91 vdd against the gate load
Xchgn    ctopn   gaten   vdd     ctopn   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ recharges the boost cap within phi2
Xbotn    cbotn   plate   vss     vss     sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u                     $ holds the boost plate while the gate load draws its charge

* boost path in phi1
Xinbn    cbotn   gaten   inn     welln   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ lifts the boost plate to the input
Xpassn   gaten   seln    ctopn   ctopn   sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u                      $ gate lags its boost plate by at most 0.1 V at phi1 fall
Xselan   seln    relb    vdd     vdd     sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                      $ weak, selbn wins at once at phi1 rise
Xselbn   seln    phi1    cbotn   vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ starts passn at phi1 rise, before rel is low
Xseldn   seln    relb    cbotn   vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ holds seln between phi1 fall and selan turning on
Xcseln   seln    cbotn   cap_cmim w=2u l=2u                                                                                      $ about 6 fF, keeps seln off ground when an uncharged boost cap leaves it weakly held
Xselcn   seln    gaten   cbotn   welln   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ keeps seln on the boost plate as it falls

* gate discharge
Xoffan   gaten   vdd     midn    welln   sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u                      $ cascode, keeps offbn under vdd in phi1
Xoffbn   midn    rel     vss     vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ gate down within 2 ns of phi1 fall at slow_cold, small channel charge
Xdmidn   midn    relb    midn    vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ half-size dummy takes back offbn's channel charge

* well switching
Xwonn    welln   gaten   inn     welln   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ well follows the input in phi1
Xwoffn   welln   rel     vss     vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ well grounded once the gate is down to vdd
Xdwelln  welln   relb    welln   vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ half-size dummy takes back woffn's channel charge

* isolated well
Xison    welln   vdd     vss     isolbox w=16u l=6u                                                                              $ matches isop

.ends sampler
