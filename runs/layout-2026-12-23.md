# Runs of the drawn comparator, retiming flip-flop and DAC unit

Each line is one run on the extracted netlists of `make layout` (Magic,
capacitance only), with the figures it printed. The layout named is the
state of `layout/pipsa_core.py` at that run. `signoff run` lines ran the
cell's own configuration at its three corners; `signoff sim` lines ran one
bench of `signoff/pipsa.toml` with all three cells extracted.

## Comparator resolution at 0.1 mV (row at most 2200 ps)

| Layout | Run | Figures (extracted unless named) |
|---|---|---|
| first drawing, latch pair at the row's middle, pairs on neighbouring tracks | `signoff sim` comparator, tt | resolution_ps 1862.9; schematic 467.8; sn 15.7 fF, sn to sp 5.0 fF |
| sense-node tracks at the tiers' boundary | `signoff sim` comparator, tt | resolution_ps 1856.2 |
| sense nodes nearest the rows, inputs between shields | `signoff sim` comparator, tt | resolution_ps 1664.2 |
| every pair member between shields | `signoff sim` comparator, tt | resolution_ps 1877.9 |
| spare tracks between pair members, buffers beside the latch | `signoff sim` comparator, tt | resolution_ps 1519.8 |
| as above, railed devices narrow, straps within 3.2 um of the axis | `signoff run` pipsa_comparator | resolution_ps 1502.9, 2158.9, 1153.2 at tt, ss_cold, ff_hot (met); wiring 86.5 fF, 434 um2 |
| as above, SR latch at one end of the rows (not kept) | `signoff sim` comparator, tt | resolution_ps 1491.5 |
| kept layout, wiring capacitors removed from the netlist | ngspice on the extracted netlist, tt | resolution_ps 534.0 |

## Flip-flop t_ff (row 200 to 400 ps) and its rise-fall difference

| Layout | Run | Figures |
|---|---|---|
| pairs on neighbouring tracks, clock inverter on the axis | `signoff sim` retime, tt | tff_ps 473.6 and 487.0, rise_fall_ps 13.35; schematic 213.4, 0.01 |
| mirror-ordered stack between two shields | `signoff sim` retime, tt | tff_ps 475.9 and 485.6, rise_fall_ps 9.64 |
| each pair between shields, order swapped between tiers | `signoff sim` retime, tt | tff_ps 539.5 and 549.3, rise_fall_ps 9.83 |
| as above, clock inverter at the rows' end (kept) | `signoff run` pipsa_retime | tff_ps 534 to 538, 685 to 690, 441 to 443 at tt, ss_cold, ff_hot (missed); wiring 175.6 fF, 697 um2 |
| kept layout, wiring capacitors removed | ngspice on the extracted netlist, tt | tff_ps 236.0 |

## DAC unit rise-fall difference (row at most 10 ps)

| Layout | Run | Figures |
|---|---|---|
| source and cascode in two fingers each | `signoff sim` dac_unit, tt | rise_fall_ps 0.004, unit 4.358 uA (schematic 4.774 uA) |
| source and cascode single (kept) | `signoff run` pipsa_dac_unit | rise_fall_ps 0.088, 0.104, 0.104 at tt, ss_cold, ff_hot (met), unit 4.774 uA at tt; wiring 8.0 fF, 60 um2 |

## Decision path (delay bench of the modulator's configuration)

| Layout | Run | Figures |
|---|---|---|
| first retime stack | `signoff sim` delay, tt, with 8 mismatch samples | spread_ps 16.84 to 22.13, rise_fall_ps 16.86, tff_ps 584.5, resolution_ps 1527.2 |
| kept layout | `signoff sim` delay, tt, with 8 mismatch samples | spread_ps 5.06 to 9.91, rise_fall_ps 4.66, tff_ps 635.2, resolution_ps 1542.1; mismatch spread_ps up to 57.95 over samples 1 to 7, sample 8 stopped (trip point beyond -150 mV) |
| kept layout | `signoff sim` delay, ff_hot, no mismatch | spread_ps 3.22 to 19.99, rise_fall_ps 3.02, tff_ps 516.3, resolution_ps 1172.9 |
| kept layout | `signoff sim` delay, ss_cold, no mismatch | stopped: no crossing of the comparator's outputs within the half period at 0.1 mV |
| kept layout with tests/faults/d_beside_sense_node.patch | `signoff sim` delay, tt, no mismatch | spread_ps 27.84 to 31.76 (row missed, fault caught), rise_fall_ps 27.37 |

The delay_spread row was first met on the schematic; the layout makes it
miss at ss_cold. The CPU time of a delay run at one corner without
mismatch was 71 to 78 s (cpu_s); each cell configuration's whole run took
under 2 minutes of wall time.

# Second pass: chains with shared columns, packed tracks, cross links

The second drawing puts devices in chains that share source and drain
columns, runs each track only over its own net's columns and packs nets
that do not overlap onto one track, and joins each latch's cross-coupled
gates to the other side's drain with links in first-level interconnect.
The flip-flop's drivers follow the schematic's resize (xm18 and xm20
w=12, xm19 and xm21 w=4). All figures are on extracted cells unless
named. `signoff run` lines ran the cell's own configuration at tt,
ss_cold and ff_hot with `-j 2`; wiring is the cell's `wiring_fF` figure.

## Wiring and area

| Cell | First pass | Second pass (kept) |
|---|---|---|
| pipsa_comparator | 86.5 fF, 434 um2; sn 8.5 fF, outp 15.8 fF, clk 14.2 fF | 48.0 fF, 218 um2; sn 7.1 fF, outp 10.5 fF, clk 8.3 fF |
| pipsa_retime | 175.6 fF, 697 um2 (189.8 fF once the drivers were resized); sn 26.6 fF, d 30.1 fF, clkb 28.5 fF | 98.5 fF, 479 um2; sn 11.2 fF, d 19.4 fF, clkb 14.0 fF |
| pipsa_dac_unit | 8.0 fF, 60 um2 | 7.4 fF, 47 um2 |

## Comparator resolution at 0.1 mV (row at most 2200 ps)

| Layout | Run | Figures, tt / ss_cold / ff_hot |
|---|---|---|
| chains, packed tracks, pair split A B A B across the axis, no links | `signoff run` pipsa_comparator | wiring 62.8 fF; no figure: the trip point lay beyond the bench's 20 mV bracket |
| one pair device each side, cross links, SR latch outputs stacked | `signoff run` pipsa_comparator | 1136 / 2009 / 892 ps, wiring 48.0 fF (DRC failed on a link's spacing, mended next) |
| pfet latch in the order that keeps links apart, mirrored straps | `signoff run` pipsa_comparator | 1120 / 1995 / 876 ps, wiring 48.2 fF |
| as above, 0.9 um diffusion gap at the axis, buffer beside the pair chain (kept) | `signoff run` pipsa_comparator | 1088 / 1960 / 853 ps (met), wiring 48.0 fF, 218 um2 |
| sense-node buffers in the middle of both rows (not kept) | `signoff run` pipsa_comparator | 1149 / 2015 / 899 ps, wiring 52.0 fF (sn 6.7 fF, but snb 6.5 fF) |
| track pitch 0.70 um instead of 0.52 um (not kept) | `signoff run` pipsa_comparator | 1092 / 1955 / 856 ps, wiring 48.9 fF |
| sense nodes on the tracks nearest the rows, xn and xp next (not kept) | `signoff sim` comparator, ss_cold | ss_cold 1924 ps against 1960 ps kept |
| 1.5 um diffusion gap at the axis instead of 0.9 um (not kept) | `signoff sim` comparator, ss_cold | ss_cold 1957 ps |
| SR latch outputs on two tracks with the clock's between them (not kept) | `signoff sim` comparator, ss_cold | ss_cold 1945 ps against 1960 ps kept; wiring 47.3 fF, outp to outn 2.75 fF against 4.62 fF |

Which wiring costs the time: ngspice on the comparator bench's own deck at
tt, with the wiring capacitors that touch the named nets taken out of the
extracted netlist.

| Nets whose wiring was taken out | resolution_ps, layout of row 3 above | resolution_ps, kept layout |
|---|---|---|
| none | 1120.0 | 1088.3 |
| all | 515.3 | |
| sn and sp | 691.6 | |
| outp and outn | 940.9 | |
| snb and spb | 929.1 | |
| clk | 1057.2 | |
| xn, xp and tail | 1035.2 | |
| vss and vdda | 998.3 | |
| sn to sp only | | 1018.5 |
| sn and sp to the rails | | 1004.1 |
| sn and sp to snb and spb | | 1016.0 |
| sn and sp to xn, xp and tail | | 1038.3 |
| sn and sp to clk, outp and outn | | 991.3 |

## Flip-flop t_ff (row 200 to 400 ps) and its rise-fall difference

Schematic (`signoff sim signoff/pipsa_retime.toml retime --schematic`):
t_ff 199.9, 245.0 and 163.8 ps at tt, ss_cold and ff_hot, rise-fall 0.

| Layout | Run | tff_ps for decisions 1 and 0, rise_fall_ps; tt / ss_cold / ff_hot |
|---|---|---|
| chains, clock inverter at the row's end, pairs stacked | `signoff run` pipsa_retime | 347.1 and 357.5, 10.37 / 439.8 and 455.2, 15.42 / 283.8 and 291.0, 7.19; wiring 88.5 fF |
| clock inverter in the middle of both rows, cross links, one tail finger each side | `signoff run` pipsa_retime | 340.8 and 337.5, 3.36 / 424.0 and 419.8, 4.20 / 285.0 and 282.4, 2.54; wiring 97.3 fF |
| mirrored straps, pairs side by side | `signoff run` pipsa_retime | 343.0 and 337.5, 5.49 / 427.1 and 420.2, 6.97 / 286.6 and 282.4, 4.22; wiring 101.1 fF |
| as above, snb d db spb nested on four tracks | `signoff run` pipsa_retime | 339.1 and 330.0, 9.16 / 421.8 and 410.1, 11.75 / 283.4 and 276.3, 7.14; wiring 98.7 fF |
| pairs side by side again, straps placed from the shortest span up | `signoff run` pipsa_retime | 342.1 and 334.7, 7.42 / 425.6 and 416.0, 9.57 / 285.9 and 280.3, 5.62 |
| D and DB between two empty tracks (not kept) | `signoff run` pipsa_retime | 344.6 and 335.6, 9.07 / 428.8 and 417.1, 11.65 / 288.0 and 281.1, 6.92; wiring 101.0 fF |
| pairs side by side, clock inverter's drain on the DB side (kept) | `signoff run` pipsa_retime | 336.3 and 340.3, 4.01 / 418.2 and 423.3, 5.16 (missed) / 281.5 and 284.7, 3.18; wiring 98.5 fF, 479 um2 |

The clock inverter's nfet is one 0.5 um device in the middle of the row,
so its drain sits on one side of the axis; flipping it moved the
rise-fall difference from 7.4 ps one way to 4.0 ps the other at tt.

## DAC unit (row at most 10 ps)

| Layout | Run | Figures, tt / ss_cold / ff_hot |
|---|---|---|
| switch pair as before, every device a chain of one (kept) | `signoff run` pipsa_dac_unit | rise_fall_ps 0.095 / 0.111 / 0.111 (met), unit 4.774 / 4.736 / 4.775 uA; wiring 7.4 fF, 47 um2 |

## Decision path (delay bench of the modulator's configuration)

| Layout | Run | Figures |
|---|---|---|
| chains, first kept comparator (row 4 above), retime of its time | `signoff sim` delay, ss_cold, no mismatch | stopped: no crossing of the comparator's outputs within the half period at 0.1 mV; trip points -42.3 and 37.2 mV |
| kept comparator, flip-flop before its clock inverter was flipped | `signoff sim` delay, tt, no mismatch | spread_ps 7.25 to 10.34, dac1_rise_fall_ps 7.07, tff_ps 725.1 (from the CLK pin), rho 0.5887, resolution_ps 1130.5, cpu_s 131.7 |
| kept cells | `signoff sim` delay, ss_cold, no mismatch | stopped as above; trip points -39.2 and 40.5 mV |
| kept cells | `signoff sim` delay, tt, no mismatch | spread_ps 4.48 to 6.90 (met), dac1_rise_fall_ps 4.31 (met), tff_ps 725.0, rho 0.5887, resolution_ps 1127.9, cpu_s 124.0 |
| kept cells | `signoff sim` delay, ff_hot, no mismatch | spread_ps 3.67 to 11.19 (met), dac1_rise_fall_ps 3.58 (met), tff_ps 589.9, rho 0.5702, resolution_ps 885.1, cpu_s 118.7 |
| kept cells | `signoff sim` delay, tt, 8 seeded mismatch samples | spread_ps worst of the three DACs per sample 12.51, 7.63, 19.30, 14.10, 13.78, 13.48, 4.53, 18.34: 19.30 worst (met); dac1_rise_fall_ps 6.64, 7.39, 12.21, 2.54, 6.98, 1.90, 3.44, 5.82: 12.21 worst (dac1_rise_fall_mismatch missed); resolution_ps 1092 to 1228; every trip point found within the bracket |
| schematic | `signoff sim` delay, tt, no mismatch, `--schematic` | spread_ps 0.22 to 1.21, dac1_rise_fall_ps 0.17, tff_ps 516.1, rho 0.5513, resolution_ps 485.3 |
| schematic | `signoff sim` delay, ff_hot, no mismatch, `--schematic` | spread_ps 0.40 to 4.08, dac1_rise_fall_ps 0.37, tff_ps 420.0, rho 0.5402, resolution_ps 379.4 |
| schematic | `signoff sim` delay, ss_cold, no mismatch, `--schematic` | spread_ps 0.17 to 1.06, dac1_rise_fall_ps 0.10, tff_ps 672.7, rho 0.5633, resolution_ps 922.7, cpu_s 123.8 |
| kept cells with the first redraw of tests/faults/d_beside_sense_node.patch (D's tracks packed next to the shared track of sn and sp in both tiers) | `signoff sim` delay, tt, no mismatch | spread_ps 4.65 to 6.34, rise_fall_ps 4.66 (fault not caught: D sat beside sn and sp alike) |
| kept cells with D's nfet tracks beside sn only, the nfet cross links dropped (trial of the fault) | `signoff sim` delay, tt, no mismatch | spread_ps 10.90 to 13.28, dac1_rise_fall_ps 10.90 (delay_spread not caught) |
| kept cells with D's tracks beside sn only in both tiers, all cross links dropped (trial of the fault) | `signoff sim` delay, tt, no mismatch | spread_ps 10.46 to 12.53, dac1_rise_fall_ps 10.29 (delay_spread not caught) |
| kept cells with tests/faults/d_beside_sense_node.patch as committed (cross links dropped, D's tracks between sn's and sp's in both tiers) | `signoff sim` delay, tt, no mismatch | spread_ps 26.44 to 27.51 (row missed, fault caught), dac1_rise_fall_ps 26.28 |

# The DAC unit with its source resistor

The unit's 70 kOhm res_high_po (w=1, l=215.38) is drawn below the ground
rail as a serpentine of six vertical strips 1 um wide with 0.5 um gaps,
one piece of poly under the resistor marker, with a head of two 0.19 by
2 um contacts at each end. The end at xm1's source rises on second metal
to the sr track; the other joins the rail on first metal. The bench
drives D and DB from 300 ohm sources and biases the unit from a replica
of the bias block's branches (5 uA into a degenerated unit copy, 10 uA
into the cascode's). `signoff run` lines ran the configuration at tt,
ss_cold and ff_hot with `-j 2`; the figures are on the extracted cell
unless named.

| Layout | Run | Figures, tt / ss_cold / ff_hot |
|---|---|---|
| serpentine's strips solved for the body's centre line (not kept) | `signoff extract` pipsa_dac_unit | LVS failed: l=210.38 extracted against 215.38, 1 um less for each of the five bends |
| strips solved for Magic's count of the bends; bench biased by the bias block's schematic | `signoff run` pipsa_dac_unit | DRC and LVS pass, extracted l=215.38; rise_fall 0.096 ps at tt (`signoff sim`) but the row failed as not judged on a layout, since the bias block is not drawn |
| as above; bench biased by the replica of kit devices (kept) | `signoff run` pipsa_dac_unit | rise_fall_ps 0.094 / 0.064 / 0.114 (met), unit 4.999 / 4.996 / 4.999 uA; wiring 8.9 fF, 405 um2; PASS |

Each corner's deck took 0.21 to 0.28 s of ngspice analysis time; the
whole configuration ran in under a minute of wall time.

## The flip-flop's configuration with the drawn DAC unit loads

| Layout | Run | Figures, tt / ss_cold / ff_hot |
|---|---|---|
| kept flip-flop, its 18 DAC unit loads extracted (kept DAC unit above) | `signoff run` pipsa_retime | tff_ps 336.2 and 340.2 / 418.0 and 423.1 (missed) / 281.4 and 284.6, rise_fall_ps 4.01 / 5.17 / 3.19 (met); flip-flop wiring 98.5 fF; the layout fault caught; 3.0 to 3.2 s of analysis time a corner |

The figures lie within 0.3 ps of the kept flip-flop row of the second
pass. The flip-flop's bench biases its loads from diodes without the
unit's source resistor, so the units there carry well under their 5 uA
(not measured); their switch gates, which load D and DB, are the same.

# Third pass: sizes for the wiring

The third pass keeps the second drawing's floorplans and changes sizes in
the schematics and the `SIZES` table, with the layout script now drawing
the kit's low-threshold implant around a low-threshold gate. Lines marked
"probe" are ngspice on a copy of the named bench's circuit at ss_cold with
cells redrawn and extracted by `signoff extract` in a scratch copy: the
comparator's trip point found by bisection to 20 uV after a preset of
-0.25 V and of +0.25 V, then the resolution at 0.1 mV from each trip
point; the flip-flop's t_ff from the retime bench's own deck. The probe of
the flip-flop gave the same figures as `signoff run` on the kept sizes.

## What stopped the delay bench at ss_cold

| Cells | Run | Figures |
|---|---|---|
| second pass kept, DAC unit schematic | `signoff sim` delay, ss_cold, no mismatch, extracted | finished: resolution_ps 2110.5 against a window of 2110.5 ps (falling CLK pin less the clock buffer's 389.5 ps), trip points -39.91 and 41.15 mV, hysteresis_mv 0.370, spread_ps 9.00 to 10.00, dac1_rise_fall_ps 6.43, rho 0.6034, cpu_s 160.9 |
| second pass kept | `signoff sim` delay, ss_cold, no mismatch, `--schematic` | trip points -40.34 and 40.37 mV, hysteresis_mv 0.384, resolution_ps 928.2, rho 0.5642, cpu_s 142.9 |
| second pass kept | probe of the comparator bench at 3 mV, extracted | sn, sp, xn and xp at VDDA (1.710 V) 50 ps before the rising edge; xn at 0.06 V 400 ps after it (schematic 200 ps); sn and sp fall together to 0.84 and 0.89 V before they part; sn reaches 0.34 V 1100 ps after the edge (schematic 459 ps); SR latch outputs cross 1436 ps after the edge (schematic 598 ps) |

The trip points of about -40 and +40 mV are DAC0's step across R0 and are
the same on the schematic, and the hysteresis left after them is 0.37 mV
against 0.38 mV, so the reset is complete. The comparator is simply slow:
at ss_cold its sense nodes meet near 0.86 V, where the latch's standard
nfets barely conduct, and the wiring doubles each node's capacitance. The
second pass's stop came from that resolution lying a few picoseconds past
the window.

## Comparator resolution at 0.1 mV, ss_cold

| Change from the second pass | Run | resolution_ps after 0 / after 1 | wiring |
|---|---|---|---|
| none | probe | 1986.7 / 2015.7 | 48.0 fF |
| latch nfets and pfets w=2 | probe | 1837.3 / 1827.4 | 50.1 fF |
| latch nfets w=2 | probe | 1858.6 / 1863.2 | 50.1 fF |
| latch nfets w=3 | probe | 1929.8 / 1939.0 | 52.1 fF |
| latch pfets w=2 | probe | 1987.7 / 1993.4 | 48.0 fF |
| tail w=4 in two fingers | probe | 1993.4 / 2005.3 | 49.7 fF |
| sense-node buffers doubled (nfet 1, pfet 2) | probe | 2062.0 / 2066.2 | 47.9 fF |
| SR latch nfets w=1 | probe | 1916.3 / 1896.7 | 48.0 fF |
| latch nfets low-threshold, in the extracted netlist only | probe | 1556.2 / 1545.0 | 48.0 fF |
| latch nfets low-threshold, drawn | `signoff run` pipsa_comparator | 947.2 / 1555.0 / 762.1 ps at tt / ss_cold / ff_hot (met); DRC and LVS pass | 48.0 fF |
| as above, latch nfets w=2 | probe | 1527.2 / 1525.7 | 50.1 fF |
| as above, SR latch nfets w=1 (kept) | probe | 1449.4 / 1432.5 | 48.0 fF |
| as above, SR latch pfets w=3 | probe | 1484.8 / 1475.4 | 51.7 fF |
| kept | `signoff run` pipsa_comparator, `-j 1` | 867.0 / 1454.5 / 700.7 ps at tt / ss_cold / ff_hot (met); DRC and LVS pass | 48.0 fF, 218 um2 |

## Flip-flop t_ff (row 200 to 400 ps), decisions 1 and 0

| Change from the second pass | Run | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| none | probe | 328.7, 332.7 | 409.0, 414.1 | 274.8, 278.0 |
| clock inverter pfet w=6 in two fingers | probe | 314.5, 318.5 | 388.3, 393.4 | |
| latch nfets low-threshold | probe | 313.0, 316.2 | 389.5, 393.6 | |
| both | probe | 298.8, 302.0 | 368.8, 372.9 | 250.8, 253.3 |
| both, tail w=4 in two fingers (kept) | probe | 291.5, 294.8 | 360.1, 364.2 | |
| kept | `signoff run` pipsa_retime, `-j 1` | 291.5, 294.8; rise_fall 3.21 | 360.3, 364.4; rise_fall 4.10 | 244.1, 246.7; rise_fall 2.57 |
| kept, with tests/faults/d_beside_sense_node.patch redrawn | fault run of `signoff run` pipsa_retime | rise_fall 16.07 to 32.08 ps over the corners, caught | | |

Wiring of the kept flip-flop 98.8 fF, 479 um2; DRC and LVS pass. The
second pass's record gave 336 to 340, 418 to 423 and 282 to 285 ps for the
same drawing; the probe of that drawing from the current tree gave the
figures in the first line.

## Decision path (delay bench of the modulator's configuration)

Every line is `signoff sim signoff/pipsa.toml delay` with the kept cells;
"extracted" lines use the drawn comparator and flip-flop and the DAC unit's
schematic.

| Netlist | Corner | spread_ps | dac1_rise_fall_ps | rho | resolution_ps | Other |
|---|---|---|---|---|---|---|
| extracted | ss_cold | 5.71 to 6.36 | 5.35 | 0.5925 | 1529.9 | trip points -39.84 and 41.25 mV, hysteresis 0.366 mV, kickback 24.7 mV common and 12.0 mV differential, cpu_s 190.1 |
| extracted | tt | 3.96 to 6.12 | 3.75 | 0.5732 | 906.7 | trip points -40.43 and 42.44 mV, hysteresis 0.370 mV, kickback 29.1 and 12.1 mV, cpu_s 230.4 |
| extracted, 8 seeded mismatch samples | tt | worst of the three DACs per sample 18.54, 11.42, 14.38, 11.75, 12.06, 13.39, 11.78, 19.11: 19.11 worst (met) | 1.86, 4.55, 1.97, 3.13, 3.88, 1.06, 5.32, 6.39: 6.39 worst (met) | 0.5700 to 0.5732 | 885.8 to 985.6 | every trip point found within the bracket (-96.98 to 100.26 mV), cpu_s 183.8 to 240.5 a sample |
| extracted | ff_hot | 1.92 to 10.07 | 1.83 | 0.5557 | 735.4 | hysteresis 1.658 mV, kickback 32.5 and 15.9 mV, cpu_s 256 |
| schematic | ss_cold | 0.28 to 0.84 | 0.10 | 0.5588 | 667.4 | trip points -40.35 and 40.38 mV, hysteresis 0.383 mV, kickback 36.9 and 14.8 mV, cpu_s 214.7 |
| schematic | tt | 0.27 to 1.12 | 0.16 | 0.5469 | 399.5 | trip points -41.04 and 41.07 mV, hysteresis 0.740 mV, kickback 44.8 and 15.0 mV, cpu_s 200.2 |
| schematic | ff_hot | 0.35 to 3.73 | 0.32 | 0.5360 | 324.6 | trip points -39.07 and 39.09 mV, hysteresis 3.991 mV, kickback 47.9 and 21.1 mV, cpu_s 234.8 |

On the extracted core rho spans 0.5557 to 0.5925 over the corners, so at
ss_cold the DAC pulse comes about 60 ps later than the 0.58 of a period up
to which the ideal loop loses under 0.5 dB. No row judges rho.

The same bench on the schematic before the resizes (a copy of the
previous commit, `--schematic`, ff_hot) gave hysteresis 4.275 mV and
kickback 49.6 and 22.5 mV, against 3.991, 47.9 and 21.1 mV now, so the
comparator's hysteresis and kickback are unchanged in kind.

Before the resizes the schematic gave rho 0.5513, 0.5642 and 0.5402 at
tt, ss_cold and ff_hot, and the extracted cells of the second pass 0.5887,
0.6034 and 0.5702. The schematic flip-flop alone (`signoff sim
signoff/pipsa_retime.toml retime --schematic`) now gives t_ff 180.0,
221.6 and 146.7 ps at tt, ss_cold and ff_hot, against 199.9, 245.0 and
163.8 ps before.

## Start-up

| Netlist | Run | Figures |
|---|---|---|
| extracted comparator and flip-flop | `signoff sim` startup, tt | startup_ns 452.5 (met), trim code 6, ready_ns 133.2; 304 s of ngspice analysis |
| schematic | `signoff sim` startup, tt, `--schematic` | startup_ns 452.5 (met), trim code 6, ready_ns 133.2; 425 s of ngspice analysis |

## Faults of the modulator's configuration on the drawn flip-flop

Each patch now also changes the layout script, and the fault entries
rebuild the drawing with `make layout`. These lines ran the row's bench
at tt by hand in a patched copy, with the flip-flop redrawn and extracted;
the fault runs of `signoff run` (every corner) were not run.

| Fault | Run | Figures |
|---|---|---|
| retime_bypassed | `signoff sim` delay, tt, no mismatch | spread_ps 368.44 to 369.44 (delay_spread missed, so caught), dac1_rise_fall_ps 13.68, cpu_s 257.2 |
| retime_on_comparator_edge | `signoff sim` startup, tt | startup_ns 587.5 (startup missed, so caught), trim code 6 |
