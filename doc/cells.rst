Cells
=====

opamp33 is built from cells that are placed in the top cell. Each cell's schematic is rendered
from a Jinja2 template in ``kurstack/templates`` with the sizes that ``kurstack size`` writes to
``build/opamp33/sizing.json`` (doc/sizing.rst), and the layout of every cell but the top cell is
written as Magic Tcl by ``kurstack/layout`` from the same file. Every finger is an nf = 1 instance
of the kit's device in the schematic, repeated for the fingers and units, and no instance carries
a multiplier. A layout may draw several fingers as one gencell, which LVS merges with the
schematic's parallel instances.

The top cell's subcircuit and netlist file take the design's name (``name`` in the design file),
while the cells below it keep the topology's names, which no design may take. A copy of
designs/opamp33.toml named opamp33_fast is rendered as opamp33_fast.spice over the same
opamp33_protect to opamp33_power, and the benches and ``kurstack agree`` instantiate it by that
name.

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

The bleeds RB1 and RB2 (res_xhigh_po, 0.35 um wide, about 1 MOhm) run from N1 and N2 to TAIL and
keep M3 and M4 conducting when their pair device is off (doc/stress.rst). They sit on the
substrate below the VSS tap, outside the deep n-well, so their body terminal is VSS. The kit's
generator draws each as 27 segments, and each segment is shortened until Magic's measured length
(0.6 um more at each end, and 0.48 um less the width at each bend) equals the schematic's 135 um,
because LVS compares that length within 1 %.

.. list-table::
   :header-rows: 1

   * - port
     - domain
     - use
   * - INP
     - VDDH
     - gate of M2, GP of the protection cell
   * - INN
     - VDDH
     - gate of M1, GN of the protection cell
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

opamp33_bias
------------

The bias block sinks IBIAS into the thin diode MB0 (gate and drain on IBIAS, the net VBN). The
tail M0 is seven units of MB0, under the thick cascode M0C. MN0, one unit under MN0C, draws the
current of the thick pmos diode MPD, whose gate VBPM feeds the thick pmos sources MP1 to MP4 of
the stacks. Every current is a ratio of IBIAS.

.. list-table::
   :header-rows: 1

   * - stack
     - devices
     - sets
   * - VBC1
     - MP1 into the thick diode MR0C (one unit of M0C, body on VSS) over the thin MR0, whose gate
       is VBC1 and which works in triode
     - the tail's Vds, 0.32 V at tt
   * - VBC2
     - MP2 into the thick diode MR3 (a third of M3, in its own p-well with the body on its source)
       over the thin MR1 in triode, whose source is TAIL
     - the pair's Vds above the tail, 0.30 V at tt, so VBC2 follows the common mode
   * - VBNH
     - MP3 into the thick diode MBH
     - the gate of M10 (thirty units of MBH)
   * - VBPN
     - MP4 into the thick diode MBP (a copy of MBH)
     - the gate of MN4
   * - VBP
     - MN4 sinking from the thick diode MR7 (one finger of M7, body on VDDH) under the thin MR5 in
       triode, whose gate is VBP
     - the mirror's Vsd, 0.30 V at tt

The VBC2 stack's current enters the tail node, so M0 sinks the pair's 30 uA and the stack's
5 uA. MR7 is one finger against M7's two, because the load cell draws at most two fingers a
cascode, so it runs at two thirds of M7's current density and M5/M6 sit about 20 mV closer to
their Vdsat than MR5. The sizing solves the stack with the drawn sizes, so its figures include
this.

MN4 takes its gate from the diode MBP on VBPN rather than from VBNH. VBNH carries the gates of the
thirty units of M10, and with MN4 on it VBP settled on a ramp up only after the tail conducted.
The pair then pulled MIR down and put 2.44 V across the gates of M5/M6 (design review B2). On MBP,
VBP settles first. The branch costs one more stack current (5 uA).

An always-on reference on the node KG needs no IBIAS. It is the long thick pmos diode MKD (ten
fingers of 0.42 um by 20 um) on a chain of four res_xhigh_po to VSS (RK_0 to RK_3, 0.35 um by
135 um, about 1 MOhm each). MS1, one finger of the same device with its gate on KG, feeds VBC1 and
starts the VBC1 loop, which has a zero-current state (design review S7). MS2, two such fingers,
feeds IBIAS and keeps a small reference current while IBIAS is absent, so every cascode gate and
the tail stay biased (second review, case 3). Single devices on KG are used instead of series
stacks, because the inner p+ nodes of a stack can't be reached by a power-down switch. A stack
that holds the cascode gates while VDDL is absent comes with the trim DAC, the only part on VDDL.
MCZ, a diode-connected thick pmos from VDDH to Z, is off in normal use and holds MR5's drain
within a thick threshold of VDDH while the bias starts on a supply ramp.

Fourteen power-down switches (nfet_g5v0d10v5, 0.42 um by 4 um, gate on PD, source and body on
VSS) are placed on VBPM, VBC1, VBC2, VBNH, VBPN, VBP, Z, IBIAS, KG, TAIL, T0, N0, X1 and Y2, each
named MQ and its node (MQVBPM, for example). PD is at VSS in normal use, and the switches carry no
current. When opamp33_power raises PD as VDDH falls, they take to VSS every node that holds
charge on a p+ drain, and with them the n+ nodes that would float under the cascodes.

The layout is built of blocks, each a few rows of gencells inside one guard ring. Every strip and
gate reaches a met1 track of its row on li1, met3 columns join the tracks of one stack, and met2
links join the stacks. From the bottom up:

.. list-table::
   :header-rows: 1

   * - block
     - devices
     - ring
   * - start-up
     - MKD, MS1 and MS2, three fingers a row
     - mvntap on VDDH
   * - power-down
     - the fourteen MQ switches in two rows, two to a gencell on a shared VSS strip
     - mvptap on VSS
   * - reference chain
     - RK_0 to RK_3, four snakes of seven segments beside the switches
     - p-tap strip on VSS, not recorded
   * - sinks
     - D M0 M0 M0 M0 MB0 MN0 M0 M0 M0 D in one row, then MR0
     - p-tap on VSS
   * - cascodes
     - M0C (14 fingers), MN0C and MBH over the sinks, MR0C over MR0
     - mvptap on VSS
   * - VBC2 replica
     - MR3 over MR1, each in its own p-well on one deep n-well, split by an n-well strip
     - p-tap on Y2 and on TAIL, n-tap on VDDH round the deep n-well
   * - VBP replica
     - MN4 and MBP over MR5 (thin n-well) over MR7 and MCZ (thick n-well)
     - mvptap on VSS, n-tap and mvntap on VDDH
   * - mirror
     - D 12P34 43P21 12P34 D, the digits MP1 to MP4 and P for MPD, in one n-well
     - mvntap on VDDH

The dummies at the row ends are drawn in the layout only, with every terminal on VSS or VDDH, and
LVS drops them. The replica stacks stand side by side in the order VBC1, VBC2, VBP, as the stacks
they copy. The ports are met3 columns on the left routing field that reach the top edge. The met2
links of VBP, Z, VBPN, VBC2, Y2 and TAIL pass over the sinks and the cascodes, and their coupling
has not been measured.

.. list-table::
   :header-rows: 1

   * - port
     - domain
     - use
   * - IBIAS
     - VDDH
     - reference current in, gate and drain of MB0
   * - TAIL
     - VDDH
     - tail node, drain of M0C and source of MR1
   * - VBC2
     - VDDH
     - gate of M3/M4
   * - VBP
     - VDDH
     - gate of M7/M8
   * - VBNH
     - VDDH
     - gate of M10
   * - PD
     - VDDH
     - power-down from opamp33_power, gate of the MQ switches
   * - VDDH
     - 3.3 V
     - sources of the thick pmos devices and MR5
   * - VSS
     - 0 V
     - sources of the sinks and the switches

opamp33_protect
---------------

The series resistors RP and RN (res_high_po, 5.73 um by 34 um, 2 kOhm, body on VSS) run from INP
and INN to the pair's gates GP and GN. Between the gates sit the clamps MCP and MCN, each four
fingers of nfet_01v8 (5 um by 0.5 um), diode-connected one each way. Their body is CW, a separate
isolated p-well. Two cross-coupled nfet_01v8 of 1 um by 0.5 um, MWP and MWN, hold CW at the lower
of the two gates, and no clamp junction then forward-biases inside the deep n-well. MWP has its
gate on GN and its source on GP, MWN the reverse, and both have their drain and body on CW. In the
stress bench the clamps stay within the thin class's forward limit in the operating points and in
the follower_start transient (doc/stress.rst).

In the layout, RP and RN are straight resistors side by side on the substrate, with a p-tap strip
on VSS beside them. MWN, MCP, MCN and MWP sit in one row in an isolated p-well on CW, apart from
the pair's, inside a p-tap ring on CW. The deep n-well under it is closed by an n-well ring with an
n-tap on VDDH, which is a port of the cell for that alone, as it is of opamp33_input. GP and GN
leave on met2 at the cell's right edge.

.. list-table::
   :header-rows: 1

   * - port
     - domain
     - use
   * - INP
     - VDDH
     - input, through RP to GP
   * - INN
     - VDDH
     - input, through RN to GN
   * - GP
     - VDDH
     - gate of M2 in opamp33_input
   * - GN
     - VDDH
     - gate of M1 in opamp33_input
   * - VDDH
     - 3.3 V
     - bias of the deep n-well and its n-well ring
   * - VSS
     - 0 V
     - body of RP and RN

opamp33_out
-----------

The second stage is the thick pmos common source M9 (gate on OUT1, body on VDDH) against the thick
nmos sink M10 (gate on VBNH). Ports: OUT1, OUT, VBNH, VDDH, VSS.

M9 is drawn as three gencells of 19, 18 and 18 fingers, one above the other in an n-well on VDDH
with an mvntap ring, and M10 as two gencells of 15 fingers in an mvptap ring on VSS, every piece
W = 5 um and L = 1 um as in the schematic. Each strip has a column of via1 cuts under one of two
met2 bands that run over the diffusion, one on OUT and one on the supply. The OUT bands of both
devices join on a met2 bus 2 um wide on the cell's left edge, through 264 via1 cuts, because OUT
carries several milliamperes while a 3 pF load slews. VDDH and VSS run on met2 spines 2 um wide
over the right side of each ring.

opamp33_comp
------------

CC (cap_mim_m3_1) runs from the node NC to OUT, and RZ (res_high_po, W = 1.41 um, body on VSS)
from OUT1 to NC. Ports: OUT1, OUT, VSS.

The kit's generator draws a MIM at most 30 um a side, so CC is two equal units of 22.95 um in one
column, 1053.4 um2 against the schematic's 1053.65 um2. The kit extracts cap_mim_m3_1 with the top
plate (capm, contacted on met4) first and the met3 bottom plate second, so the schematic's XCC NC
OUT puts the bottom plate, which has the larger parasitic to the substrate, on OUT, the
low-impedance side, and RZ on the OUT1 side. Nothing of the cell runs under the bottom plate on
met2 or below, and no met4 crosses it but its own top-plate contacts. The top-plate lead leaves
from the end of the generator's met4 strip. RZ sits at the OUT1 end in a p-tap ring on VSS, which
the guard-ring check does not hold, because that check finds a device by its gate. OUT is a met3
port at the bottom plate, OUT1 a met2 port on the left edge.

opamp33_power
-------------

opamp33_power raises PD when VDDH falls and empties the nodes of the signal path that hold charge
on a p+ drain. The thick nmos diode MH charges HOLD from VDDH to about a threshold below VDDH, and
CH keeps that charge when VDDH falls. MDP and MDN, both with their gates on VDDH, share the drain
PD. While VDDH is up, MDN holds PD at VSS and MDP is off. Once VDDH falls a thick threshold below
HOLD, MDP conducts and PD rises to HOLD (in the stress bench while VDDH passes about 0.9 V to
0.75 V, doc/stress.rst).

PD drives the fourteen switches of opamp33_bias and the five of this cell, which take MIR, LA, LB,
OUT1 and OUT to VSS. MQOUT is wider because OUT carries the load. The bridge MQB joins OUT1 and
OUT while PD is high, so that both fall together and CC drags neither below VSS.

In the layout CH sits on the left. Its top plate leaves on met4 to a via stack down to met2, and
its bottom plate reaches the cell's p-tap ring through met3 and met2. The kit's MIM generator also
draws met4 over the bottom-plate contact, so the top cell's met4 straps must stay off CH as well
as off CC. MDP has an n-well of its own on HOLD with an mvntap ring. The eight thick nfets form one
column inside an mvptap ring on VSS, and the drains on MIR, LA, LB, OUT1 and OUT run on met2 to the
right edge, where the top cell picks them up. PD and VSS are on the bottom edge and VDDH on the
top edge.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W by L
     - connection
   * - MH
     - nfet_g5v0d10v5
     - 1 um by 1 um
     - diode from VDDH to HOLD, body on VSS
   * - CH
     - cap_mim_m3_1
     - 20 um by 20 um
     - HOLD to VSS
   * - MDP
     - pfet_g5v0d10v5
     - 2 um by 0.5 um
     - source and n-well on HOLD, gate on VDDH, drain on PD
   * - MDN
     - nfet_g5v0d10v5
     - 0.42 um by 4 um
     - gate on VDDH, drain on PD, source on VSS
   * - MQMIR, MQLA, MQLB, MQOUT1
     - nfet_g5v0d10v5
     - 0.42 um by 4 um
     - from MIR, LA, LB and OUT1 to VSS, gate on PD
   * - MQOUT
     - nfet_g5v0d10v5
     - 1 um by 1 um
     - from OUT to VSS, gate on PD
   * - MQB
     - nfet_g5v0d10v5
     - 2 um by 0.5 um
     - from OUT1 to OUT, gate on PD, body on VSS

.. list-table::
   :header-rows: 1

   * - port
     - domain
     - use
   * - MIR
     - VDDH
     - drain of MQMIR
   * - LA
     - VDDH
     - drain of MQLA
   * - LB
     - VDDH
     - drain of MQLB
   * - OUT1
     - VDDH
     - drain of MQOUT1 and MQB
   * - OUT
     - VDDH
     - drain of MQOUT and source of MQB
   * - PD
     - VDDH
     - power-down out, to opamp33_bias
   * - VDDH
     - 3.3 V
     - drain and gate of MH, gates of MDP and MDN
   * - VSS
     - 0 V
     - sources of MDN and the switches, plate of CH

opamp33
-------

The top cell joins opamp33_protect, opamp33_input, opamp33_load, opamp33_bias, opamp33_out,
opamp33_comp, opamp33_power and opamp33_trim. PD runs from opamp33_power to opamp33_bias and
opamp33_trim, and the bias cell brings out VBPM and VBC1 for the DAC's replica. Its ports are INP,
INN, OUT, IBIAS, VDDH, VDDL, VSS and TRIM0 to TRIM4. opamp33_trim and its layout are described in
doc/trim.rst.

The top cell's layout reads the eight cells' GDS and places them without redrawing them. The
protection sits at the inputs on the left, with GP and GN as straight met2 runs to the pair's
gates. The input cell is in the middle with the load above it and the bias below it, CC is right of
the input cell, and the second stage right of CC faces CC's OUT plate. opamp33_power is mirrored
beside the load, with its drains reaching the load on met3, and the DAC is mirrored above the load
and the power cell, so that LA and LB come straight down on met2. The bias lines leave the bias
cell's top edge and cross a channel on met2, one track each. VSS and VDDH run as trunks on the left
edge with met4 straps that keep off CC and every other MIM. VDDH is pinned at the top edge, OUT at
the right edge and the other pins at the left edge. The cell is 166.2 um by 272.3 um (45255 um2),
about twice the cells' own area, because the DAC sits above the core and the bias below it. Its
rc extraction holds 434 devices, 16563 wiring resistors and 3343 fF of wiring. On that extraction
MIR carries 49.3 fF and OUT1 85.2 fF, GP 45.5 fF and GN 40.9 fF, LA 52.3 fF and LB 55.0 fF.

Magic writes the top cell's LEF in the same run, with the twelve pins on their metal and every
other shape as an obstruction. OUT is an output pin, the supplies are inout and the other pins are
inputs, and VDDH and VDDL are marked as power and VSS as ground. It is committed as
views/opamp33.lef, and signoff's rebuilt check holds it equal to the one that each ``make layout``
writes.

The top is not yet given to signoff, so every row is still held to the schematic, because the
benches run many times longer on the rc extraction. ``signoff sim`` of each bench at tt on it,
one core a bench, gave the times below. ngspice's option klu ran one loop-bench deck in 55 s
instead of 229 s with the same figures, but it does not run a noise analysis.

.. list-table::
   :header-rows: 1

   * - bench at tt, rc extraction
     - solver
     - time
     - figures
   * - loop (three common modes)
     - default
     - 6 min 51 s, against 14.5 s on the schematic
     - 107.37 dB, 17.20 MHz, 65.40 deg at 1.65 V (68.84 deg on the schematic)
   * - supply
     - klu
     - 39 s
     - 232.6 uA
   * - cmrr
     - klu
     - 53 s
     -
   * - psrr
     - klu
     - 34 s
     -
   * - slew
     - klu
     - 102 s
     - 9.94 V/us, short of the stretch row's 10
   * - swing
     - klu
     - 197 s
     - 3.08 Vpp
   * - noise
     - klu
     - 25 s
     - none, ngspice refuses a noise analysis under klu
   * - stress_op
     - klu
     - 556 s
     - none, the run ended in an ngspice error (a value of 8.5e243 in an expression)

The trim bench, 270 runs on the schematic, and the stress bench's transients were not run on the
extraction.

Layouts
-------

``make layout`` writes each cell's Magic Tcl to build/layout, its GDS and ring record to build/gds
and a picture of it to build/plots/layout-CELL.png, drawn with KLayout's Python module in the kit's
layer colours. The areas and the wiring capacitance below are signoff's figures (``signoff run
signoff/opamp33.toml --only drc,lvs,pex`` at commit f4aeab8, where every cell passed drc, lvs and
pex), and the rings are those of each cell's record, every one closed in ``make guardring``.

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - area (um2)
     - wiring (fF)
     - recorded rings
     - picture
   * - opamp33_protect
     - 35.48 by 38.56
     - 1367.9
     - 83.4
     - 2
     - build/plots/layout-opamp33_protect.png
   * - opamp33_input
     - 46.54 by 37.20
     - 1731.3
     - 351.0
     - 4
     - build/plots/layout-opamp33_input.png
   * - opamp33_load
     - 71.89 by 10.22
     - 734.7
     - 155.3
     - 1
     - build/plots/layout-opamp33_load.png
   * - opamp33_bias
     - 73.83 by 90.60
     - 6688.5
     - 1008.6
     - 11
     - build/plots/layout-opamp33_bias.png
   * - opamp33_out
     - 31.53 by 38.17
     - 1203.3
     - 242.9
     - 2
     - build/plots/layout-opamp33_out.png
   * - opamp33_comp
     - 29.16 by 51.62
     - 1505.4
     - 123.3
     - 0 (RZ's p-tap ring holds no gate)
     - build/plots/layout-opamp33_comp.png
   * - opamp33_power
     - 37.62 by 22.72
     - 854.9
     - 62.2
     - 2
     - build/plots/layout-opamp33_power.png
   * - opamp33_trim
     - 58.43 by 108.98
     - 6366.9
     - 1060.1
     - 9
     - build/plots/layout-opamp33_trim.png

The eight cells add up to 20453 um2 before the top cell's routing, against the 20000 um2 of the
stretch row area, which is judged on the top cell. The bias and trim cells take two thirds of it.
Their blocks are kept apart by the spacing between thick-oxide wells of different potentials and
round the deep n-wells of the isolated p-wells. One attempt on the bias cell, with MN4 and MBP
moved into the cascode row and the gaps between its p-tap rings closed, left its area unchanged,
because the mirror must keep 4.5 um from the deep n-well of the VBC2 replica.

.. image:: ../build/plots/layout-opamp33_protect.png
   :width: 45 %

.. image:: ../build/plots/layout-opamp33_input.png
   :width: 45 %

.. image:: ../build/plots/layout-opamp33_load.png
   :width: 45 %

.. image:: ../build/plots/layout-opamp33_bias.png
   :width: 45 %

.. image:: ../build/plots/layout-opamp33_out.png
   :width: 45 %

.. image:: ../build/plots/layout-opamp33_comp.png
   :width: 45 %

.. image:: ../build/plots/layout-opamp33_power.png
   :width: 45 %

.. image:: ../build/plots/layout-opamp33_trim.png
   :width: 45 %

Guard rings
-----------

The layout generator writes, next to each GDS, a record of every guard ring with its type, its net
and the boxes of the devices that it must enclose. ``kurstack guardring GDS RECORD`` reads both and
fails unless each ring is a closed loop of tap, contact and metal round all of its devices.
A ring can also name how it stands to a deep n-well. A p-tap ring ``inside`` one is the body
contact of an isolated p-well, and the check fails unless its tap loop lies within a single deep
n-well and off every n-well, because a ring that reached the substrate would short its net to VSS.
An n-tap ring ``round`` one closes it, and the check fails unless its tap loop lies on n-well and
that n-well meets the deep n-well under the ring's devices. Cases for each kind, with one side of
the ring removed, a ring on the substrate, a deep n-well that ends under the ring and a gap in the
n-well, are in tests/cases/guardring.
