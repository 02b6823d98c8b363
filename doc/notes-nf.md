## Noise figure

The DSB noise figure is an estimate from .noise at the two held switching states (`benches/nf.sp`),
not a periodic noise result. On the extracted core it read 14.71 dB at ss_hot against the 14 dB of
the stretch row, with 12.65 dB at tt, 10.83 dB at ss_cold and 11.71 dB at ff_cold. We broke the
output noise down by block, found that the stages after the gates make most of it, and raised the
termination from 100 to 200 ohm a side behind a retuned L-section. The first recorded attempt meets
the row with 12.30 dB at ss_hot and keeps every binding row, so no second or third attempt was made.

### Where the noise comes from

The breakdown is the nf deck of each corner with `noise v(ifp,ifn) vrfp lin 1 2.44g 2.44g 1`, whose
last argument makes ngspice keep the output noise of every device. The shares below are the mean
of the two held states, which agree within 0.1 points. Devices of the extracted core are renumbered,
so each was put in its block by its gate net (GP and GN for the gm nfets, the pfet gate nets for the
gm pfets, PBT for the tail, NBS for the sinks, LGP and LGN for the quad), the core's res_high_po_5p73
as the load and its res_high_po_0p35 as the gm bias resistors. Every other core device is counted as
the DAC. The shares add up to the total output noise within 1e-5.

Share of the output noise at 2.44 GHz in percent, extracted core unless marked:

| Block | tt | ss_cold | ss_hot | ff_cold | ss_hot, schematic | ss_hot, 200 ohm match |
|---|---|---|---|---|---|---|
| Source (2 x 50 ohm) | 7.3 | 11.1 | 4.6 | 9.1 | 5.2 | 7.9 |
| Termination | 7.8 | 8.5 | 6.4 | 8.6 | 7.3 | 9.8 |
| Match inductor loss | 0.7 | 0.9 | 0.6 | 0.7 | 0.6 | 1.4 |
| gm nfets | 22.7 | 22.0 | 23.2 | 23.9 | 25.8 | 21.0 |
| gm pfets | 19.2 | 17.5 | 17.6 | 20.5 | 19.8 | 15.9 |
| Tail | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| gm bias resistors | 0.3 | 0.3 | 0.3 | 0.3 | 0.4 | 0.5 |
| Sinks | 26.5 | 26.5 | 27.4 | 25.3 | 29.1 | 24.9 |
| Quad | 8.3 | 7.6 | 11.4 | 5.0 | 4.0 | 10.8 |
| Load | 4.3 | 3.4 | 5.4 | 4.2 | 4.9 | 5.0 |
| DAC | 1.9 | 1.5 | 2.0 | 1.5 | 1.9 | 1.8 |
| Bias and decoder | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| Bench IF load (10 kohm) | 0.8 | 0.8 | 1.0 | 0.7 | 0.9 | 0.9 |
| F_held (output noise over the source's at 290 K) | 14.9 | 9.8 | 24.0 | 12.0 | 21.0 | 13.8 |

The first five columns are commit 0b726d3, the last is commit 9d9cb86.

- Everything behind the gates (gm, sinks, quad, load, DAC) makes 87 % of the output noise at ss_hot,
  and the termination only 6.4 %. The termination adds 0.8 to 1.4 times the source's share over the
  corners, as a matched shunt termination does, and that ratio does not fall with a larger resistor.
- The sinks are the largest single block. Their noise current enters SP and SN directly, beside the
  RF current that cc delivers, while their gm carries no signal. In the held state at ss_hot on the
  schematic each sink has 4.3 mS at 0.58 mA and a VDsat of 0.22 V, against 10.6 mS for an inverter.
- The tail and the bias reach the IF as common mode only and give nothing differential.
- The quad gives 11.4 % extracted against 4.0 % on the schematic at ss_hot. The extraction adds
  about 170 fF at each of SP and SN (E6), through which the switches' own noise reaches the IF, so
  less capacitance there should lower the noise too.
- The fixture's source resistors carry `temp=16.85` for 290 K, but ngspice 45 as installed gives a
  resistor the noise of (temp + 300.15) K: 50 ohm with temp=0, -10.15 and 100 read 300.15, 290.00
  and 400.15 K in a two-resistor deck. The source therefore reads 317 K, and F_held reads 0.09 high
  (0.02 dB at ss_hot before the change, 0.03 dB after). We leave the fixture as it is, because the
  error is small and on the safe side.

### Choice of the first attempt

Once the termination is matched, the power delivered to the gates grows with its resistance, so
doubling it halves every contribution behind the gates relative to the source, while the
termination's own share stays near the source's. From the ss_hot column, F_held should fall from 24
to about 13.3, or 2.6 dB. The change is in the match alone, which is a schematic block with board
inductors, so no layout, LVS or other block is touched. A quieter sink needs a new reference
geometry in the bias, the sink's netlist and layout together, and the planted sink fault
regenerated, and from the table even a silent sink is worth only 1.4 dB at ss_hot. More inverter
current needs a wider tail and gm stack in the layout and takes headroom from the tail. Both were
kept for later attempts. The cost of the match change is gain above 15 dB, which takes IIP3 down dB
for dB, and a higher Q in the L-section (1.7 against 1.0).

### Attempt 1: 200 ohm termination (commit 9d9cb86)

| Part (each side) | Before | After |
|---|---|---|
| Series inductor, board model of Q 12 | 4.1 nH with 5.3 ohm | 6.1 nH with 7.8 ohm |
| Shunt MIM at the gate | 15 x 15 um | 14.2 x 14.2 um |
| Termination, two res_high_po_5p73 in parallel | l=2.2 (200 ohm each) | l=5.78 (400 ohm each) |
| DC block and centre-tap MIMs | 50 x 50 um | unchanged |

The L-section was sized on the extracted gate load. An .ac of the whole circuit with the match
replaced by a short gave the gate admittance of each corner, 208 to 216 fF with 7.3 to 8.7 kohm a
side. A small deck with that load, the kit's corner models for the MIMs and resistors and the same
differential source then swept the inductor from 5.9 to 6.3 nH and the shunt MIM from 13.8 to
14.6 um at the four corners. 6.1 nH with 14.2 um gave the best worst corner (-19.5 dB), and the
whole circuit confirmed it. In the small deck the gates see 0.91 V for 1 V of differential EMF at
tt, against 0.66 V with the old match (+2.7 dB). F_held at ss_hot fell to 13.8, 2.4 dB below its old
value.

Record on the extracted core, before from `make check` at bffbff9 (README) and after at 9d9cb86:

| Figure (bench) | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| cg_db before (conv_gain) | at least 8 dB | 14.41 | 16.34 | 11.98 | 13.78 |
| cg_db after | | 17.08 | 18.85 | 14.76 | 16.55 |
| iip3_dbm before (model) | at least -10 dBm | +0.10 | -1.93 | +1.50 | +0.02 |
| iip3_dbm after | | -2.58 | -4.48 | -1.27 | -2.73 |
| gain_error_db before (model) | at most 0.5 dB | 0.09 | 0.12 | 0.09 | 0.03 |
| gain_error_db after | | 0.15 | 0.19 | 0.16 | 0.07 |
| s11_db before (s11) | at most -8 dB | -27.4 | -32.5 | -20.1 | -19.2 |
| s11_db after | | -28.9 | -19.5 | -19.5 | -19.2 |
| nf_dsb_db before (nf) | at most 14 dB, stretch | 12.65 | 10.83 | 14.71 | 11.71 |
| nf_dsb_db after | | 10.44 | 8.87 | 12.30 | 9.54 |
| ring_ratio before, worse mode (stability) | at most 0.01 | 5.4e-5 | 5.1e-5 | 1.0e-4 | 7.6e-5 |
| ring_ratio after | | 3.4e-5 | 3.3e-5 | 6.4e-5 | 4.6e-5 |
| idd_error_pct before (startup) | at most 2 % | 1.4e-4 | 5.1e-4 | 3.6e-5 | 1.1e-4 |
| idd_error_pct after | | 1.4e-4 | 5.1e-4 | 3.6e-5 | 1.1e-4 |

| Figure at tt (bench) | Limit | Before | After |
|---|---|---|---|
| pdd_mw (power) | at most 7 mW | 5.15 | 5.15 |
| offset_trimmed_mv, worst of seeds 1 to 20 (trim) | at most 3 mV | 0.70 | 0.76 |
| offset_untrimmed_mv, worst of seeds 1 to 20 (trim) | printed | 10.87 | 11.06 |
| ip1db_dbm (p1db) | at least -20 dBm, stretch | -10.5 | -12.57 |

The gain rose 2.7 to 2.8 dB at every corner and the model's IIP3 fell by about as much, to -4.48 dBm
at worst (ss_cold). The power is unchanged, since no current moved. On the schematic core (commit
02837ae, same match) the NF reads 10.01, 8.45, 11.75 and 9.27 dB (tt, ss_cold, ss_hot, ff_cold) and
S11 -15.4 dB at worst (ss_hot and ff_cold, at 2.400 GHz), because the schematic's gates carry less
capacitance than the extraction that the match was tuned on.

The model's Norton error is now -0.29 dB at tt, -0.36 dB at ss_cold, -0.27 dB at ss_hot and
-0.19 dB at ff_cold (-0.18 dB at tt before), so it no longer holds the 0.2 dB that D1 asks for at
tt. The model's gain error stays at 0.19 dB or less. We have not looked into why the Norton pair
parts further behind the larger source impedance at the gates.

### Benches and faults touched

- The p1db levels moved from -12 and -6 dBm to -14 and -10 dBm (commit 02837ae), because the old
  pair no longer bracketed the point (1.01 dB of compression at -12 dBm). With -15 and -9 dBm the
  linear interpolation read -13.19 dBm, too low for a point near -12 dBm, so the bracket was narrowed.
- The termination fault `tests/faults/termination_length.patch` now enters l=57.8 for l=5.78. On a
  scratch copy with it applied, s11 read -5.01, -5.03, -4.86 and -4.85 dB (tt, ss_cold, ss_hot,
  ff_cold), so `spec:s11` still catches it.
- The sink is unchanged. On a scratch copy with `tests/faults/sink_fingers.patch` applied and
  `make layout`, the model bench at tt read an IIP3 of -19.67 dBm (gain error 0.38 dB, sink current
  0.106 mA), so `spec:iip3` still catches it. The sink, decoder and layout faults apply to this
  branch (`patch -p1 --dry-run`).

### Runs

Each run is `signoff sim signoff/drifold.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold -j 3` on
commit 9d9cb86 for conv_gain, model, s11, nf, stability and startup, `--corner tt` for power,
`trim --corner tt --samples 20 -j 3`, and `p1db --corner tt` on 02837ae (its first two runs, with
the old levels and with -15 and -9 dBm, were on 9d9cb86 and on an uncommitted tree). The CPU time of each, from
/usr/bin/time over the signoff call:

| Bench | Runs | CPU (min) |
|---|---|---|
| conv_gain | 4 corners | 29.5 |
| model | 4 corners | 39.7 |
| trim | 20 samples | 39.7 |
| stability | 4 corners | 3.3 |
| nf, s11, startup, power | 4, 4, 4 and 1 | 2.1 |
| p1db | tt, three level pairs | 12.9 |
| model with the sink fault | tt | 6.4 |
| s11 with the termination fault | 4 corners | about 0.6 |

The noise breakdown, the gate admittance and the match sweeps ran as plain ngspice decks on copies
of the run folders of `signoff sim signoff/drifold.toml nf` and `s11`, with the match subcircuit of
the cells file replaced, in about 5 CPU-minutes. `make build` and DRC or LVS were not rerun for the
record, since no drawn block changed.
