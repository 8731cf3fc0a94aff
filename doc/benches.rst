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

Chains
------

The chain bench holds a 31-stage chain of each central logic cell, each built twice: once for a
high launch pulse on a low line and once for a low pulse on a high line. A chain is a launch
source, a shaping stage of the same cell, the 31 measured stages and a terminating stage that loads
the last of them. ``benches/chain.sp`` is written by ``python3 -m benches.chain deck`` and
committed.

=======  ===========  ===================  ==================================================
chain    chained pin  side inputs          launch pulse
=======  ===========  ===================  ==================================================
inv      A            none                 1.5 ns at 50%, 0.1 ns edges, from 0.2 ns
nand2    A            B high               the same
maj3     A            B high, C low        the same
=======  ===========  ===================  ==================================================

jv_maj3_1 is chained with B high and C low, the state of the ring bench, so that both benches
check one ``when`` arc. Of A's two side states it is also the one whose edges depend least on how
long A has been still (the last part of this section).

The side inputs of each chain are held by one jv_tie_1, whose port order the deck writer reads from
the cell's schematic. Its two nets carry 33 gates, which hold them steady against the edges that
each stage couples into its own side inputs. In a trial with a stand-in tie, a tie for every stage
moved both jv_maj3_1 launches by +2.5 ps against side inputs on the rails, where the shared tie
moved them by +1.0 and -0.2 ps. jv_tie_1 is not drawn yet. The committed deck was written with the
port order of the stand-in schematic in ``tests/cases/tie_standin.cdl`` (HI LO VGND VNB VPB VPWR),
``make`` writes the deck only while jv_tie_1 is drawn, and signoff cannot run the bench before the
cell lands. The figures below come from trials with the stand-in's subcircuit written into the
deck.

Measurement
~~~~~~~~~~~

The deck prints the 50% rising and falling crossing of every stage output, node 0 being the
shaping stage's output. ``python3 -m benches.chain post`` checks that each node carries a pulse of
the polarity that its position and the launch give, and fails on a missing or reversed crossing.
Each stage's width change is converted by the polarity of its own output pulse: a high output pulse
grows by tphl - tplh and a low one by tplh - tphl, for inverting and non-inverting cells alike.
Each converted change is then the stage's tplh - tphl whatever the launch, and signing by position
instead would read the two launches of an inverting chain with opposite signs.

The mean over the 31 stages is compared with the mean Liberty tplh - tphl of the same stages. Each
launch edge is followed down the chain from the launch ramp (60 ps from 20% to 80%), each stage at
its own input transition from the Liberty tables and at the next stage's rise or fall capacitance,
on the arc of the tied side state. jv_maj3_1 takes the ``when`` arc of B high and C low, never the
default arc, and the lookup fails where no arc matches. The bench prints both launches' means, the
Liberty mean, the output pulse widths and ``KIND_shrink_error_ps``, the worse launch's difference.

The Liberty mean was checked once by hand for the jv_inv_1 chain at tt, from the committed Liberty
read as text with the bilinear interpolation written out (slews and delays in ps, loads in fF).
Every stage drives one jv_inv_1 input, 2.557 fF on both edges. Stage 0 is the shaping stage, whose
delay is not counted. From stage 6 on the delays repeat to 0.0001 ps.

=====  ========  =======  =====  ==========  ============  ===========================  ======
stage  edge out  slew in  load   slew index  load index    table corners                delay
=====  ========  =======  =====  ==========  ============  ===========================  ======
0      rise      60.00    2.557  53, 122     2.557, 5.362  41.57 54.68 59.95 79.99      43.438
0      fall      60.00    2.557  53, 122     2.557, 5.362  43.75 58.77 61.60 82.63      45.558
1      rise      28.79    2.557  23, 53      2.557, 5.362  29.68 42.61 41.57 54.68      31.979
1      fall      31.32    2.557  23, 53      2.557, 5.362  33.10 48.12 43.75 58.77      36.049
2      rise      25.05    2.557  23, 53      2.557, 5.362  29.68 42.61 41.57 54.68      30.495
2      fall      25.64    2.557  23, 53      2.557, 5.362  33.10 48.12 43.75 58.77      34.035
3      rise      24.46    2.557  23, 53      2.557, 5.362  29.68 42.61 41.57 54.68      30.263
3      fall      25.03    2.557  23, 53      2.557, 5.362  33.10 48.12 43.75 58.77      33.818
4      rise      24.40    2.557  23, 53      2.557, 5.362  29.68 42.61 41.57 54.68      30.238
4      fall      24.94    2.557  23, 53      2.557, 5.362  33.10 48.12 43.75 58.77      33.784
5      rise      24.39    2.557  23, 53      2.557, 5.362  29.68 42.61 41.57 54.68      30.234
5      fall      24.93    2.557  23, 53      2.557, 5.362  33.10 48.12 43.75 58.77      33.780
6-31   rise      24.39    2.557  23, 53      2.557, 5.362  29.68 42.61 41.57 54.68      30.234
6-31   fall      24.93    2.557  23, 53      2.557, 5.362  33.10 48.12 43.75 58.77      33.780
=====  ========  =======  =====  ==========  ============  ===========================  ======

Stages 1 to 5 give tplh - tphl of -4.070, -3.540, -3.555, -3.546 and -3.546 ps, and stages 6 to 31
give -3.546 ps each, a mean of -3.563 ps. The bench's Liberty mean is -3.563 ps.

The measured change was checked once with a second simulation, ``PYTHONPATH=. python3 -m
study.chain_check inv``. It runs the bench's jv_inv_1 chain at tt, and the same chain cut to three
stages with each stage's tplh and tphl measured directly from its own input to its own output:

=====  ==============================  ==============================  ======================
stage  signed width change, 31 stages  signed width change, 3 stages   tplh - tphl, 3 stages
=====  ==============================  ==============================  ======================
1      -3.412 / -3.423                 -3.412 / -3.423                 -3.415 / -3.415
2      -3.142 / -3.157                 -3.143 / -3.155                 -3.149 / -3.149
3      -3.173 / -3.179                 -3.355 / -3.359                 -3.354 / -3.354
=====  ==============================  ==============================  ======================

Figures are ps, for the high and the low launch. The direct delays of the cut chain agree with its
own width changes within 0.008 ps, and stages 1 and 2 agree with the long chain within 0.01 ps.
Stage 3 of the cut chain reads 0.18 ps lower than in the long chain because its load, the
terminating stage, drives nothing. The bench's last stage reads the same way, which moves its mean
by 0.006 ps.

Results
~~~~~~~

From ``signoff sim signoff/javot.toml chain -j 2`` with ``taskset -c 6,7``, on the extracted
netlists with the stand-in tie, in ps:

=====  ======  ===========  ==========  =======  ======  ============  =============
chain  corner  high launch  low launch  Liberty  error   output, high  output, low
=====  ======  ===========  ==========  =======  ======  ============  =============
inv    tt      -3.194       -3.193      -3.563   0.370   1503.3        1496.7
nand2  tt      -3.521       -3.522      -4.279   0.758   1500.5        1499.6
maj3   tt      -13.441      -20.130     -23.201  9.760   1936.1        849.9
inv    ss      -3.385       -3.384      -4.413   1.028   1503.0        1496.9
nand2  ss      -4.916       -4.913      -6.386   1.473   1498.2        1502.0
maj3   ss      -13.646      -22.574     -25.896  12.250  1942.2        772.0
=====  ======  ===========  ==========  =======  ======  ============  =============

Both corners ran side by side in 1 min 43 s, each ngspice run taking 96 s for the deck's 1,720
time points. The time step is held at 5 ps: at 2 ps the jv_inv_1 chain moved by 0.12 ps, and at
8 ps by a further 0.21 ps.

The fault liberty_inv_rise adds 10 ps to every entry of jv_inv_1's cell_rise table in the committed
tt Liberty. The bench reads that file itself and nothing it runs is built from it, so the fault has
no build step. In ``signoff run signoff/javot.toml --only faults`` with ``taskset -c 6,7`` and the
stand-in tie in the deck, it was caught by spec:chain_inv at 9.631 ps (tt), the Liberty mean
having moved from -3.563 to +6.437 ps.

The chain misses the plan's 4 minutes of ``signoff run`` on two cores. The same run of the faults
check ran the bench again in its clean copy (147 s, both corners side by side) and in the fault's
copy (191 s of one core, the corners in turn), so with the spec check's 103 s the chain takes about
5.8 minutes of the two cores. Each run is 1,720 time points of about 1,270 kit transistors, and
the time step is what the jv_inv_1 chain needs. Device bypass cut a run by 8% only.

The jv_maj3_1 chain
~~~~~~~~~~~~~~~~~~~

The jv_maj3_1 row misses its 2 ps bound at both corners, and it stays on the pending list.
``PYTHONPATH=. python3 -m study.chain_maj3 --corner tt`` (and ``--corner ss --widths 1.5,12``) runs
short jv_maj3_1 chains with the side inputs on the rails, as the characteriser holds them, and
measures the third stage. It shows four causes, one in the cell and three in the characteriser.

The first cause is the cell. Its delays depend on how long A has been still, because nodes of the
mirror stack settle over microseconds. With B high, the node between the A and B pfets floats
while A is high and keeps the charge that A's rising edge coupled in. A falling edge that follows
a rising one is therefore fast, and a settled edge (the first edge of each launch) is not. So the
two launches read differently, and the gap closes only with the logarithm of the pulse width:

======  =====================  ===============  ===============  =========
corner  pulse width            high pulse       low pulse        apart
======  =====================  ===============  ===============  =========
tt      settled edges          -19.04           -19.04           0
tt      1.5 ns                 -14.39           -19.91           5.52
tt      12 ns                  -15.97           -19.63           3.66
tt      100 ns                 -17.33           -19.40           2.08
ss      settled edges          -21.10           -21.10           0
ss      1.5 ns                 -14.69           -22.21           7.52
ss      12 ns                  -16.58           -21.85           5.27
======  =====================  ===============  ===============  =========

Figures are tplh - tphl in ps. No pulse that the bench can afford makes the two launches agree:
the whole chain at 100 ns would take about thirteen times the run, and the launches would still be
2 ps apart at tt. The bench keeps 1.5 ns, which leaves 772 ps at the output of the shrinking
launch at ss. B low and C high is worse: there the node between C's pfet and the A and B pfets is
held low only through B's pfet and settles as slowly, and the launches are 7.43 ps apart at tt and
10.98 ps at ss for a 1.5 ns pulse, against 5.52 and 7.52 ps with B high and C low.

The second cause is the Liberty's pin capacitance. The characteriser takes rise and fall
capacitance from the input charge over a whole 12 ns window, which counts all the charge that the
inner nodes' swing draws through the gate, also after the driving edge has crossed 50%. The load
that a driver's delay sees is smaller. Matching the delay of the third stage into a capacitor to
its delay into a real fourth stage gives:

======  ==================  ==================  ==================================
corner  rising load         falling load        Liberty rise, fall capacitance
======  ==================  ==================  ==================================
tt      3.37 fF             3.15 fF             3.88, 3.85 fF
ss      3.31 fF             3.06 fF             3.78, 3.75 fF
======  ==================  ==================  ==================================

At the settled chain's own slews the Liberty tables give tplh - tphl of -21.55 ps at tt with the
pin capacitances, against -19.04 ps simulated (ss: -23.83 against -21.10 ps). The overstated
falling load also slows the Liberty's falling transitions, from which the bench takes the next
stage's slew, so the bench's Liberty mean is -23.20 ps at tt.

The third and fourth causes are the characteriser's input edges. Each table copy is driven by a
straight ramp, and its input falls 12 ns after it rose, although the plan has every measured edge
start from settled inputs. The study drives single copies by straight ramps of the chain's own 20%
to 80% times into the delay-equivalent loads (ps):

======  ==================  ==================  =====================  ==========  ==========
corner  ramp tplh, settled  ramp tphl, settled  ramp tphl, 12 ns on    chain tplh  chain tphl
======  ==================  ==================  =====================  ==========  ==========
tt      130.51              153.13              149.99                 134.21      153.26
ss      168.27              193.64              189.00                 172.89      193.99
======  ==================  ==================  =====================  ==========  ==========

A straight ramp makes the rising delay 3.7 ps (tt) and 4.6 ps (ss) shorter than the edge of a
driving stage with the same 20% to 80% time, and the unsettled window makes the falling delay
3.1 and 4.6 ps shorter. At the delay-equivalent loads the two nearly cancel, and the present tables
come within 0.24 ps (tt) and 0.50 ps (ss) of the settled chain there. Settling the falling window
alone would move them 3.6 and 4.3 ps away.

The characteriser's three causes must therefore be fixed together: rise and fall capacitance that
match a driver's delay, input edges shaped by a driving gate, and settled falling windows. The
cell's cause needs a mirror stack without a node that floats on the output side of an off device.
With the Liberty true to settled edges, the high launch would still read about 5 ps (tt) and 6 ps
(ss) off because of the cell.
