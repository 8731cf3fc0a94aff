Characterisation
================

Every drawn logic cell and latch is characterised by ``javot.characterize`` on the netlist that
``signoff extract`` writes (Magic, wiring capacitance, no resistance), with the kit's combined
models. Each corner is one ngspice batch session in its own folder under ``build/characterize/``,
with one thread, and the two CI corners run side by side.

Method
------

A session loads a short series of circuits in turn and frees each one before the next.

- The probe circuit drives each arc at the slowest input slew into 0.1 pF and 0.2 pF, and one
  jv_inv_1 input through a ramp. From the two output transitions the load that reaches the 1.5 ns
  maximum transition is found by linear interpolation, the least over the cell's arcs and edges.
  Half the input charge of jv_inv_1 over its swing gives the lightest load, so that every drawn
  cell's input (the least is jv_dice_1 GATE, 1.57 fF at tt) lies inside the tables, and the run
  stops if a characterised input pin is lighter than it.
- Each arc then gets a table circuit of its own. It holds one copy of the cell for each of the
  seven loads, each with its own supply, input source and load capacitor, and runs one transient
  for each of the seven input slews. Between transients the copies' input sources are given the
  next slew's waveform by ``alter``, so a 7 x 7 table is one circuit and seven transients.
- A leakage circuit holds a copy for every input state of every cell, whose supply current at
  the operating point is the leakage of that state.

Each copy's input rises at 0.5 ns and falls 12 ns later, as a straight ramp whose 20% to 80% time
is the table's slew. Delays are taken at 50% and transitions from 20% to 80%, as in the kit's
libraries. Internal energy is the supply charge in each 12 ns window times vdd, less the standing
current of the new state, and less the load's C V\ :sup:`2` on the rising edge, so that rise plus
fall is the energy beyond the load's. The standing current is read 0.2 ns before the window ends
and again 1 ns earlier, and the characteriser stops if the difference, taken over the whole window,
would move the energy by more than 1e-4 pJ: the window must end after the output has settled. Pin
capacitance is the input charge over the swing of the copy at 53 ps and the lightest load.

Supply and input charge are read from charge meters: a current-controlled source copies the
supply current of a copy into a 1 pF capacitor that starts at 0 V. A ``meas integ`` of the supply
current, which joins the gear method's currents by straight lines, lost a tenth of an internal
energy once the time steps were long (jv_inv_1 rising at 53 ps into 0.078 pF at tt: 0.0067 pJ
against 0.0076 pJ at 1 ps steps). The meter gave the 1 ps figure at 0.1 ns steps. Each edge of a
switching input also carries a point every 20 ps. The points are breakpoints, so a 2.5 ns ramp is
stepped finely while the quiet part of the window keeps its long step. Without them the
short-circuit charge of the slowest edge turned a near-zero energy over (jv_nand2_1 A falling at
1.5 ns into its third load at ss: +1.4e-5 pJ, against -4.0e-6 pJ at 1 ps steps).

Every table copy prints the capacitance of the load it is measured on and the 20% to 80% time of
its first input edge, and the characteriser stops if either is off its index (by 1e-4 and 1%).
A failed ``alter`` or a copy read from another copy's instance therefore ends the run rather than
shifting a table. An ``alter`` line takes no more than about 500 points, so waveforms are held to
480.

Each circuit includes the corner's section of the kit's model library written out as its
parameter and include lines, as signoff's own decks do. ngspice reads a ``.lib`` section several
times more slowly, and each later ``source`` in the session more slowly again.

===================  =================================================================
item                 value
===================  =================================================================
slew index           0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5 ns
load index           7 points, geometric, from half a jv_inv_1 input to the 1.5 ns load
arcs                 every input and side state that the function allows; with more
                     than one side state, one arc per state with ``when`` and a
                     default arc holding the slowest entries
leakage              every input state, and the mean as ``cell_leakage_power``
simulator options    KLU, gear, reltol 1e-3, trtol 0.15, chgtol 1e-16
longest step         0.1 ns in the logic tables, 20 ps in the latch tables, 50 ps in
                     the constraint circuits
input edges          a point every 20 ps
charge meters        1 pF, from 0 V
settled window       standing current read 0.2 ns and 1.2 ns before the window ends;
                     apart by at most 1e-4 pJ over the window
===================  =================================================================

Latches
-------

A latch (jv_dice_1) is characterised in the same session, after the logic cells.

- Each of its two arcs gets a table circuit like a logic arc's. The data arc runs with the enable
  tied high, D rising and 20 ns later falling. The enable arc sets the copy low, raises D, then
  raises the enable, drops it 20 ns later, lowers D and raises the enable again 40.5 ns after the
  first, so Q rises on the first measured enable edge and falls on the second. Each supply
  integral covers the 20 ns after a measured edge, and the enable's fall capacitance comes from
  the 20 ns after its own fall. Every latch copy at both corners passes the settled-window check
  with these windows. The transient's longest step is 20 ps, because at 50 ps the energy of D
  rising at 1.5 ns into the sixth load at ss was 2.6e-4 pJ off the 2 ps figure.
- The latch's leakage copies, every input state with each level it can hold, sit in the leakage
  circuit with a ``.nodeset`` on the labelled storage nets for the stored level. A transient that
  writes the level first still carries the slow charging of the write stacks' inner nodes 20 ns
  later (3.8 nW against 0.51 nW settled, D high and Q low at tt). The characteriser stops if a
  copy's Q is not at its stored level.
- The constraint copies, one for setup and for hold of each D edge at every enable and data slew,
  and one for the enable's pulse width storing either level, sit two to a circuit. Each copy's
  time is a parameter. Each circuit runs its copies at both ends of their brackets and then halves
  the brackets a fixed number of times, one transient per halving. A setup or pulse copy passes
  when Q holds the new level 4.5 ns after the enable edge; a hold copy passes only when Q never
  crosses half its swing, the rule signoff's arcs check applies to an output that should stand.
  The characteriser stops unless each copy passed at the passing end and failed at the failing
  end.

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

jv_tie_1 has no input, so the characteriser gives it one leakage copy and nothing else: no probe,
no load axis and no table. Its pins carry the constant functions ``"1"`` and ``"0"``, as the kit's
conb_1 does, and no ``max_capacitance``, because no arc gives a transition to limit. The leakage of
its one state is written as ``cell_leakage_power`` alone, since a ``when`` of no pins is no
condition. signoff's logic check reads HI and LO against both functions at tt and ss. Its arcs check
finds no arc of the cell to simulate, so the leakage is not simulated again there. The figure,
1.6e-7 nW at both corners, lies far under what the session resolves (abstol 1e-13 A, 1.8e-4 nW at
1.8 V), because every device of the cell sits with its drain at its source. The tie bench's
unloaded supply current, a second simulation, is at the same resolution (2.5e-5 pA at tt), and
the row ``tie_current`` holds it under 1 pA.

Run time
--------

Until commit 60fb805 a corner's session held one table circuit for all logic arcs and one for the
latch, and read the models by their ``.lib`` line. In ``make test`` of a clean clone with
``taskset -c 0,1`` both CI corners took 898 s at commit 60fb805 and 149 s at commit 622b5b3. A
rerun of the old tt session alone on one core took 1090 s (a run of the decks with a time stamp
before each circuit, on a machine with one other job). The decks of commit c76d021, whose latch
windows were 4 ns long, and the present ones were then run in the same way side by side, each on
a core of its own, twice. ``make liberty`` with ``taskset -c 0,1`` took 95 s before the latch
windows grew and 143 s after, each on a machine with other jobs.

=========================  ==================  ==================  ==================
part of the tt session     commit 60fb805 (s)  commit c76d021 (s)  now (s)
=========================  ==================  ==================  ==================
sources of the circuits    247                 included below      included below
probe                      24                  5.8, 9.9            8.1, 8.0
logic tables               254                 33.0, 36.6          34.9, 34.1
latch tables               289                 35.4, 25.7          59.0, 51.6
leakage                    1                   1.0, 1.0            1.5, 1.0
constraints                280                 39.1, 32.2          35.4, 31.7
whole session              1090                114, 105            139, 126
=========================  ==================  ==================  ==================

Each remedy was measured on its own before it was kept.

=============================================  ===================================================
remedy                                         measured
=============================================  ===================================================
``destroy all`` and ``remcirc`` between        no change: sourcing the model section alone took
circuits                                       7, 22 and 44 s as the first, second and third
                                               circuit, with both commands before the third
models written out in place of ``.lib``        the latch leakage circuit sourced in 2.2 s against
                                               13.7 s, and a second time in 3.7 s against 37.9 s,
                                               with the same currents to the last digit
one circuit for each cell and slew in place    the logic tables' transients took 57 s in 21
of one for all logic arcs                      circuits against 278 s in one; a copy's edges add
                                               time points at which every other copy is solved
several setup candidates in one transient      nine candidates in each of three transients took
in place of one halving per transient          19.8 s for one constraint, one copy halved nine
                                               times 3.3 s
constraint copies in each circuit              one: 71 s, two: 69 s, four: 82 s for all twenty
=============================================  ===================================================

Before the views were last rebuilt, every entry of both CI corners was compared with the committed
Liberty of commit c76d021 by ``python3 -m study.liberty_change``, with the tolerance of each kind
of table below. The worst change of each kind is given as a share of its tolerance. Only
jv_dice_1's internal energy moved past its tolerance, the change that the longer latch windows
were made for, and every entry of the other cells is unchanged.

===================  ==========================================  =========  =========
kind                 tolerance                                   tt         ss
===================  ==========================================  =========  =========
delay                1% or 1 ps                                  0.012      0.013
transition           1% or 1 ps                                  0.029      0.042
internal energy      2% or 2e-4 pJ; under 1e-5 pJ by sign        547        607
leakage              1%                                          0          0
pin capacitance      1%                                          0.0003     0.0008
load index           1%                                          0          0
setup and hold       one halving (5.9 ps)                        0          0
pulse width          one halving (4.9 ps)                        0          0
===================  ==========================================  =========  =========

The largest energy change is GATE to Q rise_power at 0.282 ns into the heaviest load, from -0.0106
to 0.1049 pJ at tt and from -0.0094 to 0.1120 pJ at ss. The latch energy bench re-simulates the
mended tables within 0.10% (tt) and 0.16% (ss) (bench note).
