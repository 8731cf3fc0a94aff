Benches
=======

The benches are run by ``signoff run`` on the extracted netlists at tt and ss, and each printed
figure is judged against its row in ``signoff/javot.limits.toml`` or ``signoff/javot.toml``.

Balance
-------

The balance bench holds an FO4 chain for every arc of the three central logic cells (jv_inv_1,
jv_nand2_1 and jv_maj3_1): a launch source, a shaping stage, a driver that also drives three more
copies, the cell under test, and four loads that are each loaded by four more. Its deck,
``benches/balance.sp``, is written by ``python3 -m benches.balance deck`` and committed. The
bench prints each arc's tplh, tphl and skew, each cell's worst skew
(``CELL_skew_pct``), and jv_inv_1's delays and transitions against the corner's committed
Liberty (``jv_inv_1_liberty_error_pct``).

signoff runs the bench as a command, ``python3 -m benches.balance run``, once for each corner and
mismatch sample. The command writes a deck of signoff's header (models, corner, seed and
mismatch switch), signoff's netlist of jv_inv_1, the extracted netlists of jv_nand2_1 and
jv_maj3_1 from ``build/extracted/`` and the body of the committed deck, and runs it in ngspice's
``hsa`` compatibility mode. The chains hold about 2,400 kit transistors, which ngspice sets up in
about 6 s in that mode and in about 125 s without it, and signoff runs a plain deck without it.
The figures are the same in both modes: the nominal tt run and the 30 mismatch samples of the
deck and of the command gave the same values to the last printed digit.

==================================  ==============  ================
run of the tt nominal deck          plain deck (s)  command (s)
==================================  ==============  ================
alone on one core                   159             41
eight runs side by side             201             72
==================================  ==============  ================

The central cells' deck also runs the 30 mismatch samples at tt, so it holds the three central
logic cells only. Balance rows of the cells drawn later go on a second deck that runs at tt and ss
without samples, so that the samples' cost does not grow with the library.

The time step stays at 5 ps and the window at 4.5 ns. A 10 ps step moved jv_inv_1's skew at tt
from 0.62% to 0.43%, and a window that ends at 3.3 ns cuts off jv_maj3_1's falling output.
