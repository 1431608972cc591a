Blocks and their ports
======================

PIPSA is one loop of two gm-C integrators, a StrongARM comparator, a
retiming flip-flop and three current DACs. This page fixes the ports,
levels and currents of every block so that each file under ``netlist/``
can be designed and simulated on its own, and so that ``pipsa_mod2`` only
wires them together. Every block is a hand-written subcircuit on
``sky130_fd_pr__nfet_01v8``, ``sky130_fd_pr__pfet_01v8``,
``sky130_fd_pr__res_high_po`` and ``sky130_fd_pr__cap_mim_m3_1``. The
sequencer alone uses ``sky130_fd_sc_hd`` cells, simulated at transistor
level from the kit's netlist.

Signal conventions
------------------

All differential quantities are taken p minus n. A differential current is
the current into the p node minus the current into the n node.

* The integrator nodes are x1p/x1n (Gm1 output, Gm2 input) and x2p/x2n
  (Gm2 output). The comparator input q is x2 through R0, with DAC0 at q.
  Every one of these nets sits at VCM, 1.1 V.
* A DAC unit sinks its current from its ``outp`` when ``d`` is high, so
  a decision of 1 lowers x1, x2 and q.
* The transconductors are non-inverting: a positive input raises the
  output. The resonator Gm3 is wired with its outputs crossed at the top,
  so x2 feeds back into x1 with a negative sign.
* Control inputs are at VDDD levels. Both supplies have the same value at
  every corner, so no level shifter is needed.
* RANGE high selects 200 MHz, RANGE low 50 MHz.

Ports
-----

================ ==================================================================== ===========================================
Block            Ports, in order                                                      Function
================ ==================================================================== ===========================================
pipsa_bias       en iref vbn vcm vbdac vbcas vdda vss                                 beta multiplier, start-up, VCM, IREF mirror
pipsa_gm1        inp inn outp outn vcmfb vbn preset vdda vss                          first transconductor with PMOS loads
pipsa_gm2        inp inn outp outn vcmfb vbn preset vdda vss                          second transconductor with PMOS loads
pipsa_gm3        inp inn outp outn vbn en vdda vss                                    resonator, current outputs only
pipsa_cmfb       outp outn vcm vcmfb vbn en vdda vss                                  continuous-time CM amplifier for one stage
pipsa_intcap     p n range rst t0 t1 t2 t3 vdda vss (cnom, ccopy)                     trimmed floating capacitor bank
pipsa_rccal      encal charge range t0 t1 t2 t3 vrep vref vdda vss                    replica RC and reference divider
pipsa_comparator clk inp inn outp outn vdda vss                                       StrongARM with NAND SR latch
pipsa_retime     clk inp inn d db dout vddd vss                                       falling-edge sense-amplifier flip-flop
pipsa_dac_unit   d db outp outn vbdac vbcas vss                                       5 uA cascoded unit and switch pair
pipsa_clkgate    clk en ckg ck vddd vss                                               clock gate at the first gate, clock buffer
pipsa_seq        ckg en cmp ck calck rst preset charge encal t0 t1 t2 t3 rdy vddd vss synchroniser, hold, SAR
pipsa_mod2       inp inn iref clk en range dout rdy vdda vddd vss                     the modulator
================ ==================================================================== ===========================================

Bias outputs
------------

``vbn`` is the gate of a diode-connected ``nfet_01v8 w=4 l=1`` that
carries 10 uA. Every NMOS tail in the transconductors and CMFB amplifiers
is a scaled copy of that device at ``l=1``, so a tail of N times 10 uA is
``w=4N l=1``. ``vbn`` is pulled to VSS while ``en`` is low.

``vbdac`` and ``vbcas`` bias the DAC unit: a source ``nfet_01v8 w=2 l=2``
at 5 uA under a cascode ``nfet_01v8 w=2 l=0.5``. They come from IREF, which
is 10 uA into the pin, mirrored into two such replica units. With ``en``
low the IREF pin is disconnected, so the external reference sees an open
input and draws no current.

``vcm`` is 1.1 V at VDDA = 1.8 V, a ratio of res_high_po resistors, and
drives gates only. It is released to VSS while ``en`` is low.

Currents
--------

=================== ============================== =========================================
Block               VDDA current                   Note
=================== ============================== =========================================
pipsa_bias          40 uA with VCM                 within 1% of final 100 ns after en
pipsa_gm1           300 uA, plus DAC1's 80 uA      split tails, 150 uA a side, Gm1 200 uS
pipsa_gm2           about 80 uA                    Gm2 50 uS
pipsa_gm3           5 uA                           Gm3 about 8 uS
pipsa_cmfb          20 uA each                     phase margin at least 55 deg, both ranges
pipsa_comparator    15 uA average at 200 MHz       0.1 mV resolved before the falling edge
pipsa_rccal         20 uA while encal is high      off otherwise
=================== ============================== =========================================

Capacitor banks
---------------

``pipsa_intcap`` is a floating capacitor between ``p`` and ``n`` built
from ``cap_mim_m3_1`` halves with their bottom plates on opposite nodes,
so its parasitic is balanced. Its instance parameter ``cnom`` is the
floating capacitance of the main bank at mid trim, trimmed as
``cnom * (0.75 + code / 30)``, code 0 to 15 from t3..t0. RANGE low switches
in three copies of the whole trimmed bank, each of ``ccopy``. The copies are
sized apart from the main bank because the switches' off capacitance leaves
part of them connected at 200 MHz. Both sizes are set at the top from an AC
measurement of the effective differential capacitance in place, so that C1
is 4.08 pF and 16.13 pF and C2 is 0.75 pF and 3.00 pF effective at tt.
``rst`` high shorts ``p`` to ``n``.

Start-up
--------

In power-down every tail, DAC and the IREF path are off, the CMFB amplifiers
park the load gates at VSS, and the integrator nodes rest at VDDA with no
path to ground. From enable until the hold counter reaches 8, ``preset``
ties each stage's load gates to a replica load carrying 40 uA, which brings
the outputs near VCM far faster than the CMFB amplifier can slew the load
gates. The CM loops then settle for about 17 cycles before RDY.

Loop timing
-----------

The comparator decides on the rising edge of the internal clock ``ck``
and holds its decision in its SR latch. The retiming flip-flop samples
that latch on the falling edge of ``ck`` and drives D and DB to every DAC
unit through mirrored drivers, so the loop delay is half a period plus the
flip-flop and driver delay, about 150 ps, whatever the comparator input.
The retiming stage's D and DB lines each carry 18 DAC unit switch gates,
and ``dout`` carries the output pin.

Drawn cells
-----------

The comparator, the retiming flip-flop and the DAC unit are drawn by
``layout/pipsa_core.py`` with gdstk, straight from the kit's layers, and
``make layout`` writes ``build/gds/CELL.gds`` (``make pictures`` redraws
``doc/layout_CELL.png`` from them). Each cell is its own top cell
with every port labelled on metal. The script reads the connections from
the cell's netlist in ``netlist/`` and takes every size from the ``SIZES``
table at its top, so a resize is one line there and one in the netlist.

Each cell has a row of nfets over the ground rail and a row of pfets under
the supply rail, with their taps under the rails. Devices stand in chains
that share a source or drain column with their neighbour, so a node
between two series or parallel devices is one contact column and no wire.
The remaining terminals rise on first metal to horizontal second-metal
tracks in the channel between the rows, the nfets to the lower tracks and
the pfets to the upper ones, and a third-metal strap joins a net's two
tracks. A track runs only over its own net's columns, and nets that do not
overlap share one, each on the lowest free track in the order that
``PLANS`` gives, so the sense nodes lie nearest the rows. The cross-coupled
gates of each latch are joined to the other side's drain by short links in
first-level interconnect under the risers, so sn stays in the left half and
sp in the right, and the two share a track as mirror images. The rows are
mirrored about the cell's axis, and the straps of a pair stand at mirrored
places. Where the two members of a pair must both cross the axis (D and DB,
the flip-flop's inversions snb and spb, the SR latch's outputs), they take
neighbouring tracks, and the member nearer the row in the lower tier is the
farther one in the upper, so that each sees nearly the same wiring.

The comparator's input pair stands one device on each side of the axis, in
one chain with the tail finger and the latch nfet of its side, and a dummy
whose terminals are all tied to ground, which LVS drops, ends each chain.
The pair is no longer interdigitated: in the first drawing of this layout,
with a finger of each device on both sides, xn and xp both crossed the axis
on stacked tracks, and with the other imbalances of that drawing the trip
point moved beyond the comparator bench's 20 mV bracket. The flip-flop's
tail, clock inverter pfet and output drivers are drawn as equal fingers,
one tail finger on each side of the axis and the clock inverter in the
middle of both rows; the DAC unit's current source and cascode stay single
devices, because two narrow fingers carried about 9% less current than the
schematic's one.

The extracted netlists stand in every bench that simulates these cells
(``[[cell]]`` entries of the modulator's configuration), and each cell has
a configuration of its own with one row on the cell alone. The figures
below come from ``signoff run`` of those configurations (extracted layout,
capacitance only, run of 2026-12-23).

================= ========= ========= =================================== =========================================
Cell              Area      Wiring    Row                                 tt / ss_cold / ff_hot
================= ========= ========= =================================== =========================================
pipsa_comparator  218 um2   48 fF     resolution at 0.1 mV, at most       1088 / 1960 / 853 ps (met)
                                      2200 ps
pipsa_retime      479 um2   99 fF     t_ff, 200 to 400 ps                 340 / 423 / 285 ps (missed)
pipsa_dac_unit    47 um2    7 fF      rise-fall difference, at most       0.10 / 0.11 / 0.11 ps (met)
                                      10 ps
================= ========= ========= =================================== =========================================

The comparator must decide before the falling edge retimes its decision,
with 300 ps left for the flip-flop. The flip-flop's range keeps the DAC
pulse's delay between 0.54 and 0.58 of a 200 MHz period, where the ideal
loop loses under 0.5 dB. The DAC unit's bench drives D and DB from equal
300 ohm sources, so its figure shows only the drawn pair's imbalance.

The wiring still costs speed. On a drawing close to the kept one
(1120 ps at tt), ngspice on the comparator bench's deck with the wiring
capacitors taken out gave 515 ps against 468 ps for the schematic, and
with only those of sn and sp taken out 692 ps. The schematic flip-flop gives a t_ff of 200, 245 and 164 ps
at tt, ss_cold and ff_hot.
