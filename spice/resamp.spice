* ------------------------------------------------------------------
* resamp.spice     degenerated residue amplifier and its bias
* ------------------------------------------------------------------

.subckt resamp inp inn outp outn vcma vdd vss

* ------------------------------------------------------------------
* amplifier
* ------------------------------------------------------------------

* input pair
* Each side is two units of half the width for the ABBA row of the
* layout. At 0.15 um the pair is near velocity saturation, so its gm moves
* less with temperature and its own cubic is smaller than at 0.3 um: the
* range grid's gain span fell from 17 to 9 points and its worst
* compression from 2.4% to 1.4% on the schematic.
XM1A outp inp sp  vss sg13_lv_nmos w=75u l=0.15u ng=10  $ half of XM1, 7.5 um fingers
XM1B outp inp sp  vss sg13_lv_nmos w=75u l=0.15u ng=10  $ half of XM1
XM2A outn inn sn  vss sg13_lv_nmos w=75u l=0.15u ng=10  $ half of XM2, matched to XM1, separate draw
XM2B outn inn sn  vss sg13_lv_nmos w=75u l=0.15u ng=10  $ half of XM2

* split tails
* Each tail is two units of half the width for the ABBA row. Three times
* the old width lowers the tail's Vdsat, and that headroom goes to the pair
* through a lower vcma at ff, 1.08 V, 85 C, where the load drop is largest.
XM3A sp   vbn vss vss sg13_lv_nmos w=288u l=0.3u ng=36 $ half of XM3, 8 um fingers, 9.6 x XN3
XM3B sp   vbn vss vss sg13_lv_nmos w=288u l=0.3u ng=36 $ half of XM3
XM4A sn   vbn vss vss sg13_lv_nmos w=288u l=0.3u ng=36 $ half of XM4, matched to XM3
XM4B sn   vbn vss vss sg13_lv_nmos w=288u l=0.3u ng=36 $ half of XM4

* loads and degeneration
* Each load is two parallel segments of half the width, interleaved in the
* layout. The load stays near the old value to keep the settling, and the
* degeneration sets the gain.
XRL1A vdd outp vss rppd w=1u l=3.2u b=0    $ half of the 451 ohm load, tau near 0.77 ns with 1.3 pF at the slow corners
XRL1B vdd outp vss rppd w=1u l=3.2u b=0    $ half of XRL1
XRL2A vdd outn vss rppd w=1u l=3.2u b=0    $ half of XRL2
XRL2B vdd outn vss rppd w=1u l=3.2u b=0    $ half of XRL2
XRS  sp   sn   vss rppd w=2u l=1.16u b=0  $ about 185 ohm, centres the extracted stage gain over the range grid

* ------------------------------------------------------------------
* constant-gm bias
* ------------------------------------------------------------------

* 80% of RB is rsil. Its temperature coefficient holds the cold current up,
* where the load drop is smallest and the pair compresses most, and holds
* the hot current down, where the stack has no headroom left at 1.08 V. An
* all-rppd RB doubles the tail from -40 to 85 C, and the range grid then
* compresses 9% at one end or the other. Both parts sit in series inside
* the loop, so the core keeps a single operating point besides zero
* current.

* The mirrors and the core are long and large for a 3% current sigma over
* mismatch, and every mirror unit has the same 8 um fingers so the ratios
* hold at every corner.
XP1  gp   gp   vdd vdd sg13_lv_pmos w=32u  l=2u   ng=4  $ mirror unit
XP2  vbc  gp   vdd vdd sg13_lv_pmos w=32u  l=2u   ng=4
XN1  vbc  vbc  vss vss sg13_lv_nmos w=24u  l=4u   ng=3  $ core diode, 96 um2
XN2  dn2  vbc  rb  vss sg13_lv_nmos w=96u  l=4u   ng=12 $ K = 4

* XNC holds XN2's drain one Vgs below vcma, so the core current no longer
* follows the supply through XN2's drain (1.6% from 1.08 to 1.32 V at typ).
XNC  gp   vcma dn2 vss sg13_lv_nmos w=16u  l=0.5u ng=2  $ cascode of XN2

* XRB and XRV are rppd segments interleaved in one row, each with its own
* two heads.
XRBA rb   rb1  vss rppd w=1u l=1.455u b=0                                                      $ 0.9 kohm in two
XRBB rb1  rbs  vss rppd w=1u l=1.455u b=0

* XRB2 is eight straight rsil segments in series. A drawn meander would
* be compared as longer than its PCell length.
XRB2A rbs rs1  vss rsil w=0.5u l=27.37u b=0                                                    $ 3.1 kohm in eight, +3100 ppm/K
XRB2B rs1 rs2  vss rsil w=0.5u l=27.37u b=0
XRB2C rs2 rs3  vss rsil w=0.5u l=27.37u b=0
XRB2D rs3 rs4  vss rsil w=0.5u l=27.37u b=0
XRB2E rs4 rs5  vss rsil w=0.5u l=27.37u b=0
XRB2F rs5 rs6  vss rsil w=0.5u l=27.37u b=0
XRB2G rs6 rs7  vss rsil w=0.5u l=27.37u b=0
XRB2H rs7 vss  vss rsil w=0.5u l=27.37u b=0

* tail gate
XP3  vbn  gp   vdd vdd sg13_lv_pmos w=192u l=2u   ng=24 $ six units into XN3
XN3  vbn  vbn  vss vss sg13_lv_nmos w=60u  l=0.3u ng=8  $ tail unit, 18 um2 for the mirror's share of the sigma

* ------------------------------------------------------------------
* common-mode replica
* ------------------------------------------------------------------

* The replica sits near the pair's current density, so vcma is one Vgs of
* the pair above a drop across XRV. That drop is a constant-gm current times
* rppd, which follows the tail's Vov.
XP4  vcma gp   vdd vdd sg13_lv_pmos w=96u  l=2u   ng=12 $ three mirror units
XN4  vcma vcma rv  vss sg13_lv_nmos w=7.5u l=0.15u ng=1 $ pair length
XRVA rv   rv1  vss rppd w=1u l=1.625u b=0                                                      $ 2.0 kohm in four
XRVB rv1  rv2  vss rppd w=1u l=1.625u b=0
XRVC rv2  rv3  vss rppd w=1u l=1.625u b=0
XRVD rv3  vss  vss rppd w=1u l=1.625u b=0
XCD  vcma vss  cap_cmim w=40u l=40u                                                            $ 2.4 pF, absorbs the top-plate kick each phi1
* ------------------------------------------------------------------
* start-up
* ------------------------------------------------------------------

* XS1 holds su high while vcma is low, and XS3 then pulls gp down and vbc up
* until XS2 takes su away. XS2 senses vcma, not vbc: at ss and -40 C vbc sits
* below XS2's threshold, and XS3 kept injecting into the running core.
* XS1 is long and narrow to keep its standing current small.
XS1  su   vss  vdd vdd sg13_lv_pmos w=0.15u l=10u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak pull-up
XS2  su   vcma vss vss sg13_lv_nmos w=1u    l=0.5u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u   $ senses the running core
XS3  gp   su   vbc vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p  ps=1.68u pd=1.68u   $ injects into both branches

.ends resamp
