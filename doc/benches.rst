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
