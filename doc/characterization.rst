Characterisation
================

Every drawn logic cell is characterised by ``javot.characterize`` on the netlist that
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
===================  =================================================================

The Verilog models take each ``specify`` delay from the committed tt Liberty at the FO4 point: a
load of four times the related input's capacitance, and an input slew that settles to the cell's
own output transition at that load.

A well tap has no logic or arc. In place of both, ``benches/tap.sp`` shows that jv_tap_1 carries
no current between the rails, and ``signoff run`` judges it as the row ``tap_current``. The fillers
have no devices, and ``benches/fill.sp`` stands in for them in the same way (rows
``fill_1_current`` and ``fill_2_current``).
