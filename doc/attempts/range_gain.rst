.. ------------------------------------------------------------------
.. range_gain.rst     attempts on the gain's supply and temperature terms
.. ------------------------------------------------------------------

==============================================
range gain terms: attempts and best figures
==============================================

The range budget holds the stage gain within +/-9% over the range grid
(devices ss, tt, ff; passives wcs, bcs; 1.08 and 1.32 V; -40 and 85 C), of
which at most 2 points may come from the supply (1.08 to 1.32 V at the same
process, passives and temperature) and at most 4 points from temperature
(-40 to 85 C at the same process, passives and supply). The whole range is
met. At b1e147d (``make range``, the amplifier extracted with one device a
finger) the gain spanned -6.98 to +4.12%, the supply term was 4.63 points
and the temperature term 4.12 points. At 7d1b68a, with the comparator,
ladder and DAC drawn, every drawn cell extracted with its fingers joined
and the degeneration at 1.16 um, it spans -5.11 to +5.31%, the supply term
is 4.63 points and the temperature term 4.001 points (``make range``). The
attempts below were made before 7d1b68a. Their figures come from two
sources, named on each line:

- the transfer bench on the schematic, ``signoff sim studies/grid.toml
  transfer --schematic`` over the grid, on scratch copies of the netlist;
- a DC sweep of the amplifier alone on the schematic (inputs at vcma
  +/- half the residue, 24 grid conditions), a scratch bench outside the
  project that was used to rank designs; its compression reads up to 40%
  low at ff, 1.08 V, 85 C against the transfer bench.

1. Supply term
==============

1.1 Cause
---------

With ideal tail currents and ideal loads the pair alone moves the gain by
2.5 to 2.8% from 1.08 to 1.32 V, at 0.15, 0.2, 0.3 and 0.45 um alike,
because the pair's drain voltage follows the supply through the loads
(scratch bench with current-source tails, tt, 27 C). A cascode would fix
it, but it takes 0.15 to 0.2 V that the stack does not have at 1.08 V,
where the loads already drop up to 0.57 V at ff, 85 C, fast passives.

1.2 Attempts
------------

The attempts and their figures are listed below.

.. list-table:: Supply term of the gain
   :header-rows: 1

   * - Attempt
     - Supply term (points)
     - Source
   * - landed bias (short mirrors, 0.2 um core)
     - 8.5
     - transfer bench, schematic, grid
   * - 1: mirrors at 2 um, core at 1 um
     - 7.4
     - DC sweep
   * - 2: 1 and the cascode XNC on XN2 (core current 10% to 2% from 1.08
       to 1.32 V at typ)
     - 8.8
     - DC sweep
   * - 3: 2 and XS2 sensing vcma, so the start-up stops injecting at the
       cold corners
     - 4.9
     - DC sweep
   * - 4: 3 with the 0.15 um pair, wide tails and 80% rsil (the design)
     - 4.63 (ff, wcs, 85 C)
     - ``make range``, extracted

2. Temperature term
===================

With an all-rppd bias the gain moved 2.8 points over temperature, but the
current doubled and the compression reached 8.9% at the cold end (DC sweep,
doc/failures.rst 1.16). Every design that holds the compression within
1.5% over the grid needs rsil in the bias resistor, and the table below
gives the cost.

.. list-table:: Temperature term of the gain
   :header-rows: 1

   * - Attempt
     - Temperature term (points)
     - Worst compression (%)
     - Source
   * - landed bias (60% rsil, 0.3 um pair)
     - 15.8
     - 3.49
     - transfer bench, schematic, grid
   * - 1: 0.3 um pair, 60% rsil, long core
     - 11.5
     - 2.61
     - DC sweep
   * - 2: 0.15 um pair, 60% rsil
     - 3.1
     - 2.17
     - transfer bench, schematic, grid
   * - 3: 0.15 um pair, 80% rsil (the design)
     - 4.12 (ff, bcs, 1.08 V)
     - 1.29
     - ``make range``, extracted
   * - 4: as 3 with 79% rsil
     - 4.0
     - 1.39
     - transfer bench, schematic, 12 conditions (ss wcs, tt bcs, ff bcs)

At 0.15 um the share of rsil trades the temperature term against the cold
compression, and the share that holds the compression within 1.5% leaves
the term 0.1 points over its budget.
