* ------------------------------------------------------------------
* resamp.spice     degenerated residue amplifier and its bias
* ------------------------------------------------------------------

.subckt resamp inp inn outp outn vcma vdd vss

* ------------------------------------------------------------------
* amplifier
* ------------------------------------------------------------------

* input pair
XM1  outp inp sp  vss sg13_lv_nmos w=100u l=0.2u ng=10 as=22p    ad=19p    ps=124.4u pd=103.8u  $ gm near 12 mS at 0.92 mA, 72 fF on each top plate
XM2  outn inn sn  vss sg13_lv_nmos w=100u l=0.2u ng=10 as=22p    ad=19p    ps=124.4u pd=103.8u  $ matched to XM1, separate draw

* split tails
XM3  sp   vbn vss vss sg13_lv_nmos w=160u l=0.3u ng=20 as=32.8p  ad=30.4p  ps=184.2u pd=167.6u  $ Vdsat 0.17 V at slow_hot, 50 x XN3
XM4  sn   vbn vss vss sg13_lv_nmos w=160u l=0.3u ng=20 as=32.8p  ad=30.4p  ps=184.2u pd=167.6u  $ matched to XM3

* loads and degeneration
XRL1 vdd  outp vss rppd w=2u l=2.9u  b=0  $ 410 ohm, tau near 0.72 ns with 1.3 pF at the slow corners
XRL2 vdd  outn vss rppd w=2u l=2.9u  b=0
XRS  sp   sn   vss rppd w=2u l=0.76u b=0  $ 133 ohm, A near 2.26 at typ

* ------------------------------------------------------------------
* constant-gm bias
* ------------------------------------------------------------------

XP1  gp   gp   vdd vdd sg13_lv_pmos w=8u   l=0.5u ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   $ mirror unit, 16 uA at typ
XP2  vbc  gp   vdd vdd sg13_lv_pmos w=8u   l=0.5u ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u
XN1  vbc  vbc  vss vss sg13_lv_nmos w=1.5u l=0.2u  ng=1 as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   $ pair length, so the pair's gm follows 1/RB
XN2  gp   vbc  rb  vss sg13_lv_nmos w=6u   l=0.2u  ng=2 as=2.04p  ad=1.14p  ps=13.36u pd=6.76u   $ K = 4
XRB  rb   vss  vss rppd w=1u l=25u b=0                                                         $ 6.5 kohm, same rppd as the loads

* tail gate
XP3  vbn  gp   vdd vdd sg13_lv_pmos w=8u   l=0.5u ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u
XN3  vbn  vbn  vss vss sg13_lv_nmos w=3.2u l=0.3u  ng=1 as=1.088p ad=1.088p ps=7.08u  pd=7.08u   $ tail unit

* ------------------------------------------------------------------
* common-mode replica
* ------------------------------------------------------------------

* The replica sits at the pair's current density, so vcma is one Vgs of the
* pair above a drop across XRV. That drop is a constant-gm current times
* rppd, which follows the tail's Vov, and leaves 51 mV above the tail's
* Vdsat at the worst output.
XP4  vcma gp   vdd vdd sg13_lv_pmos w=24u  l=0.5u ng=6 as=5.76p  ad=4.56p  ps=34.88u pd=26.28u  $ three mirror units
XN4  vcma vcma rv  vss sg13_lv_nmos w=6u   l=0.2u ng=2 as=2.04p  ad=1.14p  ps=13.36u pd=6.76u   $ pair device at the pair's current density
XRV  rv   vss  vss rppd w=1u l=20u b=0                                                         $ 5.2 kohm
XCD  vcma vss  cap_cmim w=40u l=40u                                                            $ 2.4 pF, absorbs the top-plate kick each phi1

* ------------------------------------------------------------------
* start-up
* ------------------------------------------------------------------

* XS1 holds su high while vbc is low, and XS3 then pulls gp down and vbc up
* until XS2 takes su away. XS1 is long and narrow to keep its standing
* current small.
XS1  su   vss  vdd vdd sg13_lv_pmos w=0.15u l=10u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak pull-up
XS2  su   vbc  vss vss sg13_lv_nmos w=1u    l=0.5u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u   $ senses the running core
XS3  gp   su   vbc vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p  ps=1.68u pd=1.68u   $ injects into both branches

.ends resamp
