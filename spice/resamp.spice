* ------------------------------------------------------------------
* resamp.spice     degenerated residue amplifier and its bias
* ------------------------------------------------------------------

.subckt resamp inp inn outp outn vcma vdd vss

* ------------------------------------------------------------------
* amplifier
* ------------------------------------------------------------------

* input pair
* Each side is two units of half the width for the ABBA row of the
* layout. Every unit has sources on both outer strips, so its as and ps
* are larger than the half of the unsplit device.
XM1A outp inp sp  vss sg13_lv_nmos w=75u l=0.3u ng=6  as=18p    ad=14.25p ps=102.88u pd=77.28u  $ half of XM1, 150u at 0.3 um: compression 1.30% at slow_cold and 1.15% at fast_hot, 1.56% and 1.49% at 0.2 um
XM1B outp inp sp  vss sg13_lv_nmos w=75u l=0.3u ng=6  as=18p    ad=14.25p ps=102.88u pd=77.28u  $ half of XM1
XM2A outn inn sn  vss sg13_lv_nmos w=75u l=0.3u ng=6  as=18p    ad=14.25p ps=102.88u pd=77.28u  $ half of XM2, matched to XM1, separate draw
XM2B outn inn sn  vss sg13_lv_nmos w=75u l=0.3u ng=6  as=18p    ad=14.25p ps=102.88u pd=77.28u  $ half of XM2

* split tails
* Each tail is two units of half the width for the ABBA row.
XM3A sp   vbn vss vss sg13_lv_nmos w=96u l=0.3u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u $ half of XM3, 192u: Vdsat 0.16 V at slow_hot, 50 x XN3
XM3B sp   vbn vss vss sg13_lv_nmos w=96u l=0.3u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u $ half of XM3
XM4A sn   vbn vss vss sg13_lv_nmos w=96u l=0.3u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u $ half of XM4, matched to XM3
XM4B sn   vbn vss vss sg13_lv_nmos w=96u l=0.3u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u $ half of XM4

* loads and degeneration
* Each load is two parallel segments of half the width, interleaved in the
* layout. 3.05u centres the extracted stage gain, which came out 1.5% below
* the schematic's, between slow_hot and slow_cold.
XRL1A vdd outp vss rppd w=1u l=3.05u b=0   $ half of the 422 ohm load, tau near 0.74 ns with 1.3 pF at the slow corners
XRL1B vdd outp vss rppd w=1u l=3.05u b=0   $ half of XRL1
XRL2A vdd outn vss rppd w=1u l=3.05u b=0   $ half of XRL2
XRL2B vdd outn vss rppd w=1u l=3.05u b=0   $ half of XRL2
XRS  sp   sn   vss rppd w=2u l=0.76u b=0  $ 133 ohm, G between 1.87 (slow_hot) and 2.17 (slow_cold) on the schematic

* ------------------------------------------------------------------
* constant-gm bias
* ------------------------------------------------------------------

* 60% of RB is rsil. Its temperature coefficient lifts the tail from
* 0.58 to 0.75 mA at slow_cold and holds it at 0.78 mA at slow_hot, where
* the headroom is. Both parts sit in series inside the loop, so the core
* keeps a single operating point besides zero current.

XP1  gp   gp   vdd vdd sg13_lv_pmos w=8u   l=0.5u ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   $ mirror unit, 16 uA at typ
XP2  vbc  gp   vdd vdd sg13_lv_pmos w=8u   l=0.5u ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u
XN1  vbc  vbc  vss vss sg13_lv_nmos w=1.5u l=0.2u  ng=1 as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   $ core diode
XN2  gp   vbc  rb  vss sg13_lv_nmos w=6u   l=0.2u  ng=2 as=2.04p  ad=1.14p  ps=13.36u pd=6.76u   $ K = 4

* XRB and XRV are rppd segments interleaved in one row. Each segment has
* its own two heads, so no common length holds both totals with a few
* segments. XRB's segments are 4.865u and XRV's 4.795u, within 0.03% of
* one 10u and one 20u body at typ, and their ratio moves by 0.01% for a
* 10% change of the head resistance.
XRBA rb   rb1  vss rppd w=1u l=4.865u b=0                                                      $ 2.6 kohm in two
XRBB rb1  rbs  vss rppd w=1u l=4.865u b=0

* XRB2 is eight straight rsil segments in series. A drawn meander would
* be compared as longer than its PCell length.
XRB2A rbs rs1  vss rsil w=0.5u l=34.27u b=0                                                    $ 3.9 kohm in eight, +3100 ppm/K
XRB2B rs1 rs2  vss rsil w=0.5u l=34.27u b=0
XRB2C rs2 rs3  vss rsil w=0.5u l=34.27u b=0
XRB2D rs3 rs4  vss rsil w=0.5u l=34.27u b=0
XRB2E rs4 rs5  vss rsil w=0.5u l=34.27u b=0
XRB2F rs5 rs6  vss rsil w=0.5u l=34.27u b=0
XRB2G rs6 rs7  vss rsil w=0.5u l=34.27u b=0
XRB2H rs7 vss  vss rsil w=0.5u l=34.27u b=0

* tail gate
XP3  vbn  gp   vdd vdd sg13_lv_pmos w=9.6u l=0.5u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u  $ 1.2 units, 1.06 mA tail at typ
XN3  vbn  vbn  vss vss sg13_lv_nmos w=3.84u l=0.3u ng=1 as=1.306p ad=1.306p ps=8.36u  pd=8.36u   $ tail unit

* ------------------------------------------------------------------
* common-mode replica
* ------------------------------------------------------------------

* The replica sits at the pair's current density, so vcma is one Vgs of the
* pair above a drop across XRV. That drop is a constant-gm current times
* rppd, which follows the tail's Vov, and leaves 41 mV above the tail's
* Vdsat at the worst output.
XP4  vcma gp   vdd vdd sg13_lv_pmos w=24u  l=0.5u ng=6 as=5.76p  ad=4.56p  ps=34.88u pd=26.28u  $ three mirror units
XN4  vcma vcma rv  vss sg13_lv_nmos w=7.5u l=0.3u  ng=2 as=2.55p  ad=1.425p ps=16.36u pd=8.26u   $ pair length at the pair's current density
XRVA rv   rv1  vss rppd w=1u l=4.795u b=0                                                      $ 5.2 kohm in four
XRVB rv1  rv2  vss rppd w=1u l=4.795u b=0
XRVC rv2  rv3  vss rppd w=1u l=4.795u b=0
XRVD rv3  vss  vss rppd w=1u l=4.795u b=0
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
