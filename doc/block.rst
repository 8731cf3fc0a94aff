Shuttle block
=============

The shuttle block ``jv_shuttle`` is placed and routed on the ``jv_7t`` row from the drawn cells.
It shows that the row cells abut, tap and route in a real design, and every row cell joins it in
the issue that draws it. ``make block`` builds it under ``build/block/``, and ``signoff run``
judges the routed GDS (check ``routed``).

Design
------

The block holds the 4x4 latch array with its write decode, a bitwise majority voter, the three
ring oscillators of the ring bench, the three pulse-shrink chains of the chain bench and a pair of
tie levels. Each of the 16 jv_dice_1 latches takes the data line on D and its
own gate line on GATE, and its Q is a block output. A gate line is high only when its row select, its
column select and the write strobe are all high. The voter is plain RTL that ABC maps onto the
library, and it brings jv_maj3_1 into the block. The rings (``block/rings.v``) are the bench's rings
instantiated by hand with ``keep``, each with its own enable and its jv_buf_2 on the output, and they
bring jv_buf_2 into the block. The pins ``tie_high`` and ``tie_low`` are constants in the RTL, which
synthesis maps onto jv_tie_1, so the tie cells' levels can be read on the chip. The chains
(``block/chains.v``) are instantiated by hand with ``keep`` as well: 32 copies of jv_inv_1, jv_nand2_1
or jv_maj3_1 in a row, the first being the shaping stage, from a launch pin to an output pin.
Because an inverting chain's width changes alternate in sign and cancel, the outputs of the
jv_inv_1 and jv_nand2_1 chains show almost no change of width. Only the jv_maj3_1 chain's
per-stage change can be read at its pin. The chain rows take every stage's output in simulation.

Every tied input of the block goes through jv_tie_1. Synthesised logic gets its tie cells from
Yosys ``hilomap``, one for each constant bit, and hand-built structures take a jv_tie_1 instance
where they tie an input. The jv_nand2_1 chain ties every B input to one jv_tie_1's HI, and the
jv_maj3_1 chain ties every B to one jv_tie_1's HI and every C to its LO. The rings hold their side
inputs with the enable and its complement (see the bench note), and the decode and the voter have
no constant.

================  =========  ============================================
port              direction  function
================  =========  ============================================
``row[1:0]``      input      row address
``column[1:0]``   input      column address
``write``         input      write strobe
``data``          input      data line of every latch
``q[15:0]``       output     Q of the latch at 4 x row + column
``vote_first``    input      first test word, 4 bits
``vote_second``   input      second test word, 4 bits
``vote_third``    input      third test word, 4 bits
``voted[3:0]``    output     bitwise majority of the three words
``ring_*_enable`` input      enable of the inv, nand2 or maj3 ring
``ring_*_out``    output     buffered output of that ring
``chain_*_launch`` input     launch pulse of the inv, nand2 or maj3 chain
``chain_*_out``   output     output of that chain's last stage
``tie_high``      output     constant 1, from jv_tie_1's HI
``tie_low``       output     constant 0, from jv_tie_1's LO
================  =========  ============================================

The array's read multiplexer and the test latches are not in the block yet
(``plan:block:shuttle``).

Flow
----

- ``block/synth.tcl`` reads every ``block/*.v`` and the committed tt Liberty, and runs ``synth`` and
  ``abc -liberty`` with ABC's classic mapper, because its default Liberty mapper stops on a library
  with no buffer. ``hilomap`` then gives every constant bit a jv_tie_1 of its own (HI for a 1, LO
  for a 0), so no constant net runs across the block and its other output is left open.
  OpenROAD's ``repair_tie_fanout`` takes ``jv_tie_1/HI`` and ``jv_tie_1/LO`` as tie ports, from
  their constant functions in the tt Liberty. It was run once by hand on the routed database and
  put one jv_tie_1 at each tie pin. The flow does not run it, because every constant bit already has
  a tie cell of its own. ``block/decode.v`` instantiates jv_nand2_1 and jv_inv_1 by hand, as the decode is
  specified, and ``block/vote.v`` is left to ABC.
- ``block/settings.py`` writes the site, the cell LEFs, the tap cell and distance, the fillers, the
  rail width and the tracks from ``tech/rules.toml`` and the drawn cells of ``cells/library.toml``,
  so a new cell needs no change to the flow.
- ``block/flow.tcl`` reads the kit's technology LEF, ``tech/jv_7t.lef`` and the cell LEFs, makes a
  floorplan at 30% utilisation with margins of whole rows and sites, makes li1, met1 and met2
  tracks from the rule table (met3 to met5 as the kit's LEF), places the pins on met2, places taps
  with ``tapcell -distance 14``, and builds the power grid: met1 rails 0.48 um wide under every row,
  and met4 and met5 straps 1.6 um wide, two pairs across the core where they fit. It then places,
  routes on met1 to met4, fills every gap with jv_fill_2 and jv_fill_1, and writes the ODB and DEF.
  Detailed routing with any violation left stops the flow.
- ``block/stream.py`` reads the DEF with KLayout, maps the routed layers onto the rule table's GDS
  layers, replaces every cell by its own layout from ``build/gds/`` and writes
  ``build/block/shuttle.gds``. It stops when a cell has no layout.

Results
-------

From one run of ``make block`` from an empty ``build/block/``, ``python -m javot.checks.taps
build/block/shuttle.def`` and ``signoff run signoff/javot.toml --only routed``:

=====================================  =====================================================
item                                   value
=====================================  =====================================================
core                                   15 rows of 275 sites, 126.50 x 35.70 um
instances                              16 jv_dice_1, 43 jv_maj3_1, 77 jv_inv_1, 69 jv_nand2_1,
                                       3 jv_buf_2, 4 jv_tie_1, 76 jv_tap_1, 1317 jv_fill_2,
                                       93 jv_fill_1
synthesis                              0.5 s (synth.log)
floorplan, power grid, placement       0.2 s together (flow.log)
routing                                33.9 s (flow.log)
whole ``make block``                   36.9 s
taps, first and last rows              every 13.8 um from 13.8 um
taps, inner rows                       every 27.6 um, from 27.6 um and 13.8 um in turn
largest diffusion-to-tap distance      10.739 um (substrate), 10.784 um (nwell)
routed check                           KLayout and Magic DRC clean, LVS matches
=====================================  =====================================================

The tap rows show the pattern of ``tapcell -distance 14`` that the template note describes. The
largest distance depends on where the placer puts cells near the row ends. By hand, a diffusion at
the very start of a row lies about 13.9 um from the first tap contact, under the 15 um limit.

Not checked
-----------

The block has no timing constraints and no static timing run yet, and its antennas and metal
density are not checked. signoff's routed check does not judge them either.
