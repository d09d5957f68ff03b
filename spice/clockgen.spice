* ------------------------------------------------------------------
* clockgen.spice     non-overlapping phases and code flip-flops
* ------------------------------------------------------------------

.subckt clockgen clk pn d1p d2p d3p d4p d5p d6p phi1 phi1b phi1e phi1eb phi2 clkc pnp pnn t1 t2 t3 t4 t5 t6 vdd vss

* ------------------------------------------------------------------
* clock input
* ------------------------------------------------------------------

Xckn      ckn clk vdd vss            sg13g2_inv_1     $ one unit load on the bench clock
Xck       ck ckn vdd vss             sg13g2_inv_4     $ seven flip-flop clocks and the phase-2 gate

* ------------------------------------------------------------------
* phase 1 and its early copy
* ------------------------------------------------------------------

Xp1gate   p1raw ckn phi2 vdd vss     sg13g2_nor2_2    $ waits for phase 2 to clear, drives phi1eb directly
Xp1eb     phi1eb p1raw vdd vss       sg13g2_inv_8     $ two 100 um top-plate switches, one stage to match phi1e
Xp1e      phi1e p1raw vdd vss        sg13g2_buf_8     $ six comparator fronts

* phi1 falls one delay cell after phi1e, and rises with it
Xp1delay  p1late p1raw vdd vss       sg13g2_dlygate4sd1_1
Xp1hold   p1lb p1raw p1late vdd vss  sg13g2_nor2_2    $ drives the phi1 inverter
Xp1       phi1 p1lb vdd vss          sg13g2_inv_8     $ two bootstrap circuits and six comparator fronts
Xp1b      phi1b p1lb vdd vss         sg13g2_buf_2     $ two bootstrap circuits

* ------------------------------------------------------------------
* phase 2 and the comparator clock
* ------------------------------------------------------------------

Xfb1      fb1 phi1 vdd vss           sg13g2_dlygate4sd1_1   $ over 0.2 ns of non-overlap at fast_hot
Xp2gate   p2raw ck fb1 vdd vss       sg13g2_nor2_1    $ waits for phase 1 to clear
Xp2       phi2 p2raw vdd vss         sg13g2_buf_8     $ cdac drivers and six tap switches

* clkc rises 0.9 ns after phi2 at typical (1.2 ns slow_cold, 1.4 ns slow_hot), so the
* tap switches and the ladder settle before the latches fire
Xcdelay1  p2mid phi2 vdd vss         sg13g2_dlygate4sd3_1
Xcdelay2  p2late p2mid vdd vss       sg13g2_dlygate4sd3_1
Xc        clkc p2late vdd vss        sg13g2_buf_8     $ six StrongARM tails

* ------------------------------------------------------------------
* code and PN flip-flops
* ------------------------------------------------------------------

* The comparators hold their outputs until clkc falls, about 0.5 ns after
* ck rises, which covers the flip-flops' hold time.
Xtie      high vdd vss               sg13g2_tiehi     $ resets held inactive
Xt1       t1 ck d1p high vdd vss     sg13g2_dfrbpq_1
Xt2       t2 ck d2p high vdd vss     sg13g2_dfrbpq_1
Xt3       t3 ck d3p high vdd vss     sg13g2_dfrbpq_1
Xt4       t4 ck d4p high vdd vss     sg13g2_dfrbpq_1
Xt5       t5 ck d5p high vdd vss     sg13g2_dfrbpq_1
Xt6       t6 ck d6p high vdd vss     sg13g2_dfrbpq_1
Xpn       pnp pnn ck pn high vdd vss sg13g2_dfrbp_1   $ q and q-bar hold the PN bit for the next phi2

.ends clockgen
