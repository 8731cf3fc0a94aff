Benches
=======

The benches are run by ``signoff run`` on the extracted netlists at tt and ss, and each printed
figure is judged against its row in ``signoff/javot.limits.toml`` or ``signoff/javot.toml``.

Balance
-------

The balance bench holds an FO4 chain for every arc of the three central logic cells (jv_inv_1,
jv_nand2_1 and jv_maj3_1): a launch source, a shaping stage, a driver that also drives three more
copies, the cell under test, and four loads that are each loaded by four more. Its deck,
``benches/balance.sp``, is written by ``python3 -m benches.balance deck`` and committed. signoff
runs the deck at tt, at ss and in the 30 mismatch samples at tt, and ``python3 -m benches.balance
post`` prints each arc's tplh, tphl and skew, each cell's worst skew (``CELL_skew_pct``), and
jv_inv_1's delays and transitions against the corner's committed Liberty
(``jv_inv_1_liberty_error_pct``).

The central cells' deck also runs the 30 mismatch samples at tt, so it holds the three central
logic cells only. Balance rows of the cells drawn later go on a second deck that runs at tt and ss
without samples, so that the samples' cost does not grow with the library.

The bench's share of ``signoff run`` is 32 runs of the deck, about 2,400 kit transistors each,
and it misses the plan's 6 minutes on two cores. signoff already reads each deck in ngspice's
``hsa`` compatibility mode (its run logs say so), in which the kit's transistors are set up in
seconds, so nearly all of a run is the transient. The transient is held at 5 ps steps over
4.5 ns, about 920 time points:

- at tt a 1 ps step gives jv_inv_1 a skew of 0.64%, the 5 ps step 0.62% and a 10 ps step 0.43%,
  past the 0.2 points by which the bench may move,
- a window that ends at 3.3 ns cuts off jv_maj3_1's falling output,
- device bypass (``.option bypass=1``) moved the skews and took as long,
- saving only the measured vectors took as long.

The spec check of ``signoff run``, nearly all of it the balance bench, on a clean clone with
``taskset -c 0,1``:

=====================================================  ==================
run                                                    spec check
=====================================================  ==================
commit 60fb805, the deck                               1237 s
commit 622b5b3, the same deck run by a command in      1291 s
``hsa`` mode, since undone                             
=====================================================  ==================

Rings
-----

Each ring has seven inverting stages, one of them the enable NAND, and is tapped at the NAND's
output by a jv_buf_2 that drives the output into 5 fF. ``benches/ring.sp`` holds all three and is
written by ``python3 -m benches.ring deck``, which refuses a ring with an even number of
inversions.

=======  ====================================================================================
ring     stages
=======  ====================================================================================
inv      the enable NAND and six jv_inv_1
nand2    seven jv_nand2_1, each with the enable on its B input
maj3     the enable NAND, then seven jv_maj3_1 each followed by a jv_inv_1 but the last; each
         jv_maj3_1 follows A with B held high by the enable and C held low by its complement
=======  ====================================================================================

No input is tied to a rail: the side inputs are the enable and its complement from one jv_inv_1,
so the rings in the shuttle block need no tie cell. The enable is low through the operating point
and rises at 0.2 ns. From 15 ns on, five periods of the buffered output give the period and the
duty cycle. ``python3 -m benches.ring post`` prints them and the period's error against the
Liberty sum.

The Liberty sum is the project's own table lookup, not OpenSTA. A rising and a falling edge travel
the ring twelve times, each stage taking the arc of its own side state at its own input transition
and load (the next stage's rise or fall capacitance, and the buffer's at the tap), and the last two
laps are the period; the sum stops the run unless those two laps and the two before agree to
0.05 ps. jv_maj3_1 takes the ``when`` arc of B high and C low, never the default arc, which holds
the slowest side state and reads the maj3 lap about 16% long.

The sum was checked once by hand for the jv_inv_1 ring at tt, from the committed Liberty read as
text, with the bilinear interpolation written out (loads in fF, slews and delays in ps; stage 6
drives the NAND's A pin, 1.903 fF, under the table's first load, so its entry is extrapolated):

=====  ==========  =======  =====  ============  ============  ==========================  =======
stage  edge out    slew in  load   slew index    load index    table corners               delay
=====  ==========  =======  =====  ============  ============  ==========================  =======
NAND   fall        20.56    5.157  10, 23        4.882, 9.322  65.63 104.23 69.71 108.50   71.35
inv 1  rise        75.21    2.557  53, 122       2.557, 5.362  41.57 54.68 59.95 79.99     47.49
inv 2  fall        35.06    2.557  23, 53        2.557, 5.362  33.10 48.12 43.75 58.77     37.38
inv 3  rise        25.43    2.557  23, 53        2.557, 5.362  29.68 42.61 41.57 54.68     30.65
inv 4  fall        25.10    2.557  23, 53        2.557, 5.362  33.10 48.12 43.75 58.77     33.84
inv 5  rise        24.41    2.557  23, 53        2.557, 5.362  29.68 42.61 41.57 54.68     30.24
inv 6  fall        24.93    1.903  23, 53        2.557, 5.362  33.10 48.12 43.75 58.77     30.28
NAND   rise        20.00    5.157  10, 23        4.882, 9.322  54.28 86.23 59.08 91.19     59.96
inv 1  fall        68.71    2.557  53, 122       2.557, 5.362  43.75 58.77 61.60 82.63     47.81
inv 2  rise        30.67    2.557  23, 53        2.557, 5.362  29.68 42.61 41.57 54.68     32.72
inv 3  fall        25.95    2.557  23, 53        2.557, 5.362  33.10 48.12 43.75 58.77     34.14
inv 4  rise        24.49    2.557  23, 53        2.557, 5.362  29.68 42.61 41.57 54.68     30.28
inv 5  fall        24.94    2.557  23, 53        2.557, 5.362  33.10 48.12 43.75 58.77     33.79
inv 6  rise        24.39    1.903  23, 53        2.557, 5.362  29.68 42.61 41.57 54.68     27.22
=====  ==========  =======  =====  ============  ============  ==========================  =======

The delays add up to 547.14 ps, and the bench's sum is 547.139 ps.

From ``signoff sim signoff/javot.toml ring`` at each corner, on the extracted netlists:

=======  ======  =========  =============  ==========  ========
ring     corner  period ps  Liberty sum    error       duty
=======  ======  =========  =============  ==========  ========
inv      tt      555.6      547.1          1.54%       51.27%
nand2    tt      714.9      695.3          2.82%       50.96%
maj3     tt      2495.7     2551.6         2.19%       49.80%
inv      ss      715.1      701.8          1.90%       51.94%
nand2    ss      920.5      889.5          3.48%       51.42%
maj3     ss      3194.7     3250.3         1.71%       50.01%
=======  ======  =========  =============  ==========  ========

A run of the ring deck takes 40 to 47 s.

Supply sweep
------------

``python3 -m benches.vmin`` finds for each ring the lowest supply at which its tapped node still
swings from 10% to 90% of that supply. The ring node is judged rather than the buffered output,
because the buffer restores a full swing from a ring that no longer makes one. Each ring runs in
one ngspice process in pipe mode, which reads the models once and takes each supply by
``alterparam`` and ``reset``.

The search first checks that the ring swings at 1.8 V and not at 0.1 V, then halves the bracket
eight times, to 6.6 mV, and prints the lowest supply that swung (``KIND_mv``) with the highest that
did not (``KIND_dead_mv``). Each run's window holds 20 periods at its own supply, extrapolated in
log of the period from the two lowest supplies that swung, at 100 time points a period. Swing is
taken from the extremes over the last half of the run, once that half holds ten periods. A run
whose node still moves but shows fewer is repeated with a window for the period it showed, or
eight times as long, at most eight times; a ring whose node stays within 2% of the supply from its
level at the operating point (taken with the enable high) has stopped and is dead. A floor that
still swings, a top that does not, or a ring still moving after the last window stops the bench
without a figure.

From ``signoff sim signoff/javot.toml vmin`` with ``taskset -c 2,3``, both corners in 3 min 43 s:

=======  ======  ================  ==================  ====
ring     corner  lowest swinging   highest dead        runs
=======  ======  ================  ==================  ====
inv      tt      445.3 mV          438.7 mV            21
nand2    tt      365.6 mV          359.0 mV            22
maj3     tt      339.1 mV          332.4 mV            21
inv      ss      505.1 mV          498.4 mV            22
nand2    ss      418.8 mV          412.1 mV            21
maj3     ss      385.5 mV          378.9 mV            22
=======  ======  ================  ==================  ====

The jv_inv_1 ring fails first on its low level: the NAND's output no longer falls under 10% of the
supply. One figure was checked with a second simulation, ``PYTHONPATH=. python3 -m study.vmin_check
inv 0.4453125 20000``: a plain batch run of the inv ring at tt with 40 periods at 400 points each.
At 445.3 mV the node ran from 9.4% to 102.6% of the supply, a period of 10.1 us, and swings; at
435.3 mV it ran from 12.3% to 102.5% and does not.

Tie cell
--------

jv_tie_1 has no input and no arc. signoff's logic check reads its outputs unloaded, and the tie
bench (``benches/tie.sp``) shows that they hold their levels under load. One copy draws 10 uA out
of HI to VGND and pushes 10 uA into LO from VGND, far more than the gate leakage of any fan-out,
and the bench prints how far each output moves from its rail. A second copy with both outputs unloaded
gives the supply current.

From ``signoff sim signoff/javot.toml tie`` on the extracted netlist:

======  ==============  ==============  ================
corner  HI drop         LO rise         supply current
======  ==============  ==============  ================
tt      94.67 mV        23.33 mV        2.5e-5 pA
ss      112.21 mV       28.84 mV        5.6e-5 pA
======  ==============  ==============  ================

The rows ``tie_hi_drop`` and ``tie_lo_rise`` hold each move to 180 mV, 10% of the supply, the band
within which signoff's logic check takes an output to be at a rail. The pfet on HI is about four times as resistive as the
nfet on LO at the same width. The supply current is at the solver's resolution, because every
device of the cell sits with its drain at its source once the diode nodes have settled, and the
row ``tie_current`` holds it to 1 pA, as for the tap and the fillers.

The drops were checked once with a second simulation, ``ngspice -b study/tie_check.sp``: a bare
0.42 um pfet and nfet of the kit at tt and 25 C, each with its gate at the far rail, swept in drain
voltage. They carry 10 uA at 94.67 mV and 23.33 mV, the bench's figures to 0.01 mV, so the diode
nodes hold the output gates at the rails.
