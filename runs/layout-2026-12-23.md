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
