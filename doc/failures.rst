Design failures
===============

Each failure met while designing, with its cause and the fix. Figures are
from schematic runs at tt unless a corner is named.

Transconductors and common-mode feedback
----------------------------------------

Gm1 HD3 was -57.6 dBc at -4 dBFS.
   The split tails' output conductance is strongly nonlinear at their 0.35 V
   of VDS. Tying the pair bodies to their sources (isolated p-well) and a
   larger pair raised the tail VDS by about 85 mV and gave -69 dBc at tt and
   -62 dBc at ss_cold. The -75 dBc line of the plan's budget is still missed;
   it stays open for the model to judge its effect on SNDR.

Gm1 input noise is 68 to 73 nV/rtHz against a 41 nV/rtHz budget.
   The kit's nfet_01v8 has a thermal noise factor near 2.2, so each
   150 uA tail alone contributes about 55 nV/rtHz at the input. Fixed later
   by degenerating the tails and loads (the in-band noise notes below).

The first integrator's in-band noise was 316 uV rms against 100 uV.
   Front-end bench at tt, 200 MHz, DAC1 all one way, from the first bin of a
   2^16-sample record to f_B. Noiseless stand-ins put 212 uV on Gm1's tails,
   209 uV on DAC1's shared bias line, 71 uV on the DAC units' own sources,
   57 uV on the loads and 55 uV on the degeneration resistor's flicker
   noise. Degenerating the tails (1.33 kOhm, biased from a like-degenerated
   reference inside Gm1) and the DAC sources and their replicas (70 kOhm)
   brings it to 107 uV at tt and 109 uV at ff_hot. Not fixed; the row stays
   pending (the next two notes and runs/frontend-attempts.md).

Degenerated loads met the noise row but broke start-up.
   Low-threshold loads over 2 kOhm gave 94 uV at tt and 97 uV at ff_hot. At
   enable x1 starts at VDDA, and with the load gates still low the loads sit
   in triode, where the resistor alone sets x1 near 1.4 V, above the CMFB
   sense pairs' input range. The CM loop then recovered over about 1 us and
   the startup bench read a mean of 0.14 against the 0.3 input. A stronger
   plain replica in the preset lifted the gates in time but x1 still took
   over 300 ns to reach VCM. The loads are back to the first cut's; a CMFB
   amplifier with an input range up to about 1.5 V would allow them.

Degenerated tails took Gm1's HD3 to -49 dBc at tt and -38 dBc at ff_hot.
   The pair's sources follow the input down by 0.13 V at -4 dBFS, and the
   tails, already 0.2 V lower because of their resistors, left saturation
   at the negative peaks. A low-threshold input pair lifts the sources by
   0.11 V, which gives -82, -74 and -71 dBc at tt, ss_cold and ff_hot.

The IREF pin rose to the supply once the DAC replicas were degenerated.
   The replicas hold the pin near 1.25 V, where the series nfet switch had
   no overdrive, so the bench's reference ran out of compliance and the DAC
   units carried 4 uA at tt and 2 uA at ss_cold. A PMOS switch, on when
   ``en`` is high, passes the pin with a few mV of drop.

Gm1's tails stayed off for 200 ns after enable in the first degenerated cut.
   A 10 uA reference charged 960 um2 of tail gates, so x1 sat at the supply,
   the CMFB output railed, and x1 then settled at 1.41 V with the loads in
   triode; the startup bench read a mean of 0.14 against the 0.3 input. Tail
   devices of w=80 l=1 and a 40 uA reference current charge the gates in
   about 40 ns.

The DAC current settled within 1% 230 ns after enable instead of 75 ns.
   The degenerated replicas hold vbdac 0.45 V higher, which 10 uA from the
   pin charges more slowly, and wider cascodes loaded vbcas. Cascodes of
   w=2 and a 10 uA cascode bias branch give 205 ns at tt. The window of the
   startup row begins only after RDY, at about 133 ns.

Both CM loops were unstable without compensation (-34 and -7 deg).
   Two high-impedance poles, the load gates and the output common mode.
   Miller capacitors from each output to the load gates fixed it (at least
   66 deg at every corner and range).

The CMFB output could not reach 0.26 V at ss_cold.
   A plain difference-pair output cannot pull that low. An NMOS output sink
   fixed it.

A -48 mV common-mode offset at ss_cold.
   Channel-length modulation in short mirror devices. Longer mirrors and a
   wider sink cut it to -37 mV at ss_cold and -17 mV at tt.

The first loop-gain formula of the cmfb bench had the wrong sign.
   A check on a test loop with a known answer caught it before any figure
   was used.

x1 stayed near 0 V for 300 ns after enable in the first whole-modulator run.
   At enable the outputs sat low, the Gm1 pair had no drain voltage, and the
   CMFB amplifier slews the load gates with about 7 uA into 3.7 pF. A 1:4
   CMFB output mirror was tried first and dropped the phase margin to 21 deg,
   because the mirror pole fell below the new crossover. The fix parks the
   load gates at VSS in power-down and ties them to a 40 uA replica load for
   the first eight counts of the hold, so the CM loops take over about 85 ns
   before RDY.

Start-up missed 500 ns at ss_cold after a supply ramp (537.5 and 587.5 ns).
   With the supplies ramped from 0 V in 200 ns and EN 100 ns later, RDY
   found x1 488 mV above VCM and x2 284 mV below it, x2 at 108 mV and q at
   156 mV differential. The preset's replica sets the load gates 16 to
   54 mV below their final level at every corner, so the outputs end the
   preset at VDDA, and the CMFB amplifier, whose degenerated sense pairs
   give little current for a large error, had not brought them to VCM by
   RDY (schematic). At x2's 0.8 V the pfet reset switch has 160 kOhm, so the DACs,
   which run through the hold, charged C2. From a long power-down the hold
   happened to leave x2 near zero, and the startup bench passed. The fix
   adds an nfet to the reset switch and, while ``rst`` is high, gives each
   CMFB amplifier four times its sense tail current and half its
   degeneration. The CM loops then cross unity about 2.4 times higher with
   60 to 75 degrees of margin. A full short of the degeneration rang.
   The startup_ramp bench now reads 452.5 ns at every corner and both
   signs (schematic, CI run of 21c1d4e, ``runs/startup-ramp.md``).

Capacitor banks
---------------

The 50 MHz bank was 3.5 times the 200 MHz one instead of four times.
   The off capacitance of the range and trim switches leaves part of the
   copies connected at 200 MHz. The three copies now have their own size
   (ccopy), and both sizes of C1 and C2 were solved from an AC measurement of
   the effective capacitance in place, with every block on the nodes: 4.08
   and 16.13 pF for C1, 0.75 and 3.00 pF for C2.

The first trim-switch sizing left 0.9 pF stuck on x1 at 200 MHz.
   The switches were sized for 1% of the period, which made their off
   capacitance large. Trim switches now have an off capacitance of 20% of
   their capacitor and range switches 5%.

Bias and RC calibration
-----------------------

The IREF input switch was too weak at ss_cold.
   A w=2 series nfet had no overdrive there because of body effect, so the
   pin rose to 1.66 V and only 6.7 uA got through. A w=10 switch drops
   20 mV.

One wide device stood for 18 DAC units in the bias bench.
   w=36 mirrored 18% high against w=2 because the kit's model bins differ.
   The bench now carries 18 separate units. The same effect makes one
   w=60 l=1 tail about 4% high against the w=4 vbn reference.

The supply current of the bias bench rang by about 3 uA.
   The trapezoidal rule rang on the switched nodes. The benches use Gear
   integration.

The vcm switch leaked 100 nA at ff_hot.
   An l=0.15 pfet. At l=0.5 the leakage with en low is 0.11 nA.

The bias overshot six times at start-up and settled in 69 ns.
   Smaller PMOS gates and a weaker kick that trips earlier give 2.4 times
   and 55 ns.

The range copies loaded the replica node with range high.
   The two ranges differed by 7.5% in the replica. Minimum switches in the
   copies and a balance plate bring it to 0.2%.

Comparator kickback flipped calibration decisions 100 mV from the trip.
   vref came from 21 kOhm with only 5 fF on it. 200 fF on vref fixes it,
   leaving about 6 mV of offset, which is centred at tt.

Small capacitor units widened the replica's RC spread to 0.758 to 1.275.
   The MIM edge term. Single plates like those of pipsa_intcap give 0.783
   to 1.236.

The calibration left -3.2% at ss_cold and hit the end of the code at ff_hot.
   ff_hot needed a trim factor of 1.28 against the bank's 1.25, and the
   truncating search lost up to one code at ss_cold. The replica is now
   built half a code below the loop's banks, so the same search rounds, and
   the banks' range was widened (below).

The trim moved only the MIM bank, so the loop's R*C stayed 5 to 12% low at ff_hot.
   Of C1 in place about a quarter, and of C2 over a third, is capacitance
   that the code does not switch (the base plates, the 50 MHz copies seen
   through their off range switch, the blocks on the node), while the
   replica was 97.5% bank. The loop_rc bench now measures C1 and C2 in
   place at the code that the modulator's own start-up latches, and each
   bank's step is sized from its node's untrimmed share, so that code 6 is
   nominal at tt and 0 and 14 land at ss_cold and ff_hot.

The modulator latched code 5 where the rccal bench gave 6.
   The sequencer's register starts the charge about 190 ps after the edge
   that clocks the comparator copy, so the window is that much short at
   200 MHz. Worse, the discharge switch followed the end of the charge at
   once and pulled vrep down before the copy had resolved a difference of a
   few mV, so codes near the switch point depended on a race. The discharge
   now waits for the copy's clock to fall, the rccal bench has the short
   window, and the replica resistor was set from the modulator's own runs.

At 200 MHz the modulator's code spread over the corners was a code narrower than the rccal bench's.
   The charge ends 0.2 to 0.35 ns after the copy's clock edge, and the
   replica still rises by about 57 mV/ns while the copy evaluates, which
   takes longer at ss_cold. The loop's banks are sized to the spread that
   the modulator's own calibration shows, not the rccal bench's. The
   comparator is now clocked when the charge ends (below).

With mismatch the calibration comparator's offset moved the code by one step.
   The copy was the main comparator, whose 1 um input pair (about 9 mV
   offset sigma) is kept narrow for its kickback into q. One code moves
   the replica by about 21 mV, so the rccal error spread from -5.1 to
   +5.2% over eight samples. The calibration now has its own comparator
   inside pipsa_rccal, the same circuit with a 2 um2 input pair and longer
   latch devices, which gives -3.2 to +0.6%. Its larger kickback raises
   vref by up to 14 mV at 200 MHz while it is clocked every period, so the
   rccal bench now clocks it every period as the sequencer does, and the
   loop's 200 MHz banks were sized again (C1 35 codes' worth, C2 32.7).
   Three of the sixteen samples still land one code low at 200 MHz.

Three of sixteen mismatch samples still landed one code low at 200 MHz.
   The comparator decided on the sequencer's clock edge while the replica
   still rose, so how late it sampled added to its offset, and at 200 MHz
   a fraction of a code of offset took the decision below code 6. The
   comparator is now clocked inside pipsa_rccal by the charge switch's own
   gate drive, two inverters later, so it compares a held replica over a
   window of exactly three periods. The replica resistor and the range
   balance plate put the decision at code 6.5 to 6.625 at tt in both
   ranges, and the eight samples fall between 6.125 and 6.75, all at code
   6 (-0.24 to +0.57%). Two further draws of eight reached 6.0 and 7.0
   while still latching code 6, so the margin is thin; neither a larger
   input pair nor larger latch devices narrowed the spread.

The power-down bench read 14.5 uA at ff_hot on the merged calibration.
   VDDD's current grew over the first 420 ns after power-up to 71 uA and
   then fell back to 0.77 uA, inside the bench's averaging window. The
   calibration comparator sat in reset in power-down, and its SR latch
   ended high in one rerun and low in another. Which devices drew the
   current was not found. Since the comparator now sits deciding a
   discharged replica against vref pulled to VDDA, its output stays low in
   power-down, VDDD draws a steady 0.77 uA from 50 ns on, and the bench
   reads 1.29 uA.

The loop was solved for a 150 ps flip-flop delay while the circuit has 258 ps.
   rho at 200 MHz was 0.53 against 0.552. The loop is now solved at the tt
   delay (rho 0.5516 and 0.5129), which raised C1 by 1.1% and R0 to
   6.39 kOhm, and the agree bench's ideal reference uses the same rho.

The drawn core moved the loop delay from rho 0.5516 to 0.5803 at tt.
   The loop was solved for the schematic's flip-flop delay, but the delay
   bench now starts at the CLK pin, through the clock gate and buffer, and
   the extracted comparator, flip-flop and DAC units add their wiring:
   rho is 0.5803, 0.5989 and 0.5623 at tt, ss_cold and ff_hot. On the
   ideal loop (48 records at -4 dBFS) the old a0 cost about 1 dB at
   ss_cold. The loop is solved again at the tt figure and R0 lengthened
   to 6.78 kOhm (a0 1.044); C1 stays, which leaves a1 1.4% under its
   solution, half of one trim step (``runs/loop-resolve.md``).

The first CI run on the drawn core took 94.9 minutes, over the 80 allowed.
   The extracted comparator, flip-flop and DAC units roughly doubled the
   CPU of every bench that clocks the modulator, and tran and agree hold
   most of it. Device evaluation dominates those runs, much of it on
   devices that do not move, such as the sequencer's kit cells after RDY.
   ngspice's bypass in the whole-modulator and startup decks takes a
   fifth to a third off their CPU; two clean-clone runs then took 73.8
   and 62.0 minutes. A looser trtol, tried as well, moved the integrator
   swing and was not used (``runs/ci-time.md``).

The startup bench took RDY's operating point for its rise, and missed a fault.
   With bypass in the startup deck, the flip-flop clocked on the
   comparator's edge (a planted fault) left RDY at 0.81 V in the operating
   point at ss_cold. The bench took the first sample above half VDDD as
   RDY's rise, 2.5 ps into the record, sampled DOUT before enable and
   stopped on a level between logic levels, so the fault gave no figure
   there instead of a failing one. RDY's rise is now the first rise after
   enable (``rise_after`` in ``pipsa/bench.py``), in the startup, agree and
   loop_rc benches; on the same records the fault gives 1117.5 ns at
   ss_cold and the design's figures do not move (452.5 ns).

Power-down drew 332 uA at ff_hot in the first whole-modulator run.
   The start-up preset of the load gates was still asserted in power-down,
   so the replica load fought the CMFB's clamp to VSS through its switch.
   The preset is now gated by en, which gives 1.15 uA.

Comparator, retiming flip-flop and DAC unit
-------------------------------------------

t_ff was 356 ps in the first cut.
   The NAND SR latch switched q and qb one after the other, and two driver
   stages followed it. The symmetric latch was merged into mirrored drivers
   (each sense node pulls its own line up and, inverted, the other line
   down), and the local clock inverter was skewed: 232 ps, then 258 ps after
   the mismatch fixes below. The 150 ps target is still missed; the delay is
   fixed and enters rho.

The comparator had 16 mV of hysteresis.
   The NAND SR latch loaded the regeneration nodes with gate capacitance
   that depends on the stored decision. Inverters into a NOR latch brought it
   to -0.1 mV without DAC0.

The delay bench started from the latches' metastable point.
   The operating point left the DACs starved for several periods, which
   skewed the trip points. Fixed with initial conditions on the latches and
   one warm-up cycle.

The mismatch spread was 33.8 ps with 0.5 um DAC switches.
   A 60 mV Vgs difference in one switch pair moved the steering point near
   the top of the gate swing, where the edge is slow. 1 um switches give
   22.6 ps worst over eight samples.

Hysteresis was 15.7 mV at ff_hot.
   The comparator's kick into q (113 mV common mode) is made differential by
   DAC0's decision-dependent impedance. A 1 um input pair cut the kick to
   64 mV and the hysteresis to 5.6 mV, at the cost of about 9 mV offset
   sigma and 911 ps resolution at ss_cold.

The planted fault "retiming stage clocked on the comparator's edge" is not caught by delay_spread.
   Clocked on the rising edge, the flip-flop resolves long before the
   comparator's latch changes, so it always takes the previous decision and
   every DAC edge comes a constant period late. A sound spread measurement
   cannot see a constant delay; the bench stops with an error instead. The
   entry stays and is listed as a miss. The same patch is also aimed at the
   startup row, where the extra period of loop delay shows, and a second
   slip that lets the comparator drive the DACs is caught by delay_spread.

The extracted comparator resolved 0.1 mV in 1.86 ns at tt, against 0.47 ns on the schematic.
   In the first drawing the regeneration nodes sn and sp carried about
   16 fF of wiring each, 5 fF of it between them on neighbouring tracks of
   the channel and on parallel risers, and the SR latch's outputs 7.6 fF
   between each other. Spare tracks between the members of each pair, the
   sense nodes nearest the rows, the latch pair beside the axis and the
   straps within 3.2 um of it gave 1.50 ns at tt and 2.16 ns at ss_cold,
   which meets the 2.2 ns row with little margin. In the delay bench at
   ss_cold, with DAC0 and C2 behind R0, the comparator still had not
   resolved 0.1 mV when the falling edge came, so delay_spread cannot be
   measured there and fails. The channel itself is the limit: without its
   wiring the cell resolves in 0.53 ns. Not fixed.

The extracted comparator's trip point moved by 5 to 17 mV while the layout was reworked.
   The capacitances of sn, xn and their neighbours differ by up to 1 fF
   from those of sp and xp, mostly because the A B B A input pair is not
   its own mirror image. The delay bench finds the trip point by bisection,
   and an untrimmed comparator offset is allowed, so it is left as drawn.

The extracted flip-flop's rising and falling decisions differed by 13.4 ps.
   D and DB, and the sense nodes, sat on neighbouring tracks, so each saw
   different neighbours (DB beside snb, sn beside spb), and the clock
   inverter stood on the axis between the two halves. Each pair now lies
   between shields and swaps its order between the two tiers, and the clock
   inverter moved to the row's end: 3.5 ps in the flip-flop's bench, and
   a delay spread of 9.9 ps at tt against 22.1 ps before.

The extracted DAC unit sank 4.36 uA against the schematic's 4.77 uA.
   Its current source and cascode had been split into two 1 um fingers,
   and the narrow devices carry less current than one of 2 um. They are now
   drawn as single devices.

The extracted flip-flop's t_ff is 538 ps at tt and 690 ps at ss_cold, against a 200 to 400 ps row.
   The channel puts 20 to 25 fF of wiring on each of D, DB, sn, sp and the
   inverted clock. Not fixed; a denser drawing, with the pairs routed
   within the rows instead of in the channel, is the way to mend it.

delay_spread_mismatch reached 58 ps on the extracted cells.
   The schematic gave 22.6 ps with 2.4 ps of margin before any wiring, and
   the extracted D and DB edges are slower, so a switch pair's mismatch moves
   the steering point further in time. One sample's trip point lay beyond
   the bench's bracket of plus and minus 150 mV (comparator offset plus
   the DAC0 step). Not fixed.

In the first chained drawing the extracted comparator's trip point lay beyond its bench's 20 mV bracket.
   The input pair was split into a finger of each device on both sides of
   the axis, so xn and xp both crossed it on stacked tracks, and so did sn
   and sp through the latch's cross-coupled gates. Each net then met
   different neighbours from its partner. Now one pair device stands on
   each side, the cross-coupled gates reach the other side's drain through
   short links in first-level interconnect, so sn and sp share one track as
   mirror images, and a pair that must cross takes neighbouring tracks in
   swapped order in the two tiers.

Two cross links shorted sn to sp.
   Each link rises from its gate to its own height and then runs across.
   Where a drain column lay beyond the other side's gate, that gate's rise
   crossed the first link. The latch is now ordered with both gates outside
   both drains, and the script refuses a link at the gates' own height that
   would pass another gate contact. A link that ran at the gate contacts'
   height of the flip-flop's latch pfets also crossed the wider clock
   inverter's diffusion; links now stand beyond the lowest gate contact
   that they pass.

LVS found the flip-flop's keepers 0.645 um wide instead of 0.42 um.
   In a chain, the wider neighbour's diffusion ran 145 nm past the shared
   column and reached the long keeper gate, whose edge is only 140 nm from
   the column. A wider device's diffusion now stops at a narrower
   neighbour's column.

The extracted flip-flop's rising and falling decisions differed by 7.4 ps at tt.
   Its clock inverter nfet is one 0.5 um device in the middle of the row,
   and its drain, on the D side, coupled the inverted clock to sn and xn
   more than to sp and xp. Flipped, with its drain on the DB side, the
   difference is 4.0 ps the other way (5.2 ps at ss_cold).

The second drawing still leaves the comparator too slow at ss_cold.
   Shared columns, packed tracks and the cross links cut the comparator's
   wiring from 86.5 to 48.0 fF and the flip-flop's from 176 to 98.5 fF. The
   comparator now resolves 0.1 mV in 1.09 ns at tt and 1.96 ns at ss_cold
   (schematic 0.47 and about 0.92 ns); in the delay bench at ss_cold it has
   still not resolved when the falling edge comes, so delay_spread is not
   measured there. Taking only the wiring of sn and sp out of the
   extracted netlist of a close drawing took 1.12 ns at tt to 0.69 ns:
   their 7 fF each is spread over
   risers, links, a strap, their tracks and the couplings to snb, xn and
   the rails, and the sense-node buffers cannot stand beside both the
   latch and the SR latch. The flip-flop's t_ff is 423 ps at ss_cold
   against 400 ps. Not fixed.

The layout fault stopped being caught once the flip-flop's sense nodes shared a track.
   Packed next to that shared track, D sat beside sn and sp alike over a
   few micrometres, and the delay spread stayed at 6.3 ps. Beside sn alone
   it reached 13.3 ps. The fault now also drops the latch's cross links,
   so sn and sp each cross the axis on a track of their own, and packs D
   between them in both tiers: 27.5 ps at tt, caught.

The first drawing of the DAC unit's source resistor extracted 5 um short.
   The six strips of the serpentine were solved so that the body's centre
   line was 215.38 um long, but Magic counts each bend as its gap less one
   width, so LVS read l=210.38 against the schematic's 215.38. The strips
   are now solved for Magic's count, and the extracted l is 215.38.

The DAC unit's row failed as not judged on a layout.
   Its bench took vbdac and vbcas from the bias block, which is not drawn,
   so signoff held the row to the schematic. The bench now biases the unit
   from a replica of the bias block's two branches in kit devices, the
   degenerated unit copy at 5 uA and the cascode's diode at 10 uA.

The delay bench stopped at ss_cold with the extracted comparator.
   The trip points of about -40 and +40 mV are DAC0's step across R0, as on
   the schematic, and the sense and x nodes are back at VDDA before each
   rising edge, so the reset was not the cause. The comparator resolved
   0.1 mV in 2.11 ns, just the time from its own rising clock to the
   falling edge at the CLK pin: at ss_cold its sense nodes meet near 0.86 V,
   where the latch's standard nfets barely conduct, and the drawn wiring
   doubles each node's capacitance. Wider latch, tail or buffer devices
   gained at most 8%, since they add their own capacitance and lengthen
   the rows. Low-threshold latch nfets and SR latch nfets of 1 um bring it
   to 1.45 ns in the comparator bench and 1.53 ns in the delay bench at
   ss_cold, where delay_spread now gives 6.4 ps.

The extracted flip-flop's t_ff was 409 to 414 ps at ss_cold, against 400 ps.
   Its clock inverter drives 14 fF of wiring on the inverted clock, which
   starts the evaluation, and its latch meets the same weak point at
   ss_cold as the comparator's. A clock inverter pfet of 6 um, a tail of
   4 um and low-threshold latch nfets give 360 to 364 ps at ss_cold and 244
   to 247 ps at ff_hot. With both cells resized, the delay bench at tt on
   the extracted core gives 19.1 ps of delay spread and 6.4 ps of DAC1
   rise-fall difference in the worst of 8 mismatch samples, where the
   second drawing gave 19.3 and 12.2 ps.

The flip-flop's layout fault patch no longer applied.
   Its last lines of context still held the DAC unit's floorplan, which had
   been taken out of the layout script. It is now made against the script
   as it stands, and caught: a rise-fall difference of 16 to 32 ps.

The modulator's faults in the flip-flop changed only its schematic.
   Once the modulator's configuration uses the drawn flip-flop, the drawing
   would no longer match the patched schematic, and the layout script
   refuses to redraw the bypassed flip-flop, whose inputs then need a track
   in the pfet tier. Each patch now also changes the layout script's table
   or tracks to match, and the fault entries redraw with ``make layout``.
   At tt the bypassed flip-flop gives a delay spread of 369 ps and the
   flip-flop clocked on the comparator's edge a start-up of 587.5 ns.

Benches
-------

The first CI run on the drawn core failed on the pending list.
   A trial configuration of kind analog failed each row whose bench held
   an undrawn block, so every measured row of the modulator went into
   ``signoff/pending``. The modulator's own configuration is judged as a
   model, whose rows take the netlists as given, so nothing failed under
   those rows and sign-off failed each as stale. They are removed.

The bias bench gave no figure once the DAC unit was drawn.
   It read the unit's source device's vdsat by its schematic name, and the
   extracted devices are renumbered, so the measure found nothing and every
   figure that rested on it was void. The bench now prints the source's VDS
   from the unit's labelled nets (0.28 V at tt, 0.26 V at ss_cold).

A sequencer check took 2.4 minutes for 44 clock periods.
   The analysis step of 10 ps also capped ngspice's time step. Every bench
   now gives a step of a twentieth of the clock period, which took the same
   run to 22 seconds.

A 2 ps analysis step made one delay corner take 4 minutes.
   A 10 ps step, and ngspice driven through a pipe so that the kit loads
   once, brought it to about 1 minute.

The comparator bench's trip-point search never ended.
   A vector made by ``let`` belongs to the plot that is current, and each
   ``tran`` makes a new one, so the search's bounds were lost after the
   first run and every later run repeated the same input. The bench now
   keeps its vectors in the ``const`` plot and returns to it after every run.

The bias bench's supply current included the IREF reference.
   The reference model drew from the same VDDA. It now has its own supply
   where a current is judged.

The first tran run did not finish within its 100 minutes.
   Each 2048-cycle record took over 64 CPU minutes with Gear integration,
   and the machine was shared with other benches. Trapezoidal integration
   gave the same bitstream as Gear in a 300 ns whole-modulator run and took
   25% less CPU, so the whole-modulator benches use it; the bias and
   power-down benches keep Gear, where the trapezoidal rule rang on the
   supply current. tran and agree now come first in the configuration so
   that they start at once.

The startup row failed in the first whole CI run, and a tran record died in the second.
   Each whole-modulator ngspice run holds about 0.7 GB, mostly the kit's
   models. tran and agree start four and five runs in one of signoff's
   eight slots each, so over 30 ran at once on this 23 GB machine and the
   kernel's out-of-memory killer stopped some. In two clean-clone runs
   here its log gave the killed ngspice processes; one was a tran record,
   and each time the startup deck at ss_cold had stopped with its log cut
   off. The CI run printed only that the startup row failed. We first
   took it for a time-out, because the deck had taken 18 and 19 minutes of
   wall time at tt and ff_hot against its 20, and raised the limits (60
   minutes for startup, 105 for agree); the next clean-clone run showed the
   kill. Every ngspice run of the command benches now takes one of the
   machine's slots (one a core, at most one per 2 GB), shared through lock
   files, and the longest records take free slots first. Every bench now
   prints its CPU time (cpu_s, or ngspice's analysis time in its log).

A new mismatch draw spread the DAC edge by 27.52 ps.
   In the clean-clone CI run of 21c1d4e delay_spread_mismatch read 27.52 ps
   at tt sample 3 and 25.06 ps at sample 8 (limit 25 ps), against at most
   17.08 ps in the runs before. The reset nfet added to pipsa_intcap is off
   in the delay bench, but its C2 copy comes before the comparator in the
   deck, so every later device draws other mismatch values. Without the
   nfet the same sample reads 15.68 ps at most (``runs/ci-benches.md``).
   The delay path is unchanged, and the new draws show a mismatch it does
   not hold within 25 ps. Not yet mended.

Decision path
-------------

A single DAC unit's rising and falling edges differed by up to 21 ps with mismatch.
   Worst of the eight seeded samples at tt, in DAC2 and DAC0, which have one
   unit each. A unit's current moves from one output to the other while the
   falling one of D and DB passes the one that is already high, so the
   slope of the pull-down sets how far the switch pair's threshold mismatch
   moves the edge. The w=1 pull-downs were slow. Pull-downs of w=4 and
   pull-ups of w=12 cut it to 11.9 ps and the mismatch spread from 22.6 to
   12.9 ps (``runs/edge-skew.md``). A wider switch pair was tried first and
   made the nominal spread worse (12.9 ps), because it slowed D and DB.

Model and loop as built
-----------------------

model_tran missed after the CMFB hold boost (1.09 dB against 1 dB).
   In the clean-clone CI run of 21c1d4e tran read 56.61 dB on transistors
   at tt (record 1 at 53.90 dB) and the model 57.71 dB, both at 200 MHz
   with noise and distortion in band up to f_B. The records now start from
   a settled reset state. With the hold port tied to VSS the same circuit
   reads -0.82 dB, and the circuit before the change -0.46 dB
   (``runs/ci-benches.md``), so the miss comes with the new start state of
   every record. The decks then moved from Sparse 1.3 to KLU, which rounds
   otherwise and so re-draws every record's trajectory: in the clean-clone
   CI run of 48dec31 tran read 57.14 dB and the model 57.26 dB (0.12 dB),
   noise and distortion in band up to f_B.
   The row holds again, but no cause was mended; the figure moves by about
   a decibel with any change of the records' start.

a1 of the loop was 5% under its solved value at tt.
   The model bench fits the loop's elements from its sampled pulse
   response. Gm2 in place was 51.8 uS, not 50 uS, and C1 had been sized
   1.4% under the solved a1, so a1 read 1.981 against 2.090 and the
   project's row loop_coefficients failed at 5.20%. Gm2's degeneration
   went from l=175 to l=182: Gm2 50.3 uS, a1 2.046, a0 1.061, 2.10% at tt,
   200 MHz (``runs/model-sndr.md``).

The model's pulse response missed the transistors' by 4.6% at ff_hot.
   q follows x2 with a gain under 1 (0.955 at ff_hot, 0.985 at tt), as
   DAC0's output resistance divides against R0, and the model had q = x2
   - R0 I0 d0. The model now carries ``q_gain``, fitted with the other
   elements: 0.94% at ff_hot and 0.84% at tt, 200 MHz.

The delay and cmfb benches held R0 at its old length.
   Both still drew R0 at l=18.5 after the loop was solved again at
   l=19.7. They now match ``pipsa_mod2``.

The sinc3 decimator missed setup by 2.5 ns at the slow corner.
   The flow mapped the integrators' adders onto the kit's full-adder
   cells, 0.75 ns a carry at ss, 100 C, 1.60 V. With the adder map
   emptied, ABC builds the adders from gates and the routed setup slack is
   +0.53 ns at the slow corner.

The model read 2.22 dB better than the transistors on tran's four records.
   Clean-clone CI run of 7de9a68, tt, 200 MHz: 59.30 dB against 57.08 dB,
   against the project's row model_tran of 1 dB. Record 3 run again on
   the transistors without its injected noise gave 56.63 dB against the
   model's 59.94 dB, so the gap was not the noise. Replaying that record's
   decisions and input into the model and regressing the difference in x1
   on candidate terms pointed at a loss of about 0.7% of x1 at each DAC1
   edge. Each DAC unit's switch pair is in triode with its gates at VDDD,
   so the node under the pair sits at the conducting output's voltage; at
   an edge it moves to the other output's, and its capacitance takes
   charge in proportion to x1. x1 carries the signal at about half the
   input's amplitude, and the edge density follows the signal, so the
   loss shows as HD3 (-60.6 dBc on the transistors, -77 dBc on the model).
   A DC sweep of a unit against its output voltage was flat (0.003%), so
   the unit's output resistance is not the cause. The model bench now
   measures the switch nodes' capacitance in a block run (16 DAC1 units
   and DAC2's unit, outputs held 0.2 V apart, D toggling): 10.8 fF for
   DAC1, 0.67 fF for DAC2 at tt. The model takes that share of x1 or x2
   at each edge. Record 3 without noise then reads 56.15 dB against the
   transistors' 56.63 dB. Fed with each record's own noise, the model's
   figure still moves by up to 2 dB with its start state: from eight
   states 50 uV apart it read 58.13 dB, 1.05 dB over the transistors, as
   those states fell into two or three trajectories. tran now runs each
   record from sixteen x1 start states 2 mV apart and sums the powers
   (``runs/model-tran.md``). The pulse-response fit now takes the switch
   nodes as measured; before, it read their loss as leakage and the model
   counted it twice.

A delay bench ran out of its 20 minutes behind eight long records.
   Clean-clone CI run of 4a1a0f6: agree's five inputs had become one record
   of 1401 periods at each corner and range, so four tran records and four
   agree records of half an hour each held all eight of the machine's
   simulation slots. The delay bench's session at mismatch sample 2 waited
   about 17 minutes for a slot and was stopped after 18 of its trials. A
   first fix left the last slot to runs shorter than 5 us; in the next run
   that slot stood idle while three of agree's records waited, so it was
   taken out again. The time-outs of the benches that wait for those slots
   are now at least 45 minutes of wall time, since a bench of a few CPU
   minutes may wait half an hour for a slot.

CI ran past its 120 minutes after the start-up-ramp bench came in.
   The clean-clone run of 21c1d4e took 111.1 minutes and 775 CPU minutes on
   this project's 8-core machine, and on the CI machine the same benches
   were stopped at 120 minutes. The machine was full through the whole spec
   check, so only less CPU could shorten it. Three cuts went in. Under
   signoff's start-up file ngspice had solved every deck with Sparse 1.3;
   KLU takes a third less CPU on the whole modulator. The loop model ran in
   Icarus at 11 to 15 CPU seconds a 2^16-period record; Verilator's build
   of the same sources writes the same bytes in 0.18 s. The model, agree and
   tran benches each made their own block runs, 21 sets where 14 differ;
   each is now made once a run and read by the others. The clean-clone run
   of 48dec31 took 55.5 minutes and 369 CPU minutes (``runs/ci-time.md``,
   ``runs/cpu.md``, ``runs/ci-benches.md``).

A larger time step at 200 MHz moved the pulse fit's small elements.
   The same run took a largest step of a fifth of a period in every
   whole-modulator deck, and the model's delay tables at 20 ps. At 50 MHz
   the fitted a1 and a0 stayed within 0.1% and the pulse error fell; at
   200 MHz Gm3 moved by 17%, G1 by 63% at tt and to a negative value at
   ss_cold, and tran_sndr, whose records take the step alone, read
   56.04 dB against 57.08 dB. At 200 MHz the decks keep a twentieth of a
   period (``bench.largest_step``).
