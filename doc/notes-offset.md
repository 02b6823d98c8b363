# IF offset spread

The untrimmed IF offset comes from the quad switches' Vt mismatch and the load resistors' mismatch.
On the extracted core it had grown to a standard deviation of 3.86 mV over seeds 1 to 40 at tt,
against 2.85 mV on the schematic, and nearly all of the growth was in the quad. We now draw the quad
switches at L = 0.3 um instead of 0.15 um (still ten 4 um fingers each), with the VLOCM replica XMNR
at the same 4/0.3 finger, so SP still sits near 0.35 V. Each side's four cc bottom plates are painted
into one metal3 plate and the strap above them is gone. The spread on the extracted core is now
2.61 mV, and the quad's share fell from 3.24 to 1.80 mV. The load is now the larger share.

## Offset budget by block

Each figure is the standard deviation of the midscale offset over the seeds, read as the trim
bench reads it (code 16, LO on, no RF, 27 C, averaged over the last 48 LO periods of 30 ns), with the
mismatch of one block kept and every other block's switched off. The kit's mismatch terms for
nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 divide by sqrt(w l mult), and these models pass
mult nowhere else, so raising mult to 1e12 on an instance removes its mismatch and leaves the device
as it was. The runs were scratch decks over scratch copies of the cells file, not a switch in the
product. With every block kept, the scratch deck reads exactly what the trim bench read (seed 1,
-5.097206 mV; seed 19, -10.865330 mV).

| Block | Extracted before | Extracted after | Schematic before | Schematic after |
|---|---|---|---|---|
| quad | 3.243 | 1.795 | 2.241 | 1.427 |
| load | 1.740 | 2.124 | 1.971 | 2.073 |
| sinks | 0.003 | 0.003 | 0.003 (20 seeds) | not run |
| gm and cc | 0.001 | 0.001 | 0.002 (20 seeds) | not run |
| DAC | 0.057 | 0.059 | 0.053 (20 seeds) | not run |
| bias | 0.054 | 0.059 | 0.041 (20 seeds) | not run |
| all blocks | 3.861 | 2.610 | 2.851 | 2.411 |

All figures are in mV over seeds 1 to 40 unless marked. The extracted "all blocks" figures are from
the trim bench itself. The match and the decoder kept no mismatch in the one-block runs.

- A 40-seed standard deviation carries about 11 % of statistical error (one sigma).
- The extraction numbers its devices afresh after any layout change, so a seed's draws land on
  other devices before and after. Only spreads compare, never single seeds. The load is unchanged,
  yet its three extracted and schematic estimates read 1.74, 2.12 and 1.97 mV. Pooled, that is
  about 1.95 mV.
- The schematic keeps its instance order, so its quad figures before and after use the same draws.
  Their ratio (0.64) is the kit's Vt spread ratio for one w=40 nf=10 device (0.60) times the rise in
  sensitivity below (1.06).

## Why the spread grew on extraction

The switches' common sources see the wiring capacitance at SP and SN and, through the 2 pF of cc, at
XP and XN too. At 2 fLO the cc is only 16 ohm, so both count alike. By a C dV/dt estimate (150 fF
and the LO's slope at the gates), the capacitor current in each LO crossing is of the order of the
0.5 mA sink current, and a Vt mismatch steers part of it to one IF side. Two sensitivities were read on the nominal circuit (mismatch off) at tt:

| Core | Offset step, XM1 2 % wider (mV) | Offset per mV of XM1 Vt (mV/mV) |
|---|---|---|
| Extracted, L 0.15 | 0.842 | 0.766 |
| Schematic, L 0.15 | 0.556 | 0.573 |
| Extracted, L 0.3 | 1.128 | 0.803 |
| Schematic, L 0.3 | 0.710 | 0.609 |

The Vt figure is XM1's gate driven 2 mV above LGP through a source in the scratch netlist, and it
is the one that multiplies the Vt spread. The width step grows with L because a longer switch at the
same current runs at a higher overdrive, where 2 % of beta is worth more Vt. With the kit's geometry
factors, each 4/0.15 finger also draws about 15 % more Vt spread than one nf=10 device of 40/0.15,
which the schematic simulates.

We moved or removed extracted capacitors in the L 0.15 netlist to find where they count:

| Edit of the extracted netlist | XM1 2 % step (mV) |
|---|---|
| none | 0.842 |
| SP and SN to VSS (36.9 and 39.6 fF) moved to XP and XN | 0.820 |
| SP and SN to VSS removed | 0.715 |
| XP and XN to VSS (12.3 and 12.5 fF) removed | 0.803 |
| SP and SN to IFP and IFN (17.9 fF a side) removed | 0.777 |
| SP to XP and SN to XN (99.8 fF, beside cc) removed | 0.840 |

Each femtofarad on the node costs 3.1 to 3.6 uV of step, whether it sits at SP or at XP. Putting cc's
bottom plate on XP and XN would move that capacitance to the inverter outputs and buy almost
nothing. The move of all 36.9 fF lowered the step by 2.6 % and the conversion gain by 0.09 dB at tt
(14.315 against 14.405 dB, a 250 ns screening transient), so we kept the bottom plate on the quad
side. Merging the plates removed the strap and the gaps between units, which took 2.0 fF off SP and
3.8 fF off SN in the core (5 fF a side in an extraction of cc alone). The quad's one-block spread
moved from 1.806 to 1.795 mV with that change, so the gain from it is small.

| Net | Total before (fF) | Total after (fF) | Shunt before (fF) | Shunt after (fF) | To VSS after (fF) | To IFP and IFN after (fF) |
|---|---|---|---|---|---|---|
| SP | 167.6 | 163.2 | 67.8 | 64.7 | 34.9 | 15.7 |
| SN | 170.3 | 163.9 | 70.5 | 65.4 | 35.8 | 15.7 |
| XP | 151.1 | 150.1 | 51.3 | 51.6 | 12.6 | 0 |
| XN | 151.2 | 150.2 | 51.4 | 51.7 | 12.8 | 0 |

"Shunt" leaves out the coupling from SP to XP (and SN to XN) beside cc, which is in parallel with
cc. The wider finger pitch at L 0.3 lowered the coupling from SP and SN to the IF nodes from 17.9 to
15.7 fF. The switches' gate capacitance doubled, and that is in the device model, not in these
wiring figures. It is why the Vt sensitivity rose from 0.766 to 0.803.

## Switch size

The quad fingers and XMNR were changed in the extracted L 0.15 netlist, then read with mismatch off.
The Vt ratio is the kit's formula for one finger against 4/0.15.

| Finger (um) | Offset per mV of Vt | Vt spread ratio | Product |
|---|---|---|---|
| 4/0.15 | 0.766 | 1 | 0.766 |
| 4/0.25 | 0.814 | 0.658 | 0.536 |
| 4/0.3 | 0.811 | 0.575 | 0.466 |
| 4/0.4 | 0.808 | 0.471 | 0.381 |
| 4/0.5 | 0.808 | 0.407 | 0.329 |
| 6/0.2 | 0.850 | 0.614 | 0.522 |
| 6/0.3 | 0.873 | 0.453 | 0.395 |
| 8/0.15 | 0.853 | 0.657 | 0.560 |

Length buys more than width for the same gate area, because the kit's geometry factor falls with L.
The limit is the switch margin at the LGP peak, which shrinks as L grows. On the schematic headroom
bench it read 0.098, 0.061, 0.048 and 0.038 V at ss_hot_high for L = 0.15, 0.3, 0.4 and 0.5 um. We
took 0.3 um, which keeps about two thirds of the old margin there and raised the conversion gain at
tt by 0.1 dB.

### VLOCM and headroom at L 0.3

Run: `signoff sim benches/crossings.toml headroom --corner C --schematic`.

| Corner | VLOCM (V) | SP in .op (V) | Least sink VDS (V) | Switch margin (V) |
|---|---|---|---|---|
| tt | 1.208 | 0.375 | 0.447 | 0.397 |
| ss_cold | 1.263 | 0.375 | 0.445 | 0.162 |
| ss_hot | 1.136 | 0.315 | 0.385 | 0.300 |
| ff_cold | 1.187 | 0.349 | 0.427 | 0.745 |
| ss_cold_low | 1.171 | 0.300 | 0.370 | 0.401 |
| ff_hot_low | 1.117 | 0.333 | 0.407 | 0.320 |
| ff_hot_high | 1.218 | 0.417 | 0.493 | 0.081 |
| ss_hot_high | 1.231 | 0.394 | 0.465 | 0.061 |
| ff_cold_high | 1.294 | 0.438 | 0.517 | 0.502 |

VLOCM rose by 17 to 81 mV against L 0.15, since the longer replica needs more gate drive, and SP stayed within
0.30 to 0.44 V.

## Trim over 40 seeds

Run: `signoff sim signoff/drifold.toml trim --corner tt --samples 40`, on the extracted core.

| Figure | Before (0b726d3) | After (ae56baa) |
|---|---|---|
| Untrimmed, standard deviation, seeds 1 to 40 | 3.861 mV | 2.610 mV |
| Untrimmed, standard deviation, seeds 1 to 20 | 4.777 mV | 2.521 mV |
| Untrimmed, mean | -1.175 mV | -1.189 mV |
| Untrimmed, worst | -10.865 mV (seed 19) | -8.396 mV (seed 2) |
| Trimmed, worst (held at -40 and 85 C) | 0.705 mV (seed 13) | 0.854 mV (seed 8) |
| Codes chosen | 9 to 22 | 11 to 18 |
| DAC step, 8 codes from midscale | 1.23 to 1.69 mV, mean 1.48 | 1.32 to 1.83 mV, mean 1.61 |

Every trimmed offset is within the specification's 3 mV. The DAC step rose by 8 %, because the
longer switches leave a higher impedance at the IF nodes.

The trim range left over for the macro's own wiring is read at the worst seed. After the change,
seed 2 reads -8.40 mV at midscale and trims at code 11 with 1.73 mV a code, so 11 codes (about
19 mV) are left in the same direction and 20 codes (about 35 mV) the other way. Before it, seed 19
read -10.87 mV and trimmed at code 9 with 1.50 mV a code, which left 9 codes (about 13.5 mV).

## Corners

Extracted core at the four corners, after the change. The before column is the README's run at
bffbff9, whose netlists and layout draw the same core as 0b726d3. s11 at ss_cold, ss_hot and
ff_cold read -32.46, -20.11 and -19.25 dB again on 0b726d3.

| Figure (bench) | Limit | tt | ss_cold | ss_hot | ff_cold | tt before | ss_hot before |
|---|---|---|---|---|---|---|---|
| cg_db (conv_gain) | at least 8 dB | 14.501 | 16.459 | 11.592 | 13.892 | 14.41 | 11.98 |
| if_mhz (conv_gain) | 9.9 to 10.1 | 9.9999 | 9.9999 | 9.9997 | 9.9999 | 9.996 | 10.000 |
| s11_db (s11) | at most -8 dB | -27.37 | -32.02 | -20.01 | -19.21 | -27.4 | -20.1 |
| pdd_mw (power) | at most 7 mW | 5.136 | | | | 5.15 | |
| iip3_dbm (model) | at least -10 dBm | 0.01 | -2.62 | 1.63 | -0.15 | 0.10 | 1.50 |
| gain_error_db (model) | at most 0.5 dB | 0.109 | 0.138 | 0.112 | 0.047 | 0.09 | 0.09 |
| core_gain_db (core_gain) | at least 6 dB | 12.258 | 13.838 | 9.913 | 12.360 | 12.16 | 10.28 |

The gain rose about 0.1 dB at tt and both cold corners and fell 0.39 dB at ss_hot, where the switch
margin is least. The model's other parameters at tt are Gdel 5.378 mS, Zconv 748.7 ohm, fp 85.0 MHz,
c3 -3.84 per V^2 and a sink current of 0.521 mA (739.6 ohm, 91.6 MHz and -3.75 before).

## Layout

The quad keeps its 2 x 2 cross and outline (40 x 19.61 um). The fingers are drawn at a 0.59 um
pitch, the dummies are nf 2 at the same L, and the source lanes are placed from the centre line so
that they stay over the sink's drain lanes. `signoff run signoff/drifold_core.toml --only drc,lvs`
passes, and the extracted netlist holds no capacitance from LGP or LGN to GP or GN. The LO lines
couple 2.75 and 2.71 fF (LGP) and 2.43 and 2.41 fF (LGN) to SP and SN, so the feedthrough stays
balanced. The planted layout fault, regenerated for the new `layout/quad.tcl`, still sends XM3's
drains to the IFP bar, and LVS fails on it. Every patch in `tests/faults/` applies.

## Commands

| Run | Command | CPU |
|---|---|---|
| Trim, 40 seeds | `signoff sim signoff/drifold.toml trim --corner tt --samples 40 -j 3` (before), `-j 2` (after) | 84 and 61 min |
| Corners | `signoff sim signoff/drifold.toml conv_gain --corner C`, and model, s11, power (tt) | 16 and 26 min, s11 and power not timed |
| Core row | `signoff sim signoff/drifold_core.toml core_gain --corner C` | 11 min |
| Headroom | `signoff sim benches/crossings.toml headroom --corner C --schematic` | about 1 min a corner |
| Layout | `make build`, `signoff run signoff/drifold_core.toml --only drc,lvs` | seconds |
| Capacitance | `signoff extract signoff/drifold_core.toml drifold_core`, summed by net | seconds |

The one-block, sensitivity and screening readings (833 in all, 13 s each, 183 CPU-minutes) and
four 250 ns gain screens were plain ngspice decks over scratch copies of the trim bench's cells
file, outside the project.
