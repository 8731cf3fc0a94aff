Benches
=======

The benches are run by ``signoff run`` on the extracted netlists at tt and ss, and each printed
figure is judged against its row in ``signoff/javot.limits.toml`` or ``signoff/javot.toml``.

Balance
-------

The balance bench holds an FO4 chain for every arc of the three central logic cells (jv_inv_1,
jv_nand2_1 and jv_maj3_1): a launch source, a shaping stage that also drives three more copies, a
driver that also drives three more copies, the cell under test, and four first-level loads. Each
first-level load drives a capacitor of four input capacitances of the pin that it is driven on,
from the committed tt Liberty, in place of four more copies. Its deck, ``benches/balance.sp``, is
written by ``python3 -m benches.balance deck`` and committed. signoff runs the deck at tt, at ss
and in the 30 mismatch samples at tt, and ``python3 -m benches.balance post`` prints each arc's
tplh, tphl and skew, each cell's worst skew (``CELL_skew_pct``), and jv_inv_1's delays and
transitions against the corner's committed Liberty (``jv_inv_1_liberty_error_pct``).

The central cells' deck also runs the 30 mismatch samples at tt, so it holds the three central
logic cells only. Balance rows of the cells drawn later go on a second deck that runs at tt and ss
without samples, so that the samples' cost does not grow with the library.

Second-level loads and the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The capacitors stand for 144 of the 261 instances that the deck held at commit f070096. One deck
serves both corners, so at ss the tt capacitances are about 2% high. The sizing study keeps real
copies and tabulates both loads side by side (the sizing note).

The kit draws each device's mismatch in netlist order. The deck therefore lists every arc's
measured path (shaping stage and its loads, driver, side copies, cell under test, first-level
loads) ahead of every second-level load, so that a change to the loads re-draws no measured
device. Introducing that order re-drew the samples once, with no change of circuit.

The rising edge is launched at 0.2 ns and the falling one at 2.2 ns, and the run stops at 3.7 ns,
0.2 ns past the last measured crossing at ss. The 2 ns between the two launches stays, because
jv_maj3_1's floating mirror node keeps the charge that the rising edge coupled onto it. A gap of
1.3 ns moved jv_maj3_1's arcs by up to 0.35 points at ss, and 1.0 ns by up to 0.63. Moving the
launch from 0.5 to 0.2 ns and the stop from 4.5 to 3.7 ns changed no skew in its third decimal.

Nominal skews, worst arc per cell, from ``signoff sim signoff/javot.toml balance`` at each commit:

==========  ======  =======================  ===================  ========================
cell        corner  f070096, 16 copies       ae26ec9, capacitors  2c91430, shorter window
==========  ======  =======================  ===================  ========================
jv_inv_1    tt      0.623%                   0.535%               0.535%
jv_nand2_1  tt      4.170%                   4.218%               4.218%
jv_maj3_1   tt      4.176%                   4.176%               4.176%
jv_inv_1    ss      1.211%                   1.325%               1.325%
jv_nand2_1  ss      2.788%                   2.726%               2.726%
jv_maj3_1   ss      3.071%                   3.071%               3.071%
==========  ======  =======================  ===================  ========================

No arc moved by more than 0.114 points (jv_inv_1 at ss). The jv_maj3_1 arcs moved by less than
0.001, because the output stage isolates the input from the load. The window's figures at
2c91430 come from one ngspice run of the composed deck at each corner, the others from
``signoff sim``.

The mismatch samples at tt, as the stretch rows report them:

====================================  ===================  ===================  ===================
deck                                  jv_inv_1             jv_nand2_1           jv_maj3_1
====================================  ===================  ===================  ===================
f070096                               8 over 10%, 16.6%    17 over 10%, 23.1%   24 over 10%, 21.3%
2b26045, measured paths first         6 over 10%, 19.4%    16 over 10%, 24.7%   23 over 10%, 21.1%
ae26ec9, capacitors                   6 over 10%, 19.3%    16 over 10%, 24.6%   23 over 10%, 21.1%
2c91430, shorter window               6 over 10%, 19.3%    16 over 10%, 24.6%   23 over 10%, 21.1%
====================================  ===================  ===================  ===================

The second row is a new draw of the samples, not a change of the cells. Between the second and
third rows, the same samples moved each arc by at most 0.119 points (jv_inv_1, sample 3), 0.076
(jv_nand2_1 A) and 0.053 (jv_nand2_1 B), and jv_maj3_1's arcs by at most 0.002. The nominal runs
moved the same arcs by 0.088 to 0.114, 0.044 to 0.062 and 0.042 to 0.048, so the samples move by
about as much as the nominal runs, and in 64 of the 270 sample arcs by a little more than the tt
nominal run.

Time
~~~~

The deck holds about 1,070 kit transistors, 88% of them in the six jv_maj3_1 arcs, and runs about
740 time points at the 5 ps step. One run alone on one core took 37 s while other work ran on the
machine, of which 30 s were the transient and 7 s setting up the kit's models. The 32 runs are then
about 590 s on two cores. In ``make test`` they took from 243 s to 657 s (below), against the plan's
6 minutes, because the same run took from 18 s to 43 s with the load on the machine's other cores.

- A 7.5 ps step saves 14% of the transient and moves jv_inv_1 by 0.08 points. A 10 ps step saves
  37% and moves it by 0.18, on top of the capacitors' 0.09 to 0.11.
- Gear integration at 5 ps takes as long and moves jv_inv_1 by 0.06 points, and at 10 ps by 0.33.
- The step, not the error control, sets every time point: ``trtol=1`` changes no figure.
- Device bypass moved the skews and took as long, and saving only the measured vectors took as
  long (earlier trials).

The balance share of the spec check of ``signoff run``, on a clean clone with ``taskset -c 0,1``
(run times summed over the bench's runs and halved):

=====================================================  ==================
run                                                    balance share
=====================================================  ==================
commit f070096, 16 copies per arc, 4.5 ns              about 980 s of 1222 s
commit 2c91430, capacitors, 3.7 ns                     657 s, other work on the other cores
commit 3c57911, the same deck                          455 s
commit c544f51, the same deck, machine otherwise idle  280 s
commit 8397432, the same deck, machine otherwise idle  243 s
commit 1dd5210, the same deck, machine otherwise idle  299 s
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

The sum was checked once by hand for the jv_inv_1 ring at tt, from the committed Liberty of commit
7b7a58d read as text, with the bilinear interpolation written out (loads in fF, slews and delays in
ps; the load axis starts at 1.278 fF, so stage 6's 1.903 fF load into the NAND's A pin lies inside
the table):

=====  ==========  =======  =====  ============  ============  ==========================  =======
stage  edge out    slew in  load   slew index    load index    table corners               delay
=====  ==========  =======  =====  ============  ============  ==========================  =======
NAND   fall        20.91    5.157  10, 23        2.740, 5.872  46.83 74.26 50.75 78.41     71.43
inv 1  rise        75.18    2.557  53, 122       1.278, 3.009  33.88 43.88 47.71 63.70     47.14
inv 2  fall        35.07    2.557  23, 53        1.278, 3.009  25.98 35.54 35.60 46.21     37.22
inv 3  rise        25.49    2.557  23, 53        1.278, 3.009  23.60 31.74 33.88 43.88     30.58
inv 4  fall        25.22    2.557  23, 53        1.278, 3.009  25.98 35.54 35.60 46.21     33.81
inv 5  rise        24.43    2.557  23, 53        1.278, 3.009  23.60 31.74 33.88 43.88     30.17
inv 6  fall        25.05    1.903  23, 53        1.278, 3.009  25.98 35.54 35.60 46.21     30.11
NAND   rise        20.09    5.157  10, 23        2.740, 5.872  38.66 61.42 43.35 66.27     59.96
inv 1  fall        68.72    2.557  53, 122       1.278, 3.009  35.60 46.21 49.14 65.45     47.48
inv 2  rise        30.70    2.557  23, 53        1.278, 3.009  23.60 31.74 33.88 43.88     32.61
inv 3  fall        26.09    2.557  23, 53        1.278, 3.009  25.98 35.54 35.60 46.21     34.11
inv 4  rise        24.52    2.557  23, 53        1.278, 3.009  23.60 31.74 33.88 43.88     30.21
inv 5  fall        25.06    2.557  23, 53        1.278, 3.009  25.98 35.54 35.60 46.21     33.76
inv 6  rise        24.41    1.903  23, 53        1.278, 3.009  23.60 31.74 33.88 43.88     27.05
=====  ==========  =======  =====  ============  ============  ==========================  =======

The delays add up to 545.66 ps, and the bench's sum is 545.658 ps.

From ``signoff sim signoff/javot.toml ring`` at each corner at commit 7b7a58d, on the extracted
netlists:

=======  ======  =========  =============  ==========  ========
ring     corner  period ps  Liberty sum    error       duty
=======  ======  =========  =============  ==========  ========
inv      tt      555.6      545.7          1.82%       51.27%
nand2    tt      714.9      694.7          2.91%       50.96%
maj3     tt      2495.7     2546.3         1.99%       49.80%
inv      ss      715.1      700.5          2.08%       51.94%
nand2    ss      920.5      887.8          3.68%       51.42%
maj3     ss      3194.7     3243.9         1.52%       50.01%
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
moved them by +1.0 and -0.2 ps.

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
of commit 7b7a58d read as text with the bilinear interpolation written out (slews and delays in ps,
loads in fF). Every stage drives one jv_inv_1 input, 2.557 fF on both edges. Stage 0 is the shaping
stage, whose delay is not counted. From stage 6 on the delays repeat to 0.001 ps.

=====  ========  =======  =====  ==========  ============  ===========================  ======
stage  edge out  slew in  load   slew index  load index    table corners                delay
=====  ========  =======  =====  ==========  ============  ===========================  ======
0      rise      60.00    2.557  53, 122     1.278, 3.009  33.88 43.88 47.71 63.70      43.122
0      fall      60.00    2.557  53, 122     1.278, 3.009  35.60 46.21 49.14 65.45      45.237
1      rise      28.88    2.557  23, 53      1.278, 3.009  23.60 31.74 33.88 43.88      31.900
1      fall      31.45    2.557  23, 53      1.278, 3.009  25.98 35.54 35.60 46.21      35.971
2      rise      25.10    2.557  23, 53      1.278, 3.009  23.60 31.74 33.88 43.88      30.430
2      fall      25.79    2.557  23, 53      1.278, 3.009  25.98 35.54 35.60 46.21      34.009
3      rise      24.49    2.557  23, 53      1.278, 3.009  23.60 31.74 33.88 43.88      30.193
3      fall      25.16    2.557  23, 53      1.278, 3.009  25.98 35.54 35.60 46.21      33.792
4      rise      24.42    2.557  23, 53      1.278, 3.009  23.60 31.74 33.88 43.88      30.167
4      fall      25.06    2.557  23, 53      1.278, 3.009  25.98 35.54 35.60 46.21      33.757
5      rise      24.41    2.557  23, 53      1.278, 3.009  23.60 31.74 33.88 43.88      30.163
5      fall      25.05    2.557  23, 53      1.278, 3.009  25.98 35.54 35.60 46.21      33.753
6-31   rise      24.41    2.557  23, 53      1.278, 3.009  23.60 31.74 33.88 43.88      30.163
6-31   fall      25.04    2.557  23, 53      1.278, 3.009  25.98 35.54 35.60 46.21      33.752
=====  ========  =======  =====  ==========  ============  ===========================  ======

Stages 1 to 5 give tplh - tphl of -4.072, -3.579, -3.598, -3.590 and -3.590 ps, and stages 6 to 31
give -3.590 ps each, a mean of -3.605 ps. The bench's Liberty mean is -3.605 ps.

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

From ``signoff sim signoff/javot.toml chain -j 2`` with ``taskset -c 0,1`` at commit 6e831b2, on
the extracted netlists, in ps:

=====  ======  ===========  ==========  =======  ======  ============  =============
chain  corner  high launch  low launch  Liberty  error   output, high  output, low
=====  ======  ===========  ==========  =======  ======  ============  =============
inv    tt      -3.194       -3.193      -3.605   0.412   1503.3        1496.7
nand2  tt      -3.522       -3.523      -4.275   0.753   1500.5        1499.6
maj3   tt      -13.439      -20.130     -23.073  9.634   1936.1        849.9
inv    ss      -3.385       -3.384      -4.442   1.058   1503.0        1496.9
nand2  ss      -4.916       -4.913      -6.470   1.557   1498.2        1502.0
maj3   ss      -13.645      -22.574     -25.735  12.090  1942.2        772.0
=====  ======  ===========  ==========  =======  ======  ============  =============

Both corners ran side by side in 67 s. Each run is 1,720 time points of about 1,270 kit transistors.
The time step is held at 5 ps: at 2 ps the jv_inv_1 chain moved by 0.12 ps, and at 8 ps by a
further 0.21 ps. The same figures came out of earlier trials with a stand-in tie cell written into
the deck, to the third decimal but for the Liberty column, which the lower load axis of commit
7b7a58d moved by up to 0.17 ps.

The fault liberty_inv_rise adds 10 ps to every entry of jv_inv_1's cell_rise table in the committed
tt Liberty. The bench reads that file itself and nothing it runs is built from it, so the fault has
no build step. In ``signoff run signoff/javot.toml --only faults`` with ``taskset -c 6,7`` and the
stand-in tie in the deck, on the Liberty before commit 7b7a58d, it was caught by spec:chain_inv at
9.631 ps (tt), the Liberty mean having moved from -3.563 to +6.437 ps.

In ``make test`` of a clean clone of commit 3c57911 with ``taskset -c 0,1``, the chain's two runs
in the spec check took 146 s together (73 s of the two cores), and the fault's copy ran the bench
again at tt and ss in 141 s of one core, while the faults check ran its other faults on the other.
The bench and its fault take about 2.4 minutes of the two cores, within the plan's 4. There the
fault was caught by spec:chain_inv at 9.589 ps (tt), against 0.412 ps without it.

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

At the settled chain's own slews the Liberty tables of commit 2c91430 give tplh - tphl of -21.55 ps
at tt with the pin capacitances, against -19.04 ps simulated (ss: -23.83 against -21.10 ps). The
overstated falling load also slows the Liberty's falling transitions, from which the bench takes
the next stage's slew, so the bench's Liberty mean is -23.07 ps at tt.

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

Latch energy
------------

The latch energy bench re-simulates jv_dice_1's internal energy at points of the committed Liberty
at each corner. ``python3 -m benches.latch_energy`` is a command bench: it reads the corner's
Liberty, writes a deck of one copy for each point into its run folder, with the netlist and model
header that signoff gives, and runs it in one ngspice batch run.

=====  ====================================================================================
arc    copy
=====  ====================================================================================
D      GATE tied high; D rises at 3 ns and falls at 37 ns
GATE   GATE falls at 1 ns with D low, D rises at 2 ns, GATE rises at 3 ns (Q rises), falls at
       33 ns, D falls at 35 ns, GATE rises at 37 ns (Q falls)
=====  ====================================================================================

The measured edges are straight ramps whose 20% to 80% time is the table's slew, and the load is a
capacitor of the table's load index. Each arc is taken at the heaviest load with the fastest slew
and the three slowest, and at the lightest load with the slowest slew. Each window is 30 ns long
and its supply charge is a ``meas integ`` of the supply current at a 5 ps longest step. The
standing current is read 0.1 ns before the window ends and taken off the whole window. The bench
stops if that current moved by more than 2 pA over the 2 ns before, if Q ends a window more than
1% of vdd off its rail, or if a measured input slew is off its table's by more than 1%.

The rise plus fall internal energy is the energy of both windows less the load's C V\ :sup:`2`,
and the bench prints each point's simulated and Liberty figure, their difference as a share of the
simulated one, and the worst as ``error_pct``. The row ``latch_energy_liberty`` holds it to 5%,
the specification's bound for a Liberty that re-simulates.

The method was checked against a hand figure on a stand-in latch
(``tests/cases/latch_energy_standin.spice``), whose only internal energy is 10 fF charged to 1.8 V
on each rise and which leaks 1 nA: every point comes within 1% of 32.4 fJ. On the extracted
jv_dice_1 at tt, a run at a 1 ps longest step moved no point by more than 0.03% from the 5 ps run.
At 2 ps the same deck stops with "timestep too small" at the enable copies' shared closing edge, so
the step stays at 5 ps.

From ``signoff sim signoff/javot.toml latch_energy`` at each corner, on the Liberty written with
20 ns latch windows, rise plus fall in pJ:

======  ===================  =========  =========  =========  =========
corner  arc, load            slew (ns)  simulated  Liberty    error
======  ===================  =========  =========  =========  =========
tt      D, heaviest          0.01       0.18264    0.18251    0.07%
tt      D, heaviest          0.282      0.19590    0.19588    0.01%
tt      D, heaviest          0.651      0.23005    0.23007    0.01%
tt      D, heaviest          1.5        0.30530    0.30530    0.00%
tt      D, lightest          1.5        0.30726    0.30726    0.00%
tt      GATE, heaviest       0.01       0.20666    0.20646    0.10%
tt      GATE, heaviest       0.282      0.20559    0.20551    0.04%
tt      GATE, heaviest       0.651      0.20666    0.20671    0.02%
tt      GATE, heaviest       1.5        0.21044    0.21051    0.03%
tt      GATE, lightest       1.5        0.20982    0.20990    0.04%
ss      D, heaviest          0.01       0.19763    0.19733    0.16%
ss      D, heaviest          0.282      0.20457    0.20435    0.11%
ss      D, heaviest          0.651      0.22937    0.22940    0.01%
ss      D, heaviest          1.5        0.29063    0.29063    0.00%
ss      D, lightest          1.5        0.29073    0.29074    0.00%
ss      GATE, heaviest       0.01       0.22109    0.22082    0.12%
ss      GATE, heaviest       0.282      0.21976    0.21954    0.10%
ss      GATE, heaviest       0.651      0.21986    0.21998    0.05%
ss      GATE, heaviest       1.5        0.22092    0.22104    0.05%
ss      GATE, lightest       1.5        0.22008    0.22020    0.06%
======  ===================  =========  =========  =========  =========

A run takes 19 s (tt) and 20 s (ss) of one core, and both corners side by side took 25 s with
``taskset -c 4,5`` while other work ran on two more cores.
