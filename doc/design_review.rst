Design review
=============

The plan was reviewed against the specification by readers who had no part in it. Each finding
below is a case that fails under the plan as first written, worked with small schematic ngspice
decks and the kit's files. The plan was fixed for each, and no limit of the specification was eased.
Rows of the form ``plan:...`` or ``javot:...`` are open items in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - An nfet_01v8 of W = 0.36 um at L = 0.15 um has no model bin, so ngspice stops at model
       lookup and every bench of such a cell crashes.
     - critical
     - Every finger is at least 0.42 um (``device.min_width``), stricter than the specification.
     - Template check case with a 0.41 um finger fails. The model-lookup deck itself is not written.
   * - 2
     - One implant profile for all cells leaves the tap with p+ over its n tap, so no well tie is
       extracted.
     - critical
     - One implant profile per kind of cell. The tap keeps the logic implant in a band at each rail.
     - Template check case of a tap drawn to the logic profile fails. ``signoff run`` abutment of
       jv_tap_1 with every row cell in every flip passes. The routed shuttle block passes LVS in
       ``signoff run`` (check routed), which compares each transistor's body with the taps in place.
   * - 3
     - The 2.38 um row leaves 1.315 um for one n and one p finger, so balanced cells grow past the
       kit's widths.
     - serious
     - Margins in the rule table, fold plan and site count per cell in the template note. jv_nand2_1
       keeps the inverter's ratio at half drive and stays at three sites.
     - Template check case with diffusion 0.23 um from the edge fails. Abutment of two flipped rows
       passes in ``signoff run``.
   * - 4
     - The ring width with equal rise and fall times (Wp = 1.34 um) gives an FO4 delay skew of 13%
       at tt and 16% at ss.
     - serious
     - The library inverter is sized for equal FO4 delay on its extracted layout (Wp = 2 x 0.6 um).
       The sizing study records both widths.
     - ``make study`` (sizing note): on the extracted layout the ring balances at 0.69 um per
       finger at tt and 0.65 um at ss, and the FO4 chain at 0.59 and 0.63 um. The failing case did
       not reproduce there: at 0.7 um the FO4 skew is -5.5% at tt and -3.1% at ss. The balance
       bench in ``signoff run`` gives jv_inv_1 0.5% at tt and 1.3% at ss, and jv_nand2_1 4.2% and
       2.7%.
   * - 5
     - Halving a folded pfet leaves a 0.335 um finger with no model, so the fault copy crashes.
     - serious
     - The patch removes one of the two 0.6 um pfet fingers of jv_inv_1, in layout and schematic.
     - ``[[fault]]`` inv_half_pfet in ``signoff run``: caught by spec:balance_inv at 14.1% (tt) and
       11.9% (ss), a figure and not an error.
   * - 6
     - GDS is not committed, so a fault patch on a layout script leaves the old GDS in the copy.
     - serious
     - Each ``[[fault]]`` has a ``build`` step that remakes what its patch touches.
     - inv_half_pfet's build step is ``make extract``, which redraws and re-extracts the patched
       cell in the fault's copy. dice_d_gate_swap and dice_cut_coupling are layout patches rebuilt
       by ``make gds``, and ``signoff run --only faults`` shows both caught by lvs. The other faults
       are ``plan:fault:*``.
   * - 7
     - A current source on a misspelt or merged net makes a floating node, and the injection lands
       nowhere.
     - serious
     - The upset bench reads labelled storage nets from the extracted netlist and fails on a
       missing one, and checks its bisection bracket.
     - jv_dice_1 labels its storage nets S0, S1, S2 and S3 in the top cell, and
       ``javot.storage.nets`` reads them from an extracted netlist; ``tests/test_storage.py``
       fails it on a missing, misspelt or other cell's net. The latch characteriser holds its
       leakage copies by a nodeset on the same nets, so it stops on a missing label too. It
       checks each constraint bracket, and ``tests/test_latch.py`` fails it on a bracket that
       misses at either end. The bench itself: ``plan:bench:upset``.
   * - 8
     - Seven ring stages plus a separate enable NAND make eight inversions, and the ring latches.
     - critical
     - The enable NAND is one of the seven stages.
     - ``tests/test_ring.py`` counts an odd number of inversions in each ring and refuses a ring of
       eight, and the ring bench in ``signoff run`` oscillates at tt and ss (the bench note).
   * - 9
     - A ring enabled from t = 0 can sit at its DC point, and failed crossings near the lowest
       supply void the figures sharing a deck.
     - serious
     - The enable rises after t = 0. The supply sweep is a bench of its own with windows scaled
       from the previous period.
     - Both benches raise the enable at 0.2 ns. ``benches.vmin`` is its own bench, and
       ``tests/test_vmin.py`` fails a ring that does not swing at the top of the sweep, one that
       still swings at the floor, and one that keeps moving past its longest window. The enable
       held high from t = 0 itself is not run as a case.
   * - 10
     - In an inverting chain the width changes alternate in sign and cancel, so a 10 ps Liberty
       error moves the figure by 0.3 ps.
     - serious
     - Every stage output is probed, and each stage's change is signed by the polarity of its own
       output pulse (third review, case 5).
     - The chain bench (``benches.chain``), with ``tests/test_chain.py`` on chains of known stage
       delays. ``[[fault]]`` liberty_inv_rise adds 10 ps to jv_inv_1's tt rise delays and is
       caught by spec:chain_inv (the bench note).
   * - 11
     - jv_maj3_1's delay depends on the side state, and an arc without ``when`` misses the chain
       bound by 5 to 26 ps.
     - serious
     - An arc per side state with a ``when`` condition, and case analysis in the lookup.
     - ``javot.characterize`` writes an arc per side state with ``when`` and a default arc with the
       slowest entries, and ``tests/test_liberty.py`` reads them back from a written library. The
       committed jv_maj3_1 Liberty has both side states of each of A, B and C at tt and ss, and
       ``signoff run`` check arcs re-simulates them. The chain bench takes the ``when`` arc of B high
       and C low for its jv_maj3_1 chain, and ``tests/test_chain.py`` holds a library whose default
       arc differs from it. The chain bench's jv_maj3_1 row misses its 2 ps bound for other causes,
       listed in the bench note and in ``signoff/pending``.
   * - 12
     - Writers that put views straight into the committed paths make ``rebuilt`` compare a file
       with itself.
     - critical
     - Writers output to ``build/views/``. ``make views`` copies them and CI never runs it.
     - ``signoff run`` rebuilt pairs every committed LEF, Liberty and Verilog file with its built
       twin. Moving one pin of jv_inv_1 without ``make views`` failed rebuilt on its LEF (one run,
       by hand).
   * - 13
     - ``tapcell -distance D`` gives a pitch of D only in the outer rows and 2D in the others.
     - serious
     - The rule table and the template note state the pattern that ``tapcell -distance 14`` gives
       (13.8 um in the first and last rows, 27.6 um offset by 13.8 um in the inner rows), and the
       limit is the 15 um from a diffusion to a tap of its own well.
     - ``javot.checks.taps`` on the routed block in ``make test``, which prints the measured
       pattern, and its unit case of one row with taps 27.6 um apart. The routed block passes
       DRC in ``signoff run`` (check routed), Magic's latch-up rules included.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The tap check compared a diffusion's distance to its nearest tap with the 28 um row pitch,
       so a pfet 20 um from the first tap of an outer row passed where the limit is 15 um.
     - serious
     - The rule table holds ``taps.max_diffusion_distance`` = 15 um apart from the pitch, and the
       tap check judges against it, with its unit case just past 15 um.
     - ``javot.checks.taps`` unit cases at 14.999 um (passes) and 15.000 um (fails), and the check
       on the routed block in ``make test``.

Third review
------------

A third reading of the plan, against the work orders for the steps after the central cells, found
more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A tolerance of 1% on every Liberty entry, applied to a faster characteriser, also binds the
       internal energy tables. A change of the logic time step alone moved one energy entry by 1.7%
       and entries near zero by a third, so no speed-up could meet it.
     - serious
     - Tolerance by kind of table: delays and transitions 1% or 1 ps, internal energy 2% or
       2e-4 pJ with entries under 1e-5 pJ by sign only, leakage and pin capacitance 1%,
       constraints one halving step. ``python3 -m study.liberty_change`` compares two libraries
       entry by entry on these terms, with unit cases just inside and past each tolerance.
     - The characterisation repair compared both CI corners with the views of commit 60fb805
       (the characterisation note). The worst change of each kind, as a share of its tolerance, is
       0.72 for internal energy (tt), 0.38 for transitions and 0.11 for delays (ss), 0.06 for pin
       capacitance, and 0 for setup, hold and pulse width.
   * - 2
     - Balance rows of the cells still to draw, added to the central cells' deck, would run in
       each of its 30 mismatch samples too and double the balance bench's 32 runs in CI.
     - serious
     - The central cells' deck holds jv_inv_1, jv_nand2_1 and jv_maj3_1 only. Balance rows of later
       cells go on a second deck at tt and ss without samples.
     - The second deck is written with the first cell that is not central. The central deck's
       share of ``signoff run`` on two cores was 243 s to 657 s in five timed runs (the bench note),
       and stays open as ``plan:budget:balance``.
   * - 3
     - A linear sweep in 10 mV steps from 1.8 V down to where the rings die is about 150 runs per ring
       and corner, 30 to 40 minutes per corner against the 5 minutes of the ring and supply benches.
     - critical
     - The sweep halves between 1.8 V and a floor checked to be dead, eight times to 6.6 mV, each run
       with a window of 20 periods at its own supply.
     - ``benches.vmin`` in ``signoff run``: about 20 runs per ring and corner (the bench note gives
       the time on two cores), and ``tests/test_vmin.py`` on a model ring whose lowest supply is
       known.
   * - 4
     - The lookup takes jv_maj3_1's default arc, which holds the slowest side state, so the maj3
       ring's lap reads 16% long.
     - serious
     - Each stage takes the ``when`` arc of the side state it ties, and the lookup fails where none
       matches.
     - ``tests/test_liberty.py`` and ``tests/test_ring.py`` on a library whose default and ``when``
       arcs differ; the maj3 ring's period is within 2.0% (tt) and 1.5% (ss) of its Liberty sum in
       the ring bench.
   * - 5
     - Signing each chain stage's width change by its position is right for one launch polarity
       only. With the other every stage keeps the opposite sign, so jv_inv_1 at tt reads +3.6 ps
       against a Liberty -3.6 ps, 7.2 ps off.
     - critical
     - Each stage's change is converted by the polarity of its own output pulse, and the bench runs
       both launch polarities and prints the worse.
     - ``tests/test_chain.py``: one chain read from a high and a low launch gives one mean, where
       signing by position gives opposite signs, and a non-inverting chain with tplh under tphl
       reads negative. In the chain bench at tt the two jv_inv_1 launches read -3.194 and
       -3.193 ps against a Liberty -3.605 ps, and the low launch's log signed by position reads
       +3.193 ps.
   * - 6
     - The jv_maj3_1 chain loses about 0.8 ns over 31 stages at ss in its shrinking polarity, so a
       1 ns launch pulse dies in the chain.
     - serious
     - The launch pulse is 1.5 ns wide, and a node that misses a crossing fails the bench.
     - In the chain bench at ss the low launch leaves 772 ps at the jv_maj3_1 chain's output.
       ``tests/test_chain.py`` fails a log with a missing or failed crossing.
   * - 7
     - The lookup takes jv_maj3_1's default arc, which holds the slowest side state, and misreads
       the maj3 chain by up to 9.2 ps.
     - serious
     - Each chain stage takes the ``when`` arc of its tied side state, and the lookup fails where
       none matches.
     - ``tests/test_chain.py`` on a library whose default and ``when`` arcs differ, and on one
       whose ``when`` arc of the tied state is missing.

Fourth review
-------------

A fourth reading, of the change that turns the balance bench's second-level loads into capacitors,
worked it through the decks that ``signoff run`` composes at tt and ss.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Capacitor loads alone bring a round of two runs on two cores to about 27 s, so the 16 rounds
       take 400 to 435 s against the plan's 6 minutes.
     - serious
     - The window shrinks as well. The rising launch moves to 0.2 ns and the run stops 1.5 ns after
       the falling launch. The 2 ns between the two launches stays, because jv_maj3_1's floating
       mirror node keeps charge from the rising edge and a 1.3 ns gap moved its skews by up to
       0.35 points. ``plan:budget:balance`` stays open until timed runs meet the budget with
       the machine under load as well.
     - The bench's share of ``signoff run`` on two cores, in the bench note.
   * - 2
     - The kit draws each device's mismatch in netlist order, so removing the second-level copies
       re-draws every later device's sample. In one sample at tt jv_nand2_1 moved from 10.02% to
       6.50% and a jv_maj3_1 arc from 0.80% to 13.00% with no change of circuit.
     - serious
     - The deck lists every arc's measured path ahead of every second-level load, in a commit of its
       own that is stated as a re-draw of the samples.
     - ``tests/test_balance.py`` requires every measured device ahead of every second-level load.
       Per-sample skews before and after the capacitors are in the bench note.
   * - 3
     - The sizing study builds its chains with the bench's writer at corners (sf, fs) and widths that
       have no committed Liberty, and lists the kit's cells, whose ss capacitance at 25 C and 1.8 V
       the kit does not ship. A writer that always takes capacitance from the committed Liberty stops
       ``make study``.
     - serious
     - The second-level load is an argument of the chain writer. The balance decks take capacitors
       and the study keeps real copies.
     - ``make study``, whose note tabulates the library cells' skews with copies and with capacitors
       at tt and ss.

Fifth review
------------

A fifth reading re-simulated the committed latch tables and read the notes against the extracted
cells.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - jv_dice_1's 4 ns energy windows ended before Q settled into heavy loads, so its energies
       read low and went negative.
     - serious
     - 20 ns latch windows, and a check that every window has settled.
     - Row ``latch_energy_liberty``.
   * - 2
     - The README claimed the whole latch hardened, though one gate-buffer strike writes D; the block
       note implied inverting chain outputs show per-stage width change.
     - minor
     - Both statements narrowed.
     - README, template and block notes.
