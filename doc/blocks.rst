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
pipsa_intcap     p n range rst t0 t1 t2 t3 vdda vss (base, step, copybase, copystep)  trimmed floating capacitor bank
pipsa_rccal      encal charge clk range t0 t1 t2 t3 vrep vref out outb vdda vss       replica RC, divider, comparator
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
so its parasitic is balanced. Its instance parameters are the floating
capacitance (both halves together) of the main bank's fixed part
(``base``) and trim step (``step``), and the same for each of the three
50 MHz copies (``copybase``, ``copystep``), which RANGE low switches in.
The copies are sized apart from the main bank because the switches' off
capacitance leaves part of them connected at 200 MHz. ``rst`` high
shorts ``p`` to ``n``.

The code (t3..t0, 0 to 15) switches only part of each node's capacitance,
so the steps are sized from what the code does not switch. We measure C1
and C2 in place, with every block on the nodes, with the loop_rc bench.
At tt the code 6 gives the nominal values in the table below, and one code
is nominal divided by the number of codes' worth given there. The replica
follows the same rule, half a code lower, so that its truncating search
rounds, and the codes' worth was set from the codes that the modulator's
own start-up latches at ss_cold (0) and ff_hot (15).

The calibration's comparator inside pipsa_rccal is clocked by the charge
switch's own gate drive, two inverters later, so it decides once a pass on
a held replica, and the window is the charge register's three periods at
every corner. The ``clk`` port, the sequencer's gated clock, only times the
discharge of the replica, which waits for the clock's low phase.

===== ======== ============== =============
Node  Range    Nominal (tt)   Codes' worth
===== ======== ============== =============
C1    200 MHz  4.124 pF       35
C1    50 MHz   16.174 pF      32
C2    200 MHz  0.750 pF       32.7
C2    50 MHz   3.000 pF       30.5
===== ======== ============== =============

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
flip-flop and driver delay, 258 ps at tt, whatever the comparator input.
The retiming stage's D and DB lines each carry 18 DAC unit switch gates,
and ``dout`` carries the output pin.
