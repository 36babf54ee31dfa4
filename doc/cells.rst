Cells
=====

opamp33 is built from drawn cells that are placed in the top cell. Each cell's schematic is
rendered from a Jinja2 template in ``kurstack/templates`` with the sizes of
``designs/opamp33.toml``, and its layout is written as Magic Tcl by ``kurstack/layout``. The sizes
in the design file are a hand starting point until the gm/ID sizing exists.

opamp33_input
-------------

The input pair M1/M2 (nfet_01v8) sits in an isolated p-well inside deep n-well, with its body on the
tail, so the pair has no body effect and no junction stress. M1 and M2 are each four units, placed
in common centroid in two rows (ABBA over BAAB) with a dummy at each end of each row. A p-tap
guard ring round the array is the body contact.

The cascodes M3/M4 (nfet_g5v0d10v5) shield the pair's drains. Each sits in its own isolated
p-well with its body on its own source. The plan had them on the substrate, where about 0.4 V of
body effect raises the VBC2 that the pair needs to about VDDH itself at VDDH = 3.0 V and an input
common mode of 1.9 V (second review, case 4). The VBC2 replica in the bias block must tie its thick
device the same way. The deep n-well is closed by an n-tap ring on VDDH.

.. list-table::
   :header-rows: 1

   * - port
     - domain
     - use
   * - INP
     - VDDH
     - non-inverting input, gate of M2
   * - INN
     - VDDH
     - inverting input, gate of M1
   * - TAIL
     - VDDH
     - common source of the pair and body of the pair's p-well, fed by the tail sink
   * - VBC2
     - VDDH
     - gate of the cascodes M3/M4
   * - MIR
     - VDDH
     - drain of M3, to the mirror side of the load
   * - OUT1
     - VDDH
     - drain of M4, the first-stage output
   * - VDDH
     - 3.3 V
     - bias of the deep n-well and its n-well ring
   * - VSS
     - 0 V
     - substrate tap

opamp33_load
------------

The load is a wide-swing cascode mirror. M5/M6 (pfet_01v8) carry the pair's currents from VDDH,
with their gates on MIR, and are interdigitated in one row (D ABBA ABBA D, A for M5) inside an
n-tap guard ring on VDDH. The cascodes M7/M8 (pfet_g5v0d10v5) have their gates on VBP and their
bodies on VDDH. The drains of M5 and M6 are brought out as LA and LB for the trim DAC.

The clamps MC5 and MC6 (pfet_g5v0d10v5, diode-connected from VDDH to LA and LB) are off in normal
use, where the load nodes sit about 0.3 V below VDDH. In an overload that turns the mirror off, the
trim DAC's sinks would otherwise pull LA or LB towards VSS and put the thin M5 or M6 across nearly
the whole supply (second review, case 2). The clamps hold the node within a thick device's Vgs of
VDDH.

.. list-table::
   :header-rows: 1

   * - port
     - domain
     - use
   * - VDDH
     - 3.3 V
     - sources of M5/M6, the clamps and every n-well
   * - VBP
     - VDDH
     - gate of the cascodes M7/M8
   * - MIR
     - VDDH
     - drain of M7 and gate of M5/M6, from M3
   * - OUT1
     - VDDH
     - drain of M8, the first-stage output, from M4
   * - LA
     - VDDH
     - drain of M5, trim DAC node
   * - LB
     - VDDH
     - drain of M6, trim DAC node

Guard rings
-----------

The layout generator writes, next to each GDS, a record of every guard ring with its type, its net
and the boxes of the devices that it must enclose. ``kurstack guardring GDS RECORD`` reads both and
fails unless each ring is a closed loop of tap, contact and metal round all of its devices.
