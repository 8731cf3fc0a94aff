Characterisation
================

Every drawn logic cell and latch is characterised by ``javot.characterize`` on the netlist that
``signoff extract`` writes (Magic, wiring capacitance, no resistance), with the kit's combined
models. Each corner is one ngspice batch session in its own folder under ``build/characterize/``,
with one thread, and the two CI corners run side by side.

Method
------

A session loads two circuits in turn.

- The probe circuit drives each arc at the slowest input slew into 0.1 pF and 0.2 pF, and one
  jv_inv_1 input through a ramp. From the two output transitions the load that reaches the 1.5 ns
  maximum transition is found by linear interpolation, the least over the cell's arcs and edges.
  The input charge of jv_inv_1 over its swing gives the lightest load.
- The table circuit holds one independent copy of the cell for every arc, input slew and load, each
  with its own supply, input source and load capacitor, so that a 7 x 7 table is one transient. It
  also holds a copy for every input state, whose supply current at the operating point is the
  leakage of that state.

Each copy's input rises at 0.5 ns and falls 12 ns later, as a straight ramp whose 20% to 80% time
is the table's slew. Delays are taken at 50% and transitions from 20% to 80%, as in the kit's
libraries. Internal energy is the supply charge in each 12 ns window times vdd, less the standing
current of the new state, and less the load's C V\ :sup:`2` on the rising edge, so that rise plus
fall is the energy beyond the load's. Pin capacitance is the input charge over the swing of the
copy at 53 ps and the lightest load.

===================  =================================================================
item                 value
===================  =================================================================
slew index           0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5 ns
load index           7 points, geometric, from one jv_inv_1 input to the 1.5 ns load
arcs                 every input and side state that the function allows; with more
                     than one side state, one arc per state with ``when`` and a
                     default arc holding the slowest entries
leakage              every input state, and the mean as ``cell_leakage_power``
simulator options    KLU, gear, reltol 1e-3, trtol 0.15, chgtol 1e-16
longest step         0.1 ns in the logic table transient, 50 ps in the latch circuits
===================  =================================================================

Raising the logic transient's longest step from 10 ps to 0.1 ns (the views of commit 3e7fae0
against those before it, both corners written on this machine) moved delays by at most 0.03 ps and
transitions by at most 0.35 ps, but internal energies by up to 1.4e-4 pJ (1.7%, jv_inv_1 rising at
1.5 ns slew into the heaviest load) and by up to 8e-6 pJ where the energy is near zero (jv_nand2_1
falling, where the entry moved by a third). An internal energy below about 1e-5 pJ is a difference
of large supply and load terms and carries no more than its sign. Two builds on this machine give
the same file to the last digit, which is what the ``rebuilt`` check of ``signoff run`` holds to
1%.

Latches
-------

A latch (jv_dice_1) is characterised in the same session, after the logic cells, in three more
circuits.

- The latch table circuit holds a copy for every slew and load of two arcs. The data arc runs with
  the enable tied high, D rising and 8.5 ns later falling. The enable arc sets the copy low, raises
  D, then raises the enable, drops it, lowers D and raises the enable again, so Q rises on the first
  measured enable edge and falls on the second. Each supply integral covers the 4 ns after a
  measured edge, and the enable's fall capacitance comes from the 4 ns after its own fall. The
  transient's longest step is 50 ps.
- The latch's leakage copies, every input state with each level it can hold, sit in a small circuit
  of their own: one operating point, with a ``.nodeset`` on the labelled storage nets for the
  stored level. In the large table circuit the solver may step its sources up from zero, which
  drops the nodeset, and a transient that writes the level first still carries the slow charging
  of the write stacks' inner nodes 20 ns later (3.8 nW against 0.51 nW settled, D high and Q low
  at tt). The characteriser stops if a copy's Q is not at its stored level.
- The constraint circuit holds a copy for setup and for hold of each D edge at every enable and
  data slew, and one for the enable's pulse width storing either level. Each copy's time is a
  parameter. The session first runs every copy at both ends of its bracket and then halves the
  brackets a fixed number of times, one transient per halving. A setup or pulse copy passes when Q
  holds the new level 4.5 ns after the enable edge; a hold copy passes only when Q never crosses
  half its swing, the rule signoff's arcs check applies to an output that should stand. The
  characteriser stops unless each copy passed at the passing end and failed at the failing end.

===================  =================================================================
item                 value
===================  =================================================================
delay, slew, energy  7 x 7 over the same slew index and the cell's own load axis
setup and hold       2 x 2 over enable slew and data slew, 0.01 and 1.5 ns; the data
                     edge at its 50% point against the enable's falling 50% point
bracket              -1.5 to 1.5 ns for setup and hold, 0 to 2.5 ns for the pulse,
                     9 halvings (6 ps and 5 ps)
pulse width          high pulse, 50% to 50%, the worse of storing 1 and storing 0 and
                     never shorter than its own edges (slew / 0.6)
leakage              every input state with each level it can hold, six in all
===================  =================================================================

The Liberty cell has a ``latch`` group (enable GATE, data_in D), a combinational positive unate
arc from D and a ``rising_edge`` arc from GATE to Q, ``setup_falling`` and ``hold_falling``
timing on D and ``min_pulse_width`` on GATE.

One figure is cross-checked outside the session by a study script,
``PYTHONPATH=. python3 study/latch_setup.py [--corner ss --liberty lib/javot__ss_025C_1v80.lib]``:
a plain transient deck of one jv_dice_1 with a 2 fF load, D rising against GATE falling at the
fastest slews, led by the Liberty's setup plus and minus 15 ps. It exits non-zero unless Q captures
at the longer lead and misses at the shorter. At tt (setup 0.123 ns) and ss (0.193 ns) it captures
and misses as stated.

The Verilog models take each ``specify`` delay from the committed tt Liberty at the FO4 point: a
load of four times the related input's capacitance, and an input slew that settles to the cell's
own output transition at that load. A latch's model holds its level in a register that follows D
while GATE is high, with the GATE path written as ``(posedge GATE => (Q +: D))``.

A well tap has no logic or arc. In place of both, ``benches/tap.sp`` shows that jv_tap_1 carries
no current between the rails, and ``signoff run`` judges it as the row ``tap_current``. The fillers
have no devices, and ``benches/fill.sp`` stands in for them in the same way (rows
``fill_1_current`` and ``fill_2_current``).
