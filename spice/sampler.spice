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

* At phi1 fall the boost plates are grounded first, which brings each
* gate from the input plus vdd down to vdd through its boost capacitor.
* Only then does rel start the gate discharge, so no cascode sees more
* than vdd. At phi1 rise the plates stay grounded for a short time, so the
* gates are lifted from a solid plate. A floating plate was pulled about
* 0.45 V below ground by the first charge drawn.
Xplgn    plate   phi1    vss     vss     sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                   $ slow release at phi1 rise, about 0.2 ns
Xplgp    plate   phi1    vdd     vdd     sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                  $ grounds the boost plates right after phi1 fall
Xreln    rel     phi1    vss     vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ ends the discharge at once at phi1 rise
Xrelp    rel     phi1    vdd     vdd     sg13_lv_pmos w=0.3u l=0.7u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                   $ starts the discharge about 0.2 ns after phi1 fall
Xrelbn   relb    rel     vss     vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ inverter for the sel pull-up
Xrelbp   relb    rel     vdd     vdd     sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ inverter for the sel pull-up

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
Xpassp   gatep   selp    ctopp   ctopp   sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u                      $ charges the gate load within 0.2 ns
Xselap   selp    relb    vdd     vdd     sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ turns passp off after the gate is down to vdd
Xselbp   selp    phi1    cbotp   vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ starts passp at phi1 rise
Xselcp   selp    gatep   cbotp   wellp   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ keeps selp on the boost plate as it falls

* gate discharge
Xoffap   gatep   vdd     midp    wellp   sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u                      $ cascode, keeps offbp under vdd in phi1
Xoffbp   midp    rel     vss     vss     sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u                      $ discharges the gate load within 0.3 ns

* well switching
Xwonp    wellp   gatep   inp     wellp   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ well follows the input in phi1
Xwoffp   wellp   rel     vss     vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ well grounded once the gate is down to vdd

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
Xpassn   gaten   seln    ctopn   ctopn   sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u                      $ charges the gate load within 0.2 ns
Xselan   seln    relb    vdd     vdd     sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ turns passn off after the gate is down to vdd
Xselbn   seln    phi1    cbotn   vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ starts passn at phi1 rise
Xselcn   seln    gaten   cbotn   welln   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ keeps seln on the boost plate as it falls

* gate discharge
Xoffan   gaten   vdd     midn    welln   sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u                      $ cascode, keeps offbn under vdd in phi1
Xoffbn   midn    rel     vss     vss     sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u                      $ discharges the gate load within 0.3 ns

* well switching
Xwonn    welln   gaten   inn     welln   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ well follows the input in phi1
Xwoffn   welln   rel     vss     vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ well grounded once the gate is down to vdd

* isolated well
Xison    welln   vdd     vss     isolbox w=16u l=6u                                                                              $ matches isop

.ends sampler
