Row template
============

The javot row is seven horizontal tracks of 0.34 um, 2.38 um in all, against the 2.72 um of the kit's
sky130_fd_sc_hd row. Every number below is held once, in ``tech/rules.toml``. The cell scripts, the
LEF writer and the template check read it from there.

Template
--------

============================  ==========================================================
item                          value
============================  ==========================================================
row height                    2.38 um, 7 x 0.34 um
site                          ``jv_7t``, 0.46 x 2.38 um, class CORE, symmetry Y
cell width                    a whole number of sites
power rails                   met1, 0.48 um wide, centred on the bottom (VGND) and top
                              (VPWR) edges, full cell width
rail contacts                 li1 strip 0.17 um wide under each rail, mcon on the 0.46 um
                              pitch, offset 0.23 um
horizontal tracks             li1 and met1, pitch 0.34 um, offset 0.17 um
vertical tracks               li1 and met2, pitch 0.46 um, offset 0.23 um
signal pins                   li1, each covering at least one track crossing
devices                       nfet_01v8 and pfet_01v8, L = 0.15 um, every finger at least
                              0.42 um wide
body pins                     VPB on the nwell and VNB on the substrate, as in the kit
============================  ==========================================================

The specification allows nfets down to 0.36 um. The kit's models have no nfet_01v8 bin under
0.42 um at L = 0.15 um, so ngspice stops on such a device, and the rule table sets 0.42 um for
every finger of either kind.

Vertical budget
---------------

Poly ends 0.13 um past the diffusion (poly.8) and must keep half of poly.2 (0.105 um) from the
shared rail edge, so diffusion starts 0.235 um from the top and bottom edges. The gate contacts sit
between the n and p diffusion, 0.19 um from each (licon.14), which takes 0.595 um. That leaves
1.315 um of diffusion height for one n and one p finger.

===========================  ==============  =========================================
edge                         y (um)          reason
===========================  ==============  =========================================
n diffusion, lowest edge     0.235           poly.8 + half of poly.2
n diffusion, highest edge    0.655           one 0.42 um finger
gate contact centre          0.95            licon.14 from both diffusions
p diffusion, lowest edge     1.25            0.595 um over the n diffusion
p diffusion, highest edge    2.145           2.38 - 0.235
===========================  ==============  =========================================

The n region is one finger high. Its li1 therefore carries one contact level and no second route
over the diffusion, which decides the NAND2 below.

Magic also keeps a poly contact 0.235 um from p diffusion (licon.9 with psdm.5a), which the KLayout
deck does not check. A p finger that lies over a gate contact at 0.95 um must therefore start at
1.27 um (``budget.p_bottom_over_contact``), so it is at most 0.875 um wide. The p fingers of jv_inv_1 and jv_nand2_1 are narrower and
clear this. The rule table's 1.25 um holds only where no gate contact lies under the finger.

Implant profiles
----------------

Each kind of cell has a fixed profile. Implants and nwell run 0.19 um past the rail edges, as the
kit's do, so that flipped rows merge. A tap needs the opposite implants inside, and keeps a band of
the logic profile at each rail, so a flipped neighbour meets the same implant at the shared edge.

=======  ===============  ============================  ============
layer    logic            tap                           fill
=======  ===============  ============================  ============
nwell    1.03 to 2.57     1.03 to 2.57                  1.03 to 2.57
nsdm     -0.19 to 0.78    -0.19 to 0.19, 1.505 to 2.19  none
psdm     1.125 to 2.57    0.19 to 1.505, 2.19 to 2.57   none
81/4     0 to 2.38        0 to 2.38                     0 to 2.38
=======  ===============  ============================  ============

The nwell edge is 0.375 um over the n diffusion (difftap.9 asks 0.34) and 0.22 um under the p
diffusion (difftap.8 asks 0.18). nwell runs 0.19 um past both sides of every cell.

The substrate tie of the tap must hold 0.07011 um\ :sup:`2` (psd.10b) in one 0.17 um column, so it
is 0.585 um tall, and its psdm has to reach 1.03 um. That is closer than psd.2 (0.38 um) to the
logic psdm, so the tap's psdm is carried on to 1.505 um, where it overlaps the logic psdm of a
neighbour by 0.38 um and the two merge into one shape. The tap's nsdm starts at the same height.
This departs from the plan, which kept the tap implants 0.38 um clear of the logic ones, because a
one-site tap with that gap has too small a substrate tie.

Taps
----

Row cells have no taps of their own. ``jv_tap_1`` ties the nwell to VPWR and the substrate to VGND.
The block places it with ``tapcell -distance 14``, which OpenROAD rounds to 30 sites (13.8 um):

- the first and last rows get a tap every 13.8 um,
- the inner rows get one every 27.6 um, offset by 13.8 um from the row below.

Every diffusion must lie less than 15 um from a tap contact of its own well
(``taps.max_diffusion_distance``, Magic's LU.2 and LU.3). A flipped pair of rows shares one nwell,
so a p diffusion of an inner row is served by the taps of its partner row as well. The tap check
(``javot.checks.taps``) merges the nwell as drawn, takes the substrate outside it as the other well,
and judges the distance from the farthest corner of each diffusion to its nearest tap contact
against 15 um, never against the pitch.

Fillers
-------

``jv_fill_1`` and ``jv_fill_2`` hold the rails, the nwell and the VPB and VNB labels of the fill
profile, and no diffusion or poly. Every cell's nwell runs 0.19 um past its sides, so a one-site gap
between two cells would leave a 0.08 um nwell slot (nwell.2a) and split the well into pieces that
may hold no tap. The block therefore closes every gap with fillers.

Fold plans
----------

The first sizes came from a schematic FO4 sweep (``make schematic-sweep``, deck ``study/fo4_sweep.sp``):
a driver of the same cell into four copies, Wn = 0.42 um. The schematic has no junction or wiring
capacitance, and the sizing study on the extracted layout (``make study``, written to the sizing note)
moved the inverter's balanced width.

====================  ===================  ===============  =================
pfet width (um)       jv_inv_1 skew, tt    skew, ss         note
====================  ===================  ===============  =================
0.5                   +17.2%               +11.2%           half width
0.84                  +3.3%                +1.2%            one finger
1.0                   +0.2%                -0.8%            chosen
1.2                   -2.7%                -2.1%
====================  ===================  ===============  =================

jv_inv_1 takes Wp = 1.2 um, the width of equal FO4 delays on the extracted layout, centred between
tt and ss. It does not fit one finger (0.895 um at most), so it is two fingers of 0.6 um on both sides
of the output contact, and the n finger sits under the first gate only.

The paper's method keeps the inverter's p to n ratio and counts the series stack. For jv_nand2_1
this asks for either 0.84 um series nfets with 1.0 um pfets, or 0.42 um nfets with 0.5 um pfets at
half the drive. The first needs two folded n stacks and their middle node routed over a 0.42 um
diffusion, which has room for one li1 level only, so we took the second. The sweep then shows the
input next to ground (B) 18% slow to rise at 0.5 um, because the output also charges the stack's
middle node. At 0.75 um both inputs are within 4%:

====================  ==========  ==========  ==========  ==========
NAND2 pfet width      A, tt       B, tt       A, ss       B, ss
====================  ==========  ==========  ==========  ==========
0.5 um                +8.9%       +18.3%      +7.1%       +14.7%
0.75 um (chosen)      -2.8%       +3.9%       -2.0%       +2.8%
====================  ==========  ==========  ==========  ==========

These are schematic figures. The balance bench judges the extracted cells.

MAJ3
----

jv_maj3_1 is a mirror gate followed by an inverter, X = AB + BC + CA. The pull-down network is
C.(A + B) + A.B and the pull-up network has the same shape in pfets, so every path through either
network is two devices deep. The paper's method, applied to jv_inv_1, asks for 0.84 um nfets and
2.4 um pfets at full drive, and 0.42 um and 1.2 um at half drive. As for the NAND2, we take half
drive with one finger per device: the nfets are 0.42 um, and the pfets are 0.875 um, the widest
finger that fits over the gate contact row.
The output inverter (0.42 um n, 0.84 um p) then sets the balance between rise and fall.

Device order inside the networks moves single arcs, because a node inside a stack is charged or
discharged only in some side states. We keep C next to y in the n network and next to VPWR in the p
network, and stack B over A in the n network and A over B in the p network. A scratch schematic FO4
study of all sixteen orders, which is not kept, spread the six arcs least with this order. The
strict mirror, with both networks in the same order, spread them about three times as widely.

The ten stack devices share one strip, with the gates in the order B A A B C:

=========  ======  ====  ======  ====  ======  ====  ======  ====  ======  ====  ======
row        node    gate  node    gate  node    gate  node    gate  node    gate  node
=========  ======  ====  ======  ====  ======  ====  ======  ====  ======  ====  ======
n          VGND    B     nm      A     VGND    A     ns      B     y       C     nm
p          y       B     pm      A     y       A     ps      B     VPWR    C     pm
=========  ======  ====  ======  ====  ======  ====  ======  ====  ======  ====  ======

No order of the strip ends in VGND and VPWR on the same side, so the inverter is a strip of its own
on the left. The wiring is:

- nm and pm each appear at both ends of the parallel pair. A met1 wire over the n contacts joins
  the two nm nodes, and one over the p contacts joins the two pm nodes. Both keep m1.2 from the
  rails.
- y leaves the p strip through a li1 channel across its lower half, so the other p nodes are
  contacted above the channel only. The n node y rises to the channel between the B and C gate
  contacts, which takes a 0.53 um node, and the channel runs on to the inverter's gate contact.
- The two A gates share one contact over the VGND node between them.
- The two B gates are joined by a met1 bridge over the channel. The bridge is part of pin B, and it
  leaves the A and C contacts open to the router from met1.

That gives 9 sites, one more than the kit's maj3_1, in 9.85 um\ :sup:`2` against its
10.01 um\ :sup:`2`.

============  =====================================================  =====  =============  =====
cell          fold                                                   sites  kit cell       sites
============  =====================================================  =====  =============  =====
jv_inv_1      p 2 x 0.6 um (VPWR, Y, VPWR), n 1 x 0.42 um            3      inv_1          3
jv_buf_2      input stage as jv_inv_1; output p 3 x 0.8 um, n 2 x       7      buf_2          4
              0.42 um under the last two gates
jv_nand2_1    p 0.75 um each, one finger; n 0.42 um series stack     3      nand2_1        3
jv_maj3_1     p 0.875 um, n 0.42 um, one finger each; inverter       9      maj3_1         8
              p 0.84 um and n 0.42 um in its own strip
jv_dice_1     23 fingers of 0.42 um and one 0.84 um pfet, see below  29     dlxtp_1        12
jv_tie_1      n and p 2 x 0.42 um each, one strip of each, see below  3      conb_1         3
jv_tap_1      substrate tie and well tie in one 0.17 um column       1      tapvpwrvgnd_1  1
jv_fill_1     rails and nwell only                                   1      fill_1         1
jv_fill_2     rails and nwell only                                   2      fill_2         2
============  =====================================================  =====  =============  =====

jv_buf_2 is two inverters, each balanced as jv_inv_1 is: an input stage of jv_inv_1's devices and an
output stage of twice its widths, 0.84 um of nfet and 2.4 um of pfet. One n finger of 0.42 um is all
the row's n region holds, and a p finger over the gate contact row is at most 0.875 um, so the output
stage takes two n fingers and three p fingers of 0.8 um. Its n fingers sit under the last two p gates,
so that each X node of the p strip has an X node of the n strip under it; the first p gate carries the
b contact and a poly bar to the other two. The kit's buf_2 reaches the same drive with 0.65 um nfets
and 1.0 um pfets in its taller row and a smaller input stage (0.42 um n, 0.64 um p), and is 4 sites.
jv_buf_2 is 7 sites, 7.66 um\ :sup:`2` against the kit's 5.00 um\ :sup:`2`, 53% more area.

jv_inv_1, jv_nand2_1, jv_tie_1, jv_tap_1 and the fillers are no wider than the kit's cell of the same
function, and each is 12.5% smaller in area because the row is lower. jv_maj3_1 is one site wider
than the kit's maj3_1 and still 1.6% smaller in area. jv_dice_1 is 2.4 times as wide as the kit's
plain latch, for the reasons below.

Tie cell
--------

jv_tie_1 gives a constant high on HI and a constant low on LO to inputs that synthesis or a hand
netlist ties. No gate that it drives sits on a rail, and its own output devices are driven from
diode-connected devices:

======  =========  ======  ======  ======  ===============================================
device  kind       drain   gate    source  role
======  =========  ======  ======  ======  ===============================================
MN0     nfet       nlo     nlo     VGND    diode, holds nlo at VGND
MP0     pfet       HI      nlo     VPWR    pulls HI up
MP1     pfet       nhi     nhi     VPWR    diode, holds nhi at VPWR
MN1     nfet       LO      nhi     VGND    pulls LO down
======  =========  ======  ======  ======  ===============================================

A diode-connected device carries no current once its drain has reached its source, so nlo settles
at VGND and nhi at VPWR, each held through the device's own channel. All four devices are single
0.42 um fingers. A tie cell switches nothing, and at that width its outputs give about 9.5 kOhm (HI)
and 2.3 kOhm (LO) at tt, from the tie bench, far less than the gate leakage of any fan-out asks. Each row
holds one strip of two gates with the rail node between them:

=========  ======  ====  ======  ====  ======
row        node    gate  node    gate  node
=========  ======  ====  ======  ====  ======
n          nlo     nlo   VGND    nhi   LO
p          HI      nlo   VPWR    nhi   nhi
=========  ======  ====  ======  ====  ======

The nlo gate contact sits over the left n node, so the li1 of that node runs straight up into the
contact's pad and closes the nfet diode. The nhi gate contact sits under the right p node, and that
node's li1 runs down into its pad in the same way. HI is the li1 of the left p node and LO that of
the right n node. The cell needs no met1 of its own.

That gives 3 sites, as wide as the kit's conb_1, in 3.28 um\ :sup:`2` against its 3.75 um\ :sup:`2`.
conb_1 ties its outputs through poly resistors rather than transistors.

DICE latch
----------

jv_dice_1 stores its bit on four nodes S0 to S3 in a ring. Each node is pulled up by a pfet whose
gate is the node before it and pulled down by an nfet whose gate is the node after it, so S0 and S2
hold D and S1 and S3 hold its complement. A disturbed node cannot flip its neighbours, because each
of them is still held by its other device. The pairs that hold the same level, S0 with S2 and S1 with
S3, must not be hit together.

The latch is written through both pairs. While GATE is high, S0 and S2 are pulled low through a stack
gated by DB (D inverted) and the buffered gate G, and S1 and S3 through a stack gated by D and G. The
ring does the rest. GATE drives one inverter only, and the second inverter of the buffer gives every
stack a sharp G edge. Without it, a slow GATE edge and a slow D edge together leave both stack devices
half on, and the stack loses to the ring's pfet: a 1.5 ns GATE slew with a 1.5 ns D slew failed to
write at any setup time in a transient of the extracted cell at tt. The gate buffer is shared by
both pairs and is not hardened: one strike on it while GATE is low can write D into the latch. Q is
S1 inverted, from an output inverter with a 0.84 um pfet.

=============  ===========================================================================
device         fold
=============  ===========================================================================
ring           8 fingers of 0.42 um; a pair of columns (gS1, gS2) sharing VGND and VPWR,
               and the columns gS3 and gS0 each alone
write stacks   8 nfets of 0.42 um in two strips, S3 and S1 with the D stacks, S2 and S0
               with the DB stacks; each stack's top is its own diffusion, wired to its node
inverters      DB, GB and G of 0.42 um; Q with a 0.84 um pfet
=============  ===========================================================================

The write stacks sit in a block of their own at the right, with D and GATE, so that only the four
storage nets run along the cell. They do so on the four met1 tracks, one net each (S0 at 0.495 um,
S1 at 0.93 um, S2 at 1.405 um, S3 at 1.885 um), and li1 carries each node to its track. Inside the
write block D and DB run on poly buses across their stacks, and G on the top met1 track once S3's
track has ended. Met1 stays clear of the rails, and of the pins, which are reached at D (11.27 um,
0.85 um) and GATE (12.65 um, 0.85 um).

The storage nets carry labels S0 to S3 in the top cell as text on met1's drawing layer (68/20) over
each net's first via. Magic reads such text as a net name, so the netlist that ``signoff extract``
writes keeps them (in lower case), while the LEF writer reads pin labels only from 67/5 and 68/5 and
leaves them out. ``javot.storage`` finds them in an extracted netlist, and fails on a missing one.

The same-level pairs are kept apart. ``python3 study/dice_spacing.py`` measures the layout script's
diffusions:

==============  ==========  ==========
pair            n to n      p to p
==============  ==========  ==========
S0 and S2       1.30 um     1.275 um
S1 and S3       1.30 um     2.24 um
==============  ==========  ==========

The closest are the ends of one write strip (n) and the two columns around gS0 (p). A node at 1 collects
charge on its n diffusion and one at 0 on its p diffusion, so a same-level pair is never sensitive on n
and p at once; where the ring's columns put one node's n diffusion under the other's p diffusion, they
are 1.07 um apart.

The kit's sky130_fd_sc_hd__dlxtp_1 is 12 of its own sites (5.52 x 2.72 um, 15.01 um\ :sup:`2`) with 18 devices.
jv_dice_1 has 24 devices and is 29 sites (31.75 um\ :sup:`2`, 2.1 times the area). The excess comes
from the four extra ring devices, the write stacks in place of a transmission gate, the separate write
block that keeps D and GATE off the storage tracks, and the space that the lower row leaves for the
storage wiring.
