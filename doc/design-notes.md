# Drifold design notes

These notes keep the numbers of the design runs and every design failure met, with its cause and
fix. Each figure names the run that made it. Runs with `--schematic` simulate the blocks of
`netlist/`, and every other run of `signoff/drifold.toml` simulates the extracted core. The crossings
of the specification's ranges are five more corners in `benches/crossings.toml`, a design
configuration that includes `signoff/drifold.toml` and is not a sign-off. `--at` moves the
temperature or supply of a corner.

## Transconductor

Each side is an nfet_01v8 (16/0.15) under a pfet_01v8 (96/0.15), and one pfet tail (400/0.35) feeds
both pfet sources at VP. The nfet gate is self-biased from its drain through 20 kohm. The pfet gate
is AC-coupled from the same input through 1.45 pF and biased from PBG, so the RF sees gmn + gmp on
one current.

### Failure: the inverter stack does not fit 1.62 V

- Seen: a diode sweep of the kit's devices at 1.1 mA (nfet 100/0.15, pfet 250/0.15) gave
  VGS_n + VSG_p of 1.60 V at tt and 1.85 V at ss_cold. A self-biased inverter needs that whole sum
  across it, so no tail fits under 1.62 V. The pfet threshold also rises steeply with L in this
  kit: at 1.1 mA in 250 um the pfet needs 0.83 V at L = 0.15 um and 0.94 V at 0.18 um (tt), so the
  longer pfet of the plan makes it worse.
- Cause: at these lengths the kit's thresholds are near 0.7 V (nfet) and 0.8 to 1.0 V (pfet), so
  the two gate drives of a self-biased inverter add up to more than the supply when slow and cold.
- Fix: the pfet gates are AC-coupled and biased separately, so the stack only needs VDS of each
  device. PBG comes from a replica of one pfet finger whose source stands on 15 kohm below VDD, so VP
  sits about 0.27 V below VDD at every corner. The tail's reference copies the tail and the pfet as
  a cascode at the same VSD, so the tail ratio holds at 0.3 V. By the same diode sweeps, a fixed PBG could
  not cover both ss_cold (needs PBG under 0.30 V) and ff at 85 C and 1.62 V (needs it over 0.30 V).
- The pfets are at L = 0.15 um for the lowest threshold. Their gm moves little with temperature
  because the tail fixes the current.

### Current and gm (R3)

Run: `signoff sim benches/crossings.toml gm_op --corner C --schematic`, with the cascoded bias below.

| Corner | Tail (mA) | gm a side (mS) | Tail VSD (V) | pfet VSD (V) | X (V) | Sink (mA) |
|---|---|---|---|---|---|---|
| tt | 1.579 | 12.09 | 0.271 | 0.619 | 0.910 | 0.522 |
| ss_cold | 1.558 | 13.10 | 0.246 | 0.411 | 0.963 | 0.530 |
| ss_hot | 1.555 | 10.64 | 0.223 | 0.461 | 0.936 | 0.545 |
| ff_cold | 1.574 | 14.28 | 0.251 | 0.867 | 0.862 | 0.510 |
| ss_cold_low (ss, -40 C, 1.62 V, passives low) | 1.530 | 13.05 | 0.188 | 0.471 | 0.960 | 0.538 |
| ff_hot_low (ff, 85 C, 1.62 V, passives low) | 1.550 | 10.89 | 0.246 | 0.524 | 0.851 | 0.516 |
| ff_hot_high (ff, 85 C, 1.62 V, passives high) | 1.566 | 10.92 | 0.321 | 0.447 | 0.852 | 0.503 |
| ss_hot_high (ss, 85 C, 1.62 V, passives high) | 1.583 | 10.66 | 0.294 | 0.387 | 0.939 | 0.530 |
| ff_cold_high (ff, -40 C, 1.98 V, passives high) | 1.578 | 14.30 | 0.324 | 0.793 | 0.862 | 0.503 |

The tail stays within 1.53 to 1.58 mA and gm within 10.6 to 14.3 mS a side, against the 4:1 loss of
a plain self-biased inverter.

### Common-mode loop (R4, M1)

Run: `signoff sim benches/crossings.toml cm_loop --corner C`. The bench `benches/cm_loop.sp` takes the
blocks of `netlist/` as they stand and breaks the self-bias loop at the FBP and FBN ports of gm,
which the core ties to GP and GN. Series voltage probes and shunt current probes sit there, driven in
phase on both sides, and the return ratio is formed by Tian's method from the two runs. The match,
cc, quad, sinks, load, DAC, bias and decoder are the real ones, and the RF and LO sources are quiet
50 ohm legs.

| Corner | Loop gain at 1 MHz (dB) | Crossover (MHz) | Phase margin (deg) |
|---|---|---|---|
| tt | 19.1 | 11.8 | 76.5 |
| ss_cold | 20.1 | 11.8 | 70.0 |
| ss_hot | 21.3 | 16.4 | 70.1 |
| ff_cold | 17.5 | 11.9 | 86.6 |
| ss_cold_low | 21.5 | 17.7 | 71.7 |
| ff_hot_low | 16.4 | 10.3 | 87.5 |
| ff_hot_high | 14.4 | 6.6 | 87.8 |
| ss_hot_high | 19.9 | 10.9 | 67.8 |
| ff_cold_high | 15.3 | 7.5 | 87.8 |

The phase margin is 68 degrees or more everywhere. The stability bench agrees: its late ringing is
2e-4 of the early kick or less at every corner and crossing.

## Bias

The reference is a wide-swing cascoded mirror. IREF stands on 15 kohm above the gate of the 2/0.5
reference nfet, so the cascode gates sit 0.3 V above it, and the reference is cascoded like its
copies, so each copy's lower drain matches the reference's 0.21 to 0.31 V. The copies into PBG and
PBT are cascoded. The sinks stay simple (SP sits near 0.35 V) and take the reference gate through the
10 kohm and MIM filter. The pfet side was already cascoded by the gm pfet replica.

Runs: before, `signoff sim signoff/drifold.toml gm_op --corner tt --at vdd=V` on commit 8aabacb, with
gm_op printing the sink and copy currents; after, `signoff sim benches/crossings.toml gm_op --corner tt
--at vdd=V --schematic`.

| VDD (V) | Tail before (mA) | Tail after (mA) | Sink before (mA) | Sink after (mA) | PBT copy before (uA) | PBT copy after (uA) |
|---|---|---|---|---|---|---|
| 1.62 | 1.501 | 1.557 | 0.526 | 0.519 | 19.20 | 19.91 |
| 1.98 | 1.596 | 1.595 | 0.533 | 0.524 | 20.02 | 20.00 |

The tail now moves 2.4 % from 1.62 to 1.98 V (6.4 % before), and the PBT copy 0.5 % (4.2 % before).
What is left in the tail comes from its own VSD, which grows from 0.25 to 0.29 V.

At ss_cold PBG sits at 0.25 V, so its copy's cascode is pressed into triode and carries 19.1 uA
(18.3 uA before, simple). That branch only sets the pfet replica's VSG, which moves a few mV for a
5 % current error, so we keep its cascode rather than drop it. PBT sits at 0.35 V there, which leaves
the cascode 0.08 V and the copy 19.75 uA.

### Failure: the sinks ran 13 % high on the cascoded reference

- Seen: with the first cascoded reference (12.5 kohm, reference drain at 0.22 V) the sinks read
  0.595 to 0.628 mA over the corners in gm_op, for 0.5 mA.
- Cause: the sinks were 5 um fingers (w=50, nf=10) against the reference's single 2 um finger, so
  the kit's width binning gave them a lower threshold. The old diode at VDS = VGS had hidden this
  behind channel-length modulation.
- Fix: each sink is 25 fingers of the reference's 2/0.5 finger (w=50, nf=25), and the cascode bias
  resistor is 15 kohm, so the reference drain sits at 0.25 V. The sinks read 0.503 to 0.545 mA over
  the corners and crossings.

## Quad and sinks

### VLOCM and headroom (R5)

Run: `signoff sim benches/crossings.toml headroom --corner C --schematic`. VLOCM and SP are from .op
with the LO sources at zero. The least sink VDS is the minimum of SP and SN over the last 5 ns of a
20 ns transient with the LO on. The switch margin is VDS - VDsat of XM1 at an LGP peak.

| Corner | VLOCM (V) | SP in .op (V) | Least sink VDS (V) | Switch margin (V) |
|---|---|---|---|---|
| tt | 1.164 | 0.382 | 0.452 | 0.426 |
| ss_cold | 1.243 | 0.373 | 0.440 | 0.183 |
| ss_hot | 1.113 | 0.319 | 0.387 | 0.337 |
| ff_cold | 1.111 | 0.366 | 0.447 | 0.756 |
| ss_cold_low | 1.154 | 0.303 | 0.371 | 0.419 |
| ff_hot_low | 1.047 | 0.343 | 0.415 | 0.366 |
| ff_hot_high | 1.145 | 0.418 | 0.489 | 0.133 |
| ss_hot_high | 1.205 | 0.393 | 0.462 | 0.098 |
| ff_cold_high | 1.213 | 0.451 | 0.531 | 0.520 |

VLOCM is 1.05 to 1.25 V, above the 0.9 to 1.0 V of the plan, because the replica sits at the switch
threshold of this kit. SP stays at 0.30 to 0.45 V, since the replica stands on the resistor that sets
it. The switch margin is least with the passives high at 85 C (0.10 V at ss_hot_high), where the
load drops the most. The IF node does not limit there: conv_gain reads 15.9 dB at that crossing.
These figures are for the first switches, 4/0.15 fingers. The offset section gives the same bench
for the 4/0.3 fingers now drawn, whose least margin is 0.061 V at ss_hot_high.

## Trim DAC

Each of the 31 units is a 1.5/6 nfet sink under a 1.5/0.5 cascode and a 1/0.15 steering pair. The
references for NBD (twenty sink fingers) and NCD (ten 1.5/20 fingers) sit inside the DAC, so NBD sets
1 uA a unit from a 20 uA feed. The on steering switch runs saturated in weak inversion at most
corners, with 0.02 to 0.3 V across it, because body effect lifts its threshold with its source near
the IF. The cascode keeps at least 0.39 V, so the unit current does not depend on it.

### Failure: the DAC step read 2.34 mV instead of 1.6 mV

- Seen: in the first trim sample at tt (`signoff sim signoff/drifold.toml trim --samples 2`) the
  readings fell 2.34 mV a code (17.345 mV at code 8, 7.991 mV at code 12). RL in parallel with half
  the 10 kohm load is 0.83 kohm, so 1 uA should give 1.66 mV.
- Cause: the feeds into NBD and NCD were single pfets of 1 um and 0.5 um with the tail reference's
  L, at about 1 V of VSD against 0.3 V in the reference. Narrow-width effect and channel-length
  modulation made them carry 6.44 and 3.70 uA for 4 and 2 uA, and the unit 1.60 uA (an .op of the
  whole circuit at tt, run by hand with ngspice).
- Fix: each feed is now a full 5 um reference finger with the gm pfet replica as its cascode, the
  same pair as the tail reference, so it sees the same VSD. The DAC references were scaled to take
  20 uA. In the same .op, run at each corner, the feeds carry 19.6 uA (tt), 18.4 uA (ss_cold), 19.2 uA (ss_hot) and 19.9 uA
  (ff_cold), and the unit 0.96, 0.87, 0.92 and 1.00 uA.

## Input match and held states (R6)

Run: `signoff sim benches/crossings.toml held_state --corner C --schematic`. With 45 uA held through
each 10 kohm LO bias resistor, the .op of each state reads:

| Corner | V(LGP,LGN) (V) | On switch (mA) | Off switch (A) |
|---|---|---|---|
| tt | +0.919 and -0.919 | 0.548 | 6e-14 |
| ss_cold | +0.986 and -0.986 | 0.558 | 6e-18 |
| ss_hot | +0.784 and -0.784 | 0.577 | 6e-11 |
| ff_cold | +0.790 and -0.790 | 0.534 | 1e-14 |

The held voltage follows the resistor corner, because the held current is fixed. Every off switch
stays below 1 uA by four decades or more, also at the crossings (0.74 to 1.12 V held). The s11 and
nf benches print V(LGP,LGN) only, since device currents cannot be probed on the extracted core.

## Noise figure (stretch row at ss_hot)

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
- The fixture's source resistors carried `temp=16.85` for 290 K, but ngspice 45 as installed gives a
  resistor the noise of (temp + 300.15) K at every circuit temperature: 50 ohm with temp=0, -10.15
  and 100 read 300.15, 290.00 and 400.15 K in a two-resistor deck. The source read 317 K, and F_held
  0.09 high. The fixture now sets temp=-10.15, and the NF at the four corners fell by 0.02 to
  0.04 dB (10.394, 8.805, 12.270 and 9.485 dB at tt, ss_cold, ss_hot and ff_cold on commit 136db6d
  with the fixture mended, `signoff sim signoff/drifold.toml nf --corner C`).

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

The model's Norton error read -0.29 dB at tt after this change (-0.18 dB before), outside the
0.2 dB of D1. The failure is in the Model section.

### With the 0.3 um switches

The offset section below lengthened the quad switches after this attempt. On the merged design, the
clean-clone CI run of commit e8d83d6 reads an NF of 10.70, 9.01, 12.69 and 9.73 dB (tt, ss_cold,
ss_hot, ff_cold), with the fixture's source at 290 K. The longer switches added 0.4 dB at ss_hot,
and the row still holds with 1.3 dB to spare.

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

## Crossings

Each block's shortest bench ran once at the five crossings, on the schematic, with
`signoff sim benches/crossings.toml BENCH --corner C --schematic` (cm_loop without the flag, since it
takes the block netlists itself). gm_op, cm_loop and headroom are in the tables above.

| Crossing | S11 (dB) | Start-up error (%) | ring_ratio | Power (mW) | conv_gain (dB) |
|---|---|---|---|---|---|
| ss_cold_low (ss, -40 C, 1.62 V, passives low) | -17.5 | 1.5e-4 | 1.2e-4 | 4.59 | 14.28 |
| ff_hot_low (ff, 85 C, 1.62 V, passives low) | -18.2 | 1.8e-4 | 1.6e-4 | 4.54 | 12.53 |
| ff_hot_high (ff, 85 C, 1.62 V, passives high) | -23.1 | 1.1e-4 | 9.2e-5 | 4.52 | 15.33 |
| ss_hot_high (ss, 85 C, 1.62 V, passives high) | -23.5 | 2e-14 | 4.7e-5 | 4.65 | 15.94 |
| ff_cold_high (ff, -40 C, 1.98 V, passives high) | -25.2 | 1.1e-4 | 7.3e-5 | 5.56 | 17.73 |

The DAC ran one trim at the crossing nearest its headroom limit, ss_hot_high, where the IF sits
lowest (`signoff sim benches/crossings.toml trim --corner ss_hot_high --samples 2 --schematic`). The
two samples read 6.48 and 1.03 mV at midscale and were trimmed to 0.38 and 0.68 mV at codes 12 and 15,
held within 0.68 mV from -40 to 85 C. The step there is 1.72 mV a code.

No block stopped working and no row was missed at a crossing, so no crossing is kept as a row.

## Trim

Run: the trim bench in `make check` on commit 3ab5514, 20 samples at tt on the extracted core.
Sample 1 read -5.097 mV at midscale, then 7.562, 1.243, -1.920 and -0.350 mV at codes 8, 12, 14 and
13, and 2.835 mV at code 11, so the step is 1.57 mV a code with the LO on. Code 13 was held at
-0.299 mV (-40 C) and -0.373 mV (85 C), and read -0.350226 mV again at 27 C after the two
temperature steps, the same as its first reading to the printed 1 nV. Over the 20 samples the
untrimmed offset is 0.60 to 10.87 mV and the trimmed one at most 0.70 mV.

The procedure now refuses a part that it cannot trim (D3). The step is taken from the chosen code to
the read neighbour with the larger reading, which on a working DAC lies away from the null, and it
must fall between 0.4 and 5 mV with a higher code giving the lower reading. The chosen reading must
lie within that step of zero. The measured steps are 1.57 mV at tt and 1.72 mV at the ss_hot_high
crossing, well inside those bounds.

## IF offset spread (E6)

The untrimmed IF offset comes from the quad switches' Vt mismatch and the load resistors' mismatch.
On the extracted core it had grown to a standard deviation of 3.86 mV over seeds 1 to 40 at tt,
against 2.85 mV on the schematic, and nearly all of the growth was in the quad. We now draw the quad
switches at L = 0.3 um instead of 0.15 um (still ten 4 um fingers each), with the VLOCM replica XMNR
at the same 4/0.3 finger, so SP still sits near 0.35 V. Each side's four cc bottom plates are painted
into one metal3 plate and the strap above them is gone. The spread on the extracted core is now
2.61 mV, and the quad's share fell from 3.24 to 1.80 mV. The load is now the larger share.

### Offset budget by block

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

### Why the spread grew on extraction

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

### Switch size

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

#### VLOCM and headroom at L 0.3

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

The two crossings with the least switch margin were run on the merged design (the 200 ohm
termination with these switches, commit 435bc47, extracted core, `signoff sim benches/crossings.toml
conv_gain --corner ss_hot_high,ff_hot_high`). The conversion gain reads 16.85 dB at ss_hot_high and
16.92 dB at ff_hot_high, with the IF at 9.9999 and 9.9963 MHz, so the IF node does not limit where
the margin is least. S11 at the five crossings reads -19.1 to -19.7 dB (`signoff sim
benches/crossings.toml s11 --corner C`, commit 5542726).

### Trim over 40 seeds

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

### The merged design over 40 seeds

With the 200 ohm termination of the noise section merged, the same 40 seeds on the extracted core at
commit 5542726, whose circuit and benches are those of e8d83d6 (`signoff sim signoff/drifold.toml
trim --corner tt --samples 40 -j 6`, 70 CPU-minutes) read a signed untrimmed standard deviation of
2.63 mV (2.54 mV over seeds 1 to 20), a mean of -1.19 mV and a worst of -8.46 mV (seed 2). The worst
trimmed offset is 0.80 mV (seed 33), and the codes run from 11 to 18. The match moves the offset by
less than 0.1 mV a seed.

Seed 2 trims at code 11 with 1.73 mV a code (its readings at codes 16 and 8 are -8.46 and
+5.34 mV). Eleven codes, about 19 mV, are left in its direction and twenty, about 34 mV, the other
way. That is what remains for the macro's own wiring: at the 0.94 mV a femtofarad of the
self-mixing case, about 20 fF of unbalanced coupling from an LO line to a gate.

### Corners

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

### Layout

The quad keeps its 2 x 2 cross and outline (40 x 19.61 um). The fingers are drawn at a 0.59 um
pitch, the dummies are nf 2 at the same L, and the source lanes are placed from the centre line so
that they stay over the sink's drain lanes. `signoff run signoff/drifold_core.toml --only drc,lvs`
passes, and the extracted netlist holds no capacitance from LGP or LGN to GP or GN. The LO lines
couple 2.75 and 2.71 fF (LGP) and 2.43 and 2.41 fF (LGN) to SP and SN, so the feedthrough stays
balanced. The planted layout fault, regenerated for the new `layout/quad.tcl`, still sends XM3's
drains to the IFP bar, and LVS fails on it. Every patch in `tests/faults/` applies.

### Commands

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

## Benches on the extracted core (D2)

Every bench in CI probes labelled nets only: ports of drifold and drifold_core, and XP, XN, SP and SN,
which the layout labels and the extraction keeps by the schematic's names. VP comes out as xgm_vp,
the name it has inside gm in the schematic. Device probes moved to held_state, gm_op and headroom,
which run with `--schematic`. The trim bench includes `netlist/drifold_core.spice` only where
`$SIGNOFF_NETLIST` does not define drifold_core, takes its cell list from `[library]`, and writes
the core that ran into its log and output.

Before the layout landed, s11 and two trim samples ran with drifold_core listed as a leaf, in a
scratch configuration whose drifold_core schematic was the six blocks and the hierarchy in one file.
s11 read -21.55 dB at tt, and the trim log said "drifold_core as listed"; the samples trimmed 5.13
and 5.17 mV to 0.25 and 0.41 mV. The same benches then ran on the extracted core (trim log:
"drifold_core as listed", from the cells file that signoff writes, which holds Magic's extraction).

## Self-mixing from layout coupling

Run: `signoff sim signoff/drifold.toml selfmix --corner tt --at temp=T`, the case deck
`tests/cases/selfmix.sp`, on the schematic with its wire-load estimates, before the core was drawn. An unbalanced 5 fF from LGP to GP moves the untrimmed offset from -0.742 to
-5.440 mV at 27 C, from -0.705 to -5.653 mV at -40 C and from -0.775 to -5.331 mV at 85 C. The
coupling adds 4.70 mV at 27 C, 4.95 mV at -40 C and 4.56 mV at 85 C, so 0.25 mV of it returns as drift after a
trim at 27 C. The schematic has no such coupling, so the binding rows now run on the extracted core,
whose netlist holds no capacitance from LGP or LGN to GP or GN (see Layout).

## Layout

The core is drawn by `layout/drifold_core.tcl` from the kit's device generators in Magic, one file a
block, and placed and wired by coordinates (`make layout`, picture in `doc/drifold_core.png`, made by
`scripts/layout_png.py`). gm sits at the bottom with cc directly on it, so XP and XN join where the
two abut. The sink, quad and load stack in a 40 um column above cc, centred on the gm's mirror line,
and the DAC stands to the right of the column, away from the LO lines. GP, GN, PBT and PBG leave at
the lower edge, the thermometer lines at the DAC's right edge, and LGP, LGN and NBS run left from
the column on metal2 to where the bias's lines drop onto them (x 47.5, 43.5 and 39.5). VDD comes
round the left of the core on metal3 to keep clear of the cc plates, and VSS joins the gm rail, the
column and the DAC's rail on a metal2 column right of cc.

| Block | Size (um) | Matching drawn |
|---|---|---|
| gm | 154 x 36 | P side mirrored onto N about the centre line, the 80-finger tail between them; the gate MIMs over their own devices and the VP MIM over the tail |
| cc | 154 x 21.5 | two rows of four 16 um MIM units, the bottom plates (SP, SN) of each side painted into one plate on the quad side |
| sink | 40 x 10.96 | two rows of 25 reference fingers in one VSS ring |
| quad | 40 x 19.61 | 2 x 2 cross (XM1 and XM4, XM2 and XM3 on the diagonals) of 4/0.3 fingers, nf 2 dummies at both row ends, LGP and LGN as a pair across |
| load | 40 x 18.5 | dummy, XRPA, XRNB, XRNA, XRPB, dummy in one row (ABBA) |
| dac | 75.69 x 86.4 | 4 x 8 unit array with a dummy row and column all round, NBD and NCD along the rows, references in five rows below |

`signoff run signoff/drifold_core.toml` reports no DRC error in KLayout or Magic and an LVS match
(netgen: "Circuits match uniquely", 75 ports); the dummies are dropped as shorted devices.
`drifold_core.area_um2` is 26,840. The gate of gm and the quad are far apart, and the extracted
netlist holds no capacitance from LGP or LGN to GP or GN. With the 4/0.3 switches the LO lines
couple 2.75 and 2.71 fF (LGP) and 2.43 and 2.41 fF (LGN) to SP and SN (1.83 to 2.11 fF with the
first switches), so their feedthrough stays balanced (`signoff extract signoff/drifold_core.toml
drifold_core`).

The core's own row, core_gain, is the gain from the gates to the IF with the match and bias as
schematic: 12.16 dB extracted against 13.09 dB on the schematic at tt with the first switches
(`signoff sim signoff/drifold_core.toml core_gain --corner tt`, with and without `--schematic`).
With the 4/0.3 switches it reads 12.26, 13.85, 9.93 and 12.39 dB at tt, ss_cold, ss_hot and ff_cold
in the clean-clone CI run of e8d83d6. The core is driven at its gates, so the match does not enter.

The core still lacks what the plan leaves out on purpose: the gm stacks have no dummies or common
centroid, each nfet has its own VSS ring rather than one shared ring, and the DAC units are in plain
row order, since the thermometer trim is monotonic whatever the mismatch.

### Failures met while drawing

- The kit's via procedures refused to draw once the scripts set `units microns`, because they read
  the box in internal units. Cuts are painted by our own `::layout::via` with the kit's margins.
- The generators take `w` as the finger width, so `w=40 nf=10` in a netlist is drawn as `w 4 nf 10`.
  LVS catches the wrong reading as a tenfold width.
- Via1 on the 0.25 um metal1 of resistor contacts and rings broke the via enclosure rule (via.5a).
  Both metals are grown 0.06 um round each such cut.
- Metal3 that is not a bottom plate must stay 1.34 um from any MIM top plate (capm.11), and via2
  cannot sit under one, so every top-plate drop leaves the MIM outline.
- An array of MIM units from one generator call leaves each unit's plates apart, and a metal4 strap
  across the units would short the bottom plates' contacts, so the straps run beside the array.
- cap_mim_m3_1 units are at most 30 um a side in this kit, so the 40 um VP MIM became four 20 um
  units and each 32 um coupling MIM four 16 um units, with the same area.

## Drawn macro

The whole macro is drawn. `layout/write_blocks.tcl` draws the core, the match and the bias in one
Magic session and writes each block's GDS, and `layout/drifold.tcl` draws them again in a session of
its own, reads the decoder's routed GDS, places the four by coordinates and wires them with no router
(`make layout`, picture in `doc/drifold.png`). Magic writes `build/drifold.gds` and the abstract
`build/drifold.lef` (`lef write -hide`, the pins and one obstruction a layer).

| Block | Placed at (um, core coordinates) | Size (um) | Area from LVS (um2) |
|---|---|---|---|
| drifold_core | 0, 0 | 181.7 x 147.7 | 26,840 |
| match | 0, -77 | 154 x 68 | 10,404 |
| bias | 0, 110 | 95 x 60 | 5,652.5 |
| trimdec (routed die) | 183, 78.56 | 40 x 62 | 2,480 |
| drifold, with its ring | -19.45, -88 | 253.45 x 268.55 | 68,064 |

### Floorplan

- The match hangs 6 um below the core, so its GP and GN outputs rise straight into the core's gate
  pins on metal2 as a short symmetric pair. RFP and RFN leave at the macro's lower edge.
- The bias stands over the load in the core's upper-left quarter. The quarter itself is crossed by
  the load's VDD strap and is 54 by 46 um under it, while the bias's MIMs alone need about 4,900 um2,
  so the bias sits above the strap. LGP, LGN and NBS drop 31 to 46 um on metal2 into lines that the
  core now starts at x 47.5, 43.5 and 39.5, so no drop crosses another line. LOP, LON and IREF leave
  at the macro's left edge.
- PBT and PBG run down the left of the core on metal4 and along the gap above the match on metal3,
  so every line that leaves the bias's left edge crosses under them.
- NBD and NCD run down the 6 um channel between the load and the DAC on metal2, and IFP and IFN run
  up the same channel on metal4 to the macro's top edge.
- The decoder faces the DAC's thermometer inputs across a 4.3 um gap, and its 62 pins sit exactly
  on the DAC's lines, so each line is one straight metal3 wire. TRIM4..TRIM0 leave at the right edge.
- VSS and VDD are two rings, VSS inside, with horizontal sides on metal3 and vertical sides on
  metal4. Straps join the core on the left (VDD to its metal3 column, VSS to the gm rail) and on
  the right (VSS to its metal2 column), the bias on the left, the match's VSS on the lower side and
  the decoder's metal4 straps on the upper and lower sides.
- The LO pair and the RF pair are on opposite sides of the core and cross nowhere. The flat
  extraction holds no capacitance from LGP or LGN to GP, GN, XP, XN, SP or SN (`tclsh
  scripts/wire_loads.tcl` over `signoff extract signoff/drifold_macro.toml drifold`).

`signoff run signoff/drifold_macro.toml` (DRC in KLayout and Magic, LVS, the LEF check) passes on the
flat macro with the routed decoder. Its LVS compares `build/drifold_lvs.spice`, the hierarchy without
the wire loads below, because LVS refuses ideal capacitors. In the flat extraction the nets keep the
schematic's names, so the core's SP is `xcore_sp` and VP is `xcore_xgm_vp`, while GP, GN, LGP, LGN,
XP, XN, SP, SN and VP are labelled on metal in the top cell as well.

### Match

Only kit devices are left in the match. The 6.1 nH inductors of Q 12 with their 7.8 ohm of series
loss moved to the board, from the fixture's nodes RFAP and RFAN after the 50 ohm source resistors
to RFP and RFN. A series L and a series C in one branch can be exchanged, so the network is the same.

- Each 5 pF DC block is four units of 22.36 x 27.95 um (2,499.8 um2 against 2,500), with the
  bottom plates on the gate side. The centre-tap MIM is four 25 um units, two a side, and the
  termination is a 2 x 2 cross (GN and GP over GP and GN) in one VSS ring, with the centre-tap bar
  between the rows. One row of four does not fit the width.
- With the inductors moved and the match still a schematic, s11 read -27.86 dB at tt against
  -28.03 dB before (`signoff sim signoff/drifold.toml s11 --corner tt`), and the two-tone's
  small-signal gain read 17.127 dB against conv_gain's 17.173 dB (`signoff sim signoff/drifold.toml
  twotone --corner tt` and `conv_gain --corner tt`), so the reference plane and the Norton tones
  at RFAP and RFAN are right (E3).
- The drawn match lost the S11 margin (see below) until its shunt MIMs were shrunk.
- `signoff/match.toml` signs the match off on its own, with the row match_s11: the reflection at
  the board plane with the board inductors and the core, bias and decoder as schematics, at most
  -12 dB at every corner.

#### Failure: the drawn match read -12.4 dB of S11 at ss_cold

- Seen: with the match drawn and extracted, s11 read -15.92 dB at tt and -12.36 dB at ss_cold
  against -27.86 and -19.32 dB with the schematic match.
- Cause: the extraction puts about 86 fF from each gate to VSS, the DC blocks' bottom plates (about
  43 fF), about 20 fF of metal4 over metal3 under the shunt's own MIM and the gate lanes under the
  centre-tap plates. The shunt capacitance of the L-section grew by that much.
- Fix: the shunt MIMs take it up, 12.8 um for 14.2 um a side in the netlist and the layout script,
  chosen from a sweep of 12.6, 13.0, 13.4 and 13.8 um on scratch copies with the extracted wiring
  between blocks below. s11 now reads -26.97, -20.49, -19.85 and -19.41 dB at tt, ss_cold, ss_hot
  and ff_cold (`signoff sim signoff/drifold.toml s11 --corner tt,ss_cold,ss_hot,ff_cold`).

### Bias

The bias is one row of dummy, XMN1, XMN0, XMN2, dummy with the cascodes XMC1, XMC0 and XMC2 above
them in one p-tap ring, with XRCN and XRNB beside them and the MIMs over them. XMN0 is the
reference diode that the sinks copy through XRNB, so it stands in the middle. The LO coupling MIMs
lie at the lower edge, XCLN mirrored onto XCLP about x 46, and each bottom plate drops by via2 into
its LGN or LGP pin, with XRLN and XRLP mirrored in their own ring and VLOCM running up between the
two MIMs. XMPV, XMPD1, XMPT and XMPD2 share one nwell. XMPR, XMPC, XMCD1 and XMCD2 have their bodies
at their sources, so each has its own well.

- XCLP and XCLN are each four units of 19.6 x 15.63 um (1,225.4 um2 against 1,225), because four
  17.5 um squares a side and the 25 um XCNB do not fit 60 um of height.
- LGP and LGN carry 152.12 and 151.86 fF in the bias's own extraction. The LOP input line crosses
  XCLN's side on metal3, so LOP carries 135.9 fF against LON's 124.8 fF, on the 50 ohm side of the
  2.5 pF coupling.
- `signoff/bias.toml` signs the bias off on its own, with the rows bias_tail (1.44 to 1.62 mA) and
  bias_sink (0.45 to 0.58 mA a side), read from `benches/bias_currents.sp` with the real gm, sink,
  DAC and quad gates on its outputs. The drawn bias gives the schematic's figures to the printed
  digit (DC values): tail 1.579, 1.558, 1.555 and 1.574 mA, sink 0.518, 0.527, 0.551 and 0.508 mA at
  tt, ss_cold, ss_hot and ff_cold.

### Decoder

The stock flow now routes trimdec once in `make build` (`scripts/trimdec_flow.tcl`), and the flow
bench reads that build. The die is 40 x 62 um, with no port buffers (DONT_BUFFER_PORTS) and fill
cells alone, no decaps, so the routed decoder is 77 kit cells and 438 transistors. `flow/pins.tcl`
puts the 62 thermometer pins on the west edge on metal3, each centred on its DAC line, with the die's
lower edge at y 78.56, where every pin is also within 0.09 um of a metal3 track. place_pin keeps an
off-track location as given. `flow/pdn.tcl` gives met1 rails and met4 straps that run the die's full
height, which the macro's rings meet. `build/trimdec.spice` and `build/trimdec.json` are written from
the routed `6_final.v`, so the whole-circuit benches and the macro's LVS use the routed decoder.

### Wiring between blocks

The wire loads of `netlist/drifold.spice` are the drawn macro's capacitance on each net less what
the blocks' own extractions give it (`tclsh scripts/wire_loads.tcl build/extracted/drifold.spice
build/extracted/drifold_core.spice build/extracted/match.spice build/extracted/bias.spice`, after
`signoff extract` of the four configurations). They replace the 30 fF estimates on GP and GN.

| Net | Macro (fF) | Blocks (fF) | Wiring (fF) |
|---|---|---|---|
| GP | 410.33 | 409.38 | 0.95 |
| GN | 409.52 | 409.29 | 0.23 |
| LGP | 173.90 | 170.75 | 3.16 |
| LGN | 173.78 | 170.69 | 3.09 |
| NBS | 123.72 | 119.28 | 4.44 |
| PBT | 165.84 | 135.15 | 30.68 |
| PBG | 113.41 | 82.82 | 30.58 |
| NBD | 248.54 | 233.74 | 14.80 |
| NCD | 240.09 | 225.77 | 14.32 |
| IFP | 135.05 | 125.47 | 9.58 |
| IFN | 144.87 | 134.64 | 10.23 |

GP carries 0.7 fF more than GN because PBT and PBG cross its route. The 62 thermometer lines are
4.3 um each and static, so they get no load.

### Runs with the drawn match and bias listed (E1)

Before the whole CI run, with match, drifold_core and bias each listed with its layout in
`signoff/drifold.toml` and the shunt at 12.8 um:

- `signoff sim signoff/drifold.toml model --corner tt`: iip3_dbm -2.658, gain_error_db 0.0531, the
  transistor gain 17.193 dB.
- `signoff sim signoff/drifold.toml trim --corner tt --samples 2`: seeds 1 and 2 trimmed from 5.98
  and 6.24 mV to 0.22 and 0.69 mV (the trim logs of the CI run of aa15b24 name the core "as listed"). With no mismatch
  (`--samples 0`) the offset at midscale is 0.73 mV, the DAC's one-unit imbalance, so the drawn
  blocks add no systematic offset. The seeds land on other devices than before, because the netlist
  changed (the routed decoder and the extracted match and bias), so single seeds do not compare.
- `signoff sim signoff/drifold_macro.toml macro_gain --corner tt,ss_cold,ss_hot,ff_cold`: 17.173,
  18.992, 14.343 and 16.651 dB on the flat macro.

### Flat macro records (E6)

Recorded once, outside CI, by `make macro-s11` and `make macro-trim` at commit bc4bc02
(doc/results/macro_s11.csv, macro_trim.csv and trim.csv). The records say "with uncommitted
changes": the working tree then held only document edits and the change to `make check` that runs
the tests beside the configurations, so the circuit and benches are those of bc4bc02.

- S11 of the flat macro at the board plane reads -26.51, -20.09, -20.12 and -19.49 dB at tt,
  ss_cold, ss_hot and ff_cold, against the -12 dB aim.
- The trim over seeds 1 to 20 at tt trims every sample of the flat macro to 0.97 mV or less, and
  the listed blocks to 0.87 mV or less.
- The signed offset before trim (its sign from the side of 16 that the chosen code lies on) has a
  standard deviation of 3.59 mV on the flat macro and 3.26 mV on the listed blocks, and the worst
  sample reads 6.65 and 6.71 mV. The 10 % between the two is inside the 16 % standard error of a
  spread taken from 20 samples, and the two netlists put the draws on other devices. The flat
  extraction gives SP and SN the capacitance of the core's own extraction to within 0.01 fF (163.15
  and 163.86 fF), so the macro's wiring does not raise the switches' share of the offset.
- At commit e8d83d6 the same seeds read 2.55 mV of spread on the core alone. The routed decoder and
  the extracted match and bias changed the netlist ahead of the core's devices, so the seeds drew
  other values, and a spread from 20 samples does not resolve the difference. Over 40 seeds the
  extracted core read 2.63 mV.

### Failures met while drawing the macro

- Magic wrote a resistor's implant (rpm, 86/20) almost empty when it wrote a cell for the second
  time in a session: the match's 256 um2 of rpm became 0.99 um2, every res_high_po extracted as
  res_generic_po, and the macro's LVS failed with 14 of them. Writing the blocks and then the macro
  from one session did that. Fix: `write_blocks.tcl` writes the blocks and `drifold.tcl` the macro,
  each in its own session.
- findlabel left the box in the cell loaded before, so every decoder pin read the last box. The
  assembly resets the box after loading the decoder.
- The match's VSS first climbed to it on metal3 and came within 1.2 um of the centre-tap's bottom
  plates (capm.2b_a in KLayout, capm.11 in Magic). The cuts now sit on the ring itself and the
  match's VSS comes down to them on metal1.
- From the match's drawing: a generator call with ny 2 has a bounding box with metal4 join bars
  0.6 um past the end units, and its bottom-plate bar left 0.395 um to the next column's top plate
  (met4.5, capm.8, capm.11). Each unit is now its own call, joined by our own metal3 and metal4
  across a 0.9 um gap. Two termination rows abutted to share pads broke licon.2, so the rows are
  0.48 um apart with their pads joined on metal1.
- From the bias's drawing: MIM units on one net 1.8 um apart left 0.355 um from a wide top plate to
  the next unit's contact strip (met4.5b), so they are 1.85 um apart; XRNB's implant stood 0.05 um
  past XRCN's at their corner (rpm.1a), so the edges are flush; XRRS sat 0.4 um from its ring's tap
  (poly.9); a via1 was 0.25 um tall (via.1a). Between MIMs on different nets the gaps are 1.54 um on
  plain sides and 3.0 um where a contact strip faces the next plate.
- From the decoder's flow: the global placement removed the buffer between TRIM4 and T15, so T15
  and TRIM4 became one net and `6_final.v` left T15 undriven. `flow/feedthrough.tcl` marks a buffer
  between two ports do-not-touch. The global connections then skipped that cell, so `flow/pdn.tcl`
  releases it meanwhile. The flow's GDS carries its pins on the pin datatype alone and the router
  covers only part of each pin, so `scripts/trimdec_gds.py` draws the metal under every pin and
  names the bus bits as the SPICE ports (T[0] as T0).

## Model

`model/drifold_rnm.sv` follows the signal from the gates to the IF. The gate voltage is A_match(f)
times the RF at the matched input. Gdel turns it into the current delivered into SP (and its negative
into SN), with the cubic term c3 on the gate voltage. Each side's current stops at that side's sink
current, because a side whose sink current is all taken by the RF current turns its switches off.
The sign of the LO commutates the current, and Zconv with one pole at fp turns it into V(IFP,IFN).
The offset is off0 at code 16 and falls by one step for every unit that the decoder turns on.

`benches/model.tcl` takes every parameter from block runs on the core as listed in
`signoff/drifold.toml`, at the corner and seed of the run, probed at the labelled nets XP, SP and SN:

| Parameter | Block run |
|---|---|
| A_match(f), 2.39 to 2.50 GHz | .ac of the whole circuit with one switch a pair held on, V(GP,GN) over half the EMF |
| Gdel(f) | the same .ac with SP and SN held at RF ground by 1 uF, the current into them over V(GP,GN) |
| sink current | .op with LGP and LGN at ground and SP and SN held at their own DC with every switch at VLOCM |
| Zconv, fp | 20 uA at 2.44 and 2.47 GHz injected into SP and SN, LO on, RF quiet, the IF at 10 and 40 MHz fitted to one pole |
| c3 | the core driven through the match at 0.7 of the clip and 10 dB below, LO on, V_IF over V(GP,GN) |
| off0, step | IF offset at codes 16, 15 and 17, LO on, no RF, averaged over 20 ns like a trim reading |

The same command runs the whole circuit at -40 dBm for the gain that the model is compared with, so
none of the parameters comes from that run. The figures below are from the model bench in the
clean-clone CI run of commit e8d83d6 (`signoff run signoff/drifold.toml`), with the 200 ohm
termination, the 0.3 um switches and Zconv taken with the gates held. One corner takes 3.3 to 3.6
minutes of one core on a quiet machine (the sink fault's runs of the same CI run).

| Corner | iip3_dbm | Model gain (dB) | Transistors (dB) | gain_error_db | Norton error (dB) | A_match | Gdel (mS) | Zconv (ohm) | fp (MHz) | c3 (1/V^2) | Sink (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -2.641 | 17.134 | 17.188 | 0.054 | -0.158 | 1.783 | 5.378 | 754.9 | 84.9 | -3.813 | 0.521 |
| ss_cold | -5.217 | 18.919 | 18.976 | 0.057 | -0.192 | 1.832 | 5.831 | 833.2 | 79.6 | -6.507 | 0.515 |
| ss_hot | -1.103 | 14.308 | 14.368 | 0.059 | -0.146 | 1.686 | 4.669 | 663.3 | 93.6 | -2.999 | 0.533 |
| ff_cold | -2.857 | 16.643 | 16.671 | 0.028 | -0.123 | 1.656 | 6.281 | 656.3 | 98.3 | -4.647 | 0.523 |

Before the termination, switch and Norton changes (commit bffbff9, 250 ns transients) the same bench
read an IIP3 of +0.099, -1.929, +1.501 and +0.015 dBm, gain errors of 0.091, 0.117, 0.092 and
0.032 dB and Norton errors of -0.184, -0.227, -0.174 and -0.121 dB. The IIP3 fell by about the 2.7 dB
that the match added to the gain.

### Failure: the Norton pair parted behind the 200 ohm termination

- Seen: with the 200 ohm termination of the NF section, the Norton error read -0.29 dB at tt,
  -0.36 dB at ss_cold, -0.27 dB at ss_hot and -0.19 dB at ff_cold (-0.18 dB at tt before), outside
  the 0.2 dB of D1, and the gain error rose from 0.09 to 0.17 dB at tt.
- Cause: Zconv was taken with the gates free. Through Cgd the injected current moved the gates
  across the match's source impedance, and gm turned that back into current at SP and SN, so Zconv
  held part of a loop that the gate voltage of the running circuit already holds. Gdel is the
  current per volt at the gates, so its load must be taken with the gate voltage held. A larger
  source impedance at the gates made the loop larger.
- Fix: the injection run holds GP and GN at RF ground by 1 uF, which is open at DC. At tt on commit
  136db6d, `signoff sim signoff/drifold.toml model --corner tt` read a Norton error of -0.305 dB
  and a gain error of 0.168 dB before, and -0.173 dB and 0.035 dB on a copy with the gates held,
  with the same IIP3 (-2.564 dBm).

### Failure: the model's commutation leaked the tones into the products

- Seen: a single tone through the model with c3 = 0 put 0.4 % of its IF amplitude at 5 MHz, and a
  two-tone with c3 = -4 per V^2 read an IIP3 of -18 dBm at -40 dBm a tone against the textbook
  +2.2 dBm, rising 10 dB for every 10 dB of input.
- Cause: the stimulus took its waveforms from the simulator's time, which Icarus rounds to 1 fs on
  every half step of 3.2 ps. The LO's zero crossings slid across the samples during the run and
  modulated the commutation.
- Fix: `model/rnm_tb.sv` computes the RF and the LO from the step count, 64 steps an LO period with
  the samples half a step off the crossings. The leak fell to 1e-14, and the test model-iip3 reads
  the textbook intercept within 0.1 dB.

### Failure: the flow buffered every port with a delay cell

- Seen: the stock flow's port buffering put sky130_fd_sc_hd__clkdlybuf4s15_1 on every decoder port.
- Cause: buffer_ports picks its own buffer cell when none is given.
- Fix: `flow/config.mk` passes `-buffer_cell sky130_fd_sc_hd__buf_2` in BUFFER_PORTS_ARGS.

### Norton pair (D1)

The Norton error is Gdel x Zconv at 10 MHz against V_IF over V(GP,GN) of the gate-driven run 10 dB
under the compression level, from the same model run. With Zconv taken at held gates (the failure
above) it reads -0.158 dB at tt and -0.123 to -0.192 dB at the four corners, inside the 0.2 dB that
D1 asks for (CI run of e8d83d6). The pair still reads low at every corner. The model's gain error
is 0.03 to 0.06 dB, because A_match from the held-state .ac reads about 0.1 dB above the gate voltage
of the running circuit, which cancels most of the rest. We keep both readings in the model bench's
output to watch them.

### Range checks (E5)

The model bench stops with an error when a parameter leaves the range that the circuit allows, so
a broken block run can no longer pass as a figure. The error names the parameter, its value and its
bound (for example `model bench: isink = 1e-09 A, below its lower bound of 1.5e-05 A`). The sink
current and Gdel are checked as soon as the .op and .ac are read, because the compression run takes
its level from them. Zconv and c3 are checked once every block run is read, and the model's gain
against the transistors' after the whole-circuit run, before any figure is printed. `model_band`
checks the gain at each of its three transistor points, and `model_trim` gets the parameter check
through the same parameter runs.

| Parameter | Bound | Reason |
|---|---|---|
| isink | at least 15 uA | a sink is whole fingers of the 20 uA reference diode, less a quarter for the copy's error at the corners |
| isink | at most 2.41 mA | a sink's DC leaves through its side's IF load, which cannot drop more than 1.98 V across its lowest 0.82 kohm (passives low, -40 C) |
| Gdel, every row of the table | at least 0.25 mS | the nfet alone at gm/Id of at least 1/Vov, with Vov under 1.6 V because its gate sits at its own drain, on a side's 0.8 mA share of the tail, halved because Gdel is taken over the differential gate voltage |
| Gdel, every row of the table | at most 39.8 mS | both fets of a side at the weak-inversion limit of gm/Id (q/kT at -40 C) on the same 0.8 mA, halved likewise |
| Zconv | at least 89.7 ohm | a tenth of the least commutated load, 2 x (2/pi) x (0.82 kohm beside 5 kohm of the bench's 10 kohm). A quad that passes on less of the current at SP and SN is not switching it |
| Zconv | at most 1207 ohm | lossless commutation into the highest load, 2 x (2/pi) x (1.17 kohm beside 5 kohm), passives high at 85 C |
| c3 | below 0 | the stage must compress |
| c3 | \|c3\| v^2 at most 4/9 | v is the compression run's gate level, 0.7 x isink / Gdel. Past 4/9 the fundamental of g v (1 + c3 v^2) falls as v rises, so the cubic no longer describes a compressing stage |
| Model gain against transistor gain | at most 3 dB apart | the parameters' own errors (A_match against the running gate, the Norton pair) come to under 0.5 dB, so 3 dB apart the model describes a different circuit from the one that ran |

The sink gates' feed resistor moved from NMIR to NR0 (XRNB in the bias) gave a sink current near
zero, a c3 of -5e12 and a Zconv of 5 ohm. Such a set now stops on the sink current, the first bound
that the bench checks. The bounds leave wide room for the real design and its fault:

| Case | isink (mA) | Gdel at 2.44 GHz (mS) | Zconv (ohm) | c3 (1/V^2) | \|c3\| v^2 | Gain apart (dB) |
|---|---|---|---|---|---|---|
| Healthy, tt | 0.5217 | 5.379 | 739.6 | -3.749 | 0.0173 | 0.091 |
| Healthy, ss_cold | 0.5143 | 5.832 | 813.3 | -5.453 | 0.0208 | 0.117 |
| Healthy, ss_hot | 0.5333 | 4.670 | 687.3 | -3.098 | 0.0198 | 0.092 |
| Healthy, ff_cold | 0.5256 | 6.282 | 644.1 | -4.525 | 0.0155 | 0.032 |
| 5-finger sink fault, tt | 0.1061 | 5.379 | 540.6 | -41.13 | 0.0078 | 0.213 |
| 5-finger sink fault, ss_cold | 0.1044 | 5.832 | 616.2 | -51.41 | 0.0081 | 0.257 |
| 5-finger sink fault, ss_hot | 0.1096 | 4.670 | 488.7 | -47.18 | 0.0127 | 0.212 |
| 5-finger sink fault, ff_cold | 0.1065 | 6.282 | 472.8 | -46.53 | 0.0066 | 0.133 |

The healthy rows are from `signoff sim signoff/drifold.toml model --corner C` at commit 0b726d3,
the fault rows from the same command on a copy of commit 859a7d0 with
`tests/faults/sink_fingers.patch` applied and `make build` run. The nearest approach to a bound is the
healthy Zconv at ss_cold, 1.48 times under its upper bound, and for the fault its Zconv at ff_cold,
5.3 times its lower bound. Sign-off reruns the fault at all four corners, and each of the fault runs
above printed its figures.

`tests/model_range.test` holds 25 tests. Each bound fails its own scripted set with its own message
(both bounds of isink, Gdel and Zconv, a positive and a zero c3, the size of c3, the gain above and
below the transistors'), and one bad Gdel row inside the band is named by its frequency. The
healthy tt set (commit 0b726d3) and the fault's tt set (commit 859a7d0 with the patch) pass from
their parameter files in `tests/cases/`, and the healthy and fault values of all four corners pass.
A missing key, a garbled value, an empty table and a garbled or unknown line in a parameter file
fail.

### Transient length (E4)

The injection run, both compression runs and the transistor gain run now stop at 120 ns, 20 ns of
settling and one IF period that is read, where they stopped at 250 ns before. The transistor points
of `model_band` use the same stop. The offset runs keep the trim bench's 30 ns. What has to settle
is fast: the IF pole near 90 MHz (1.8 ns), the self-bias loop crossing near 12 MHz, and the LO
coupling of 2.4 pF into 10 kohm, which a sine LO starting at zero kicks by only 1/(2 pi f_LO R C),
0.3 % of its swing. The run time is set by the 20 ps maximum step, which every run reaches at every point, so the
cost goes with the simulated time.

We chose the stop time from the 250 ns runs of commit 0b726d3, by reading every tone over the 100 ns
window that would end at each shorter stop. The worst change over the four corners:

| Stop (ns) | iip3_dbm (dB) | gain_error_db (dB) |
|---|---|---|
| 110 | 0.056 | 0.055 |
| 120 | 0.043 | 0.016 |
| 130 | 0.038 | 0.008 |
| 150 | 0.013 | 0.004 |

The largest iip3 change is at ss_cold, where c3 still drifts by 0.1 % between 200 and 250 ns. We
took 120 ns, which leaves over half of the 0.1 dB that the runs may move.

#### Figures before and after

Run: `signoff sim signoff/drifold.toml model --corner C`, before at commit 0b726d3 and after at
commit 859a7d0, on the extracted core.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|---|---|
| iip3_dbm | 0.099 | 0.118 | -1.929 | -1.972 | 1.501 | 1.530 | 0.015 | 0.023 |
| gain_error_db | 0.0908 | 0.1024 | 0.1168 | 0.1336 | 0.0919 | 0.1048 | 0.0315 | 0.0394 |
| model_gain_db | 14.315 | 14.316 | 16.223 | 16.224 | 11.888 | 11.888 | 13.746 | 13.745 |
| transistor_gain_db | 14.405 | 14.418 | 16.340 | 16.358 | 11.979 | 11.993 | 13.777 | 13.785 |
| norton_error_db | -0.1841 | -0.1953 | -0.2271 | -0.2435 | -0.1738 | -0.1860 | -0.1214 | -0.1288 |
| a_match | 1.3136 | 1.3136 | 1.3741 | 1.3741 | 1.2304 | 1.2304 | 1.2080 | 1.2080 |
| gdel_ms | 5.3789 | 5.3789 | 5.8319 | 5.8319 | 4.6698 | 4.6698 | 6.2821 | 6.2821 |
| zconv_ohm | 739.63 | 739.75 | 813.25 | 813.39 | 687.31 | 687.38 | 644.12 | 644.09 |
| fp_mhz | 91.593 | 91.376 | 84.972 | 84.729 | 97.831 | 97.665 | 105.52 | 105.27 |
| c3_per_v2 | -3.7491 | -3.7323 | -5.4526 | -5.5062 | -3.0980 | -3.0774 | -4.5252 | -4.5164 |
| isink_ma | 0.52171 | 0.52171 | 0.51431 | 0.51431 | 0.53332 | 0.53332 | 0.52556 | 0.52556 |
| off0_mv | -0.6809 | -0.6809 | -0.6959 | -0.6959 | -0.6271 | -0.6271 | -0.6052 | -0.6052 |
| step_mv | 1.4710 | 1.4710 | 1.5312 | 1.5312 | 1.3469 | 1.3469 | 1.2852 | 1.2852 |
| compression_dbm | -18.743 | -18.743 | -19.960 | -19.960 | -16.756 | -16.756 | -19.299 | -19.299 |
| low_dbv | -22.700 | -22.699 | -20.807 | -20.806 | -25.120 | -25.120 | -23.269 | -23.270 |
| high_dbv | -22.764 | -22.763 | -20.880 | -20.880 | -25.176 | -25.176 | -23.318 | -23.318 |
| low_product_dbv | -82.898 | -82.935 | -76.948 | -76.862 | -88.123 | -88.180 | -83.299 | -83.316 |
| high_product_dbv | -83.088 | -83.126 | -77.168 | -77.083 | -88.290 | -88.348 | -83.443 | -83.461 |

iip3_dbm moves by at most 0.043 dB and gain_error_db by at most 0.017 dB. Every row stays met. The
.ac and .op figures (a_match, gdel_ms, isink_ma) and the offsets do not change, since those runs
did not change.

#### CPU time

Each time is from the run folder's file times, one ngspice thread a run, and the total is the user
time of the whole `signoff sim` command under `/usr/bin/time`. The machine was shared with other
runs, whose load changed the cost of a time point by up to half between our runs (the unchanged
offset runs took 39 to 60 s). The pair on the first row of each table ran side by side at tt, so both
saw the same load, and that pair gives the saving: 303 s against 537 s, 56 %. By time points
(28,607 against 54,640) the bench does 52 % of its former work.

Before, commit 0b726d3:

| Run | small_signal (s) | injection (s) | compression (s) | offsets (s) | model runs (s) | transistor gain (s) | User time (s) |
|---|---|---|---|---|---|---|---|
| tt, side by side | 11 | 157 | 202 | 40 | 8 | 118 | 537 |
| tt | 9 | 126 | 210 | 43 | 6 | 128 | 520 |
| ss_cold | 6 | 135 | 201 | 39 | 6 | 125 | 513 |
| ss_hot | 6 | 150 | 215 | 47 | 6 | 102 | 528 |
| ff_cold | 7 | 151 | 198 | 40 | 7 | 104 | 506 |

After, commit 859a7d0:

| Run | small_signal (s) | injection (s) | compression (s) | offsets (s) | model runs (s) | transistor gain (s) | User time (s) |
|---|---|---|---|---|---|---|---|
| tt, side by side | 10 | 74 | 109 | 42 | 5 | 60 | 303 |
| tt | 9 | 94 | 145 | 52 | 6 | 78 | 386 |
| ss_cold | 6 | 98 | 132 | 60 | 6 | 74 | 379 |
| ss_hot | 7 | 73 | 111 | 53 | 7 | 66 | 318 |
| ff_cold | 10 | 86 | 132 | 51 | 7 | 62 | 347 |

A stop of 110 ns would have cut another 4 % of the time points at up to 0.056 dB of change, which
we did not take.

### The 5-finger sink fault on the shorter bench

Run: `signoff sim signoff/drifold.toml model --corner C` on a copy of commit 859a7d0 with
`tests/faults/sink_fingers.patch` applied and `make build` run. The bench prints every figure and
the iip3 row is missed, as the fault needs.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| iip3_dbm | -18.329 | -19.010 | -16.546 | -18.634 |
| gain_error_db | 0.2126 | 0.2566 | 0.2123 | 0.1329 |
| model_gain_db | 11.447 | 13.636 | 8.789 | 10.958 |
| transistor_gain_db | 11.659 | 13.893 | 9.001 | 11.091 |
| norton_error_db | -0.3097 | -0.3732 | -0.3134 | -0.2346 |
| a_match | 1.2945 | 1.3501 | 1.2133 | 1.1958 |
| gdel_ms | 5.3789 | 5.8319 | 4.6698 | 6.2821 |
| zconv_ohm | 540.63 | 616.21 | 488.71 | 472.81 |
| fp_mhz | 83.789 | 76.926 | 91.551 | 97.584 |
| c3_per_v2 | -41.130 | -51.411 | -47.177 | -46.530 |
| isink_ma | 0.10612 | 0.10442 | 0.10964 | 0.10653 |
| off0_mv | -0.7180 | -0.7343 | -0.6503 | -0.6408 |
| step_mv | 1.5621 | 1.6385 | 1.4033 | 1.3579 |
| compression_dbm | -32.449 | -33.656 | -30.375 | -33.074 |
| low_dbv | -26.874 | -25.154 | -28.877 | -27.573 |
| high_dbv | -26.927 | -25.172 | -28.976 | -27.576 |
| low_product_dbv | -50.911 | -47.351 | -56.651 | -50.797 |
| high_product_dbv | -50.269 | -47.152 | -55.885 | -50.307 |

The four runs took 326, 340, 268 and 289 s of user time. A run of the 250 ns bench with the same
fault at tt, not repeated here, gave -18.32 dBm and 0.214 dB.

### The sweeps on the shorter bench

When the transients were shortened, `model_band` and `model_trim` were only sourced with their
simulations replaced by stubs, which took them through their whole call path (with a stubbed
transistor gain 3.7 dB from the model's, `model_band` stops with the gain error). Both later ran in
full on the merged design at commit 435bc47 (`make model-band`, `make model-trim`): the band error is
0.048 to 0.097 dB over the four corners, and the model trims the 20 seeds to 0.76 mV at worst
against 0.79 mV on the transistors.

### Failure: a sweep record said "with uncommitted changes" on a clean checkout

- Seen: `make model-band` and `make twotone`, run side by side in a fresh clone of e8d83d6, wrote
  `doc/results/model_band.csv` marked "at commit e8d83d6 with uncommitted changes".
- Cause: `scripts/record.tcl` marked a record whenever `git status` showed a tracked change, and the
  other sweep had just rewritten its own record in `doc/results/`.
- Fix: the check leaves `doc/results/` out. The sweeps were run again in a fresh clone of 435bc47,
  and every record there names that commit alone.

### Two-tone (R2)

`benches/twotone.sp` drives the whole circuit with two tones of -30 dBm at 2.440 and 2.445 GHz, as
Norton currents across the fixture's 50 ohm, and reads the tones and the products at 5 and 20 MHz over
one 200 ns period of their spacing after 250 ns. At tt the transistors give an IIP3 of -2.745 dBm
and the model -2.641 dBm, 0.10 dB apart against the 1 dB of R2 (`make twotone` at commit 435bc47).
The products sit 55 dB under the tones at -30 dBm, so the sweep stays in the third-order region
below the clip, which starts near -24 dBm a tone with the 200 ohm termination. With the first match
(commit bffbff9) the two read +0.013 and +0.099 dBm.

### Circuit fault for the model (E7)

The fault that must move a model figure is `tests/faults/sink_fingers.patch`: each sink entered in
`netlist/sink.spice` and drawn in `layout/sink.tcl` with 5 fingers of the reference for 25. Both
files change together, so LVS still matches and only a figure can catch it. `layout/sink.tcl` takes
its finger count from one setting and carries the drain bars out to the fixed SP and SN lanes, so a
sink of any finger count is drawn as designed; with 25 fingers the GDS is the same as before (a
KLayout comparison of the two builds). The fault enters `signoff/drifold.toml` with `make layout` as
its build and `fails = "spec:iip3"`.

On a scratch copy with the patch applied, `signoff run signoff/drifold_core.toml --only drc,lvs`
passed, and `signoff sim signoff/drifold.toml model --corner tt` read:

| Run | Sink (mA) | c3 (1/V^2) | Zconv (ohm) | Model gain (dB) | Transistors (dB) | gain_error_db | Model IIP3 (dBm) |
|---|---|---|---|---|---|---|---|
| design, commit 0b726d3 | 0.5217 | -3.749 | 739.6 | 14.315 | 14.405 | 0.091 | +0.099 |
| 5-finger sink | 0.1061 | -40.24 | 541.3 | 11.459 | 11.673 | 0.214 | -18.321 |

The sinks then carry a fifth of their current, so each pair clips at a fifth of the RF current and
the compression level falls from -18.7 to -32.4 dBm. The model follows the transistors within
0.21 dB on gain, and its IIP3 falls 18.4 dB, well under the -10 dBm limit.

In the clean-clone CI run of commit e8d83d6 (with the 200 ohm termination and the 0.3 um switches)
signoff planted the fault, rebuilt the layout and reran the iip3 row, which failed at every corner
as it should:

| Corner | Sink (mA) | c3 (1/V^2) | Model gain (dB) | Transistors (dB) | Model IIP3 (dBm) |
|---|---|---|---|---|---|
| tt | 0.1059 | -39.42 | 13.919 | 13.914 | -19.655 |
| ss_cold | 0.1043 | -50.98 | 16.066 | 16.032 | -20.190 |
| ss_hot | 0.1094 | -29.36 | 11.156 | 11.147 | -18.701 |
| ff_cold | 0.1062 | -47.35 | 13.268 | 13.294 | -19.902 |

Every parameter stayed inside the model bench's bounds (E5), so the bench printed its figures and
the row failed on them, not on an error.

Before this slip was found, nine slips in the bias and on the core's instance were tried at tt. Each
row is one `signoff sim signoff/drifold.toml model --corner tt` on a scratch copy with the slip, and
the transistor two-tone is `signoff sim signoff/drifold.toml twotone --corner tt` on the same copy.

| Slip | SP in .op (V) | Sink (mA) | c3 (1/V^2) | Model IIP3 (dBm) | Transistor IIP3 (dBm) |
|---|---|---|---|---|---|
| none | 0.382 | 0.522 | -3.75 | 0.10 | 0.01 |
| XRRS 3 times too long (l=40), bias | 0.798 | 0.552 | -11.8 | -4.92 | -5.74 |
| XRRS 3.5 times too long (l=46.5), bias | 0.821 | 0.553 | -9.71 | not read | -4.76 |
| XRRS 5 times too long (l=66.5), bias | 0.855 | 0.554 | -5.67 | not read | not run |
| XRRS 7 times too long (l=93.1), bias | 0.875 | 0.555 | -4.21 | not read | not run |
| XRRS 3 times too short (l=4.43), bias | 0.174 | 0.461 | -3.77 | not read | not run |
| XRRS 10 times too short (l=1.33), bias | 0.107 | 0.366 | -3.89 | not read | not run |
| XRCN 10 times too short (l=1.4), bias | 0.338 | 0.834 | -4.74 | not read | not run |
| PBT and PBG swapped on XCORE, drifold.spice | 0.382 | 0.522 | -3.90 | -0.06 | not run |
| NBS and NBD swapped on XCORE, drifold.spice | not read | 1.538 | -2.36 | 2.06 | not run |

"Not read" means the run was stopped once c3 was known, because c3 alone sets the model's intercept
below the clip. A longer XRRS lifts SP and takes the switches toward triode on the IF swing. The
largest effect is near three times the length, where the margin is gone, and it is only 5 to 6 dB.
Beyond that XMPV runs out of headroom, so VLOCM and SP stop rising, and the switches sit deeper in
triode, where they behave as resistors and the cubic term falls again. Swapping neighbouring bias
ports on the core's instance changes the gain (by -11 dB for the sinks on the DAC's reference) but
not the intercept. The two-tone agrees with the model within 0.8 dB under the XRRS slip, so the
model does follow the quad's triode (R2). A slip that starves the sinks is the one that moves the
clip, which is why the sink's finger count was chosen.

## Decoder

`rtl/trimdec.sv` turns the 5-bit code into a 31-unit thermometer and its complement. The testbench
`model/trimdec_tb.sv` drives the decoder and the model with every code from 0 to 31. It checks that
exactly that many units are high and that they are the low ones, that TB is the complement, and
that the model's IF offset falls by one step a code. The reset test floats TRIM, then makes it
unknown, then drives midscale, and counts the T, TB and v_if outputs that are still unknown. It
fails if no output is unknown while TRIM floats, so it can see an unknown output. `model/logic.tcl`
runs the bench on the RTL and on the gate netlist of `build/trimdec.json` with the kit's cell models.
Its round parameter values are in `tests/fixtures/round.params`.

The logic fault `tests/faults/trimdec_compare.patch` turns `>` into `>=`. On a scratch copy the
bench gave 94 failures, all from the RTL run, as signoff's fault does, which rebuilds nothing. With
`make build` after the patch the routed netlist fails too, 188 in all.

`make build` takes the decoder through the stock OpenROAD flow at sky130hd once
(`scripts/trimdec_flow.tcl`), with CORNERS = slow fast, on a 40 x 62 um die whose pins face the
DAC (see Drawn macro). ORFS took 58 s in the clean-clone CI run of aa15b24. A 10 ns virtual clock
sets the port budgets, and the 5 % derate is in `flow/constraint.sdc`. The flow bench
`flow/run.tcl` reads that build, and each corner's slack is read in its own OpenROAD session from
`6_final.odb` with the flow's parasitics. In that CI run it gave no routing violation, setup slack
of 4.032 ns (slow) and 5.396 ns (fast) and hold slack of 0.409 ns (slow) and 0.227 ns (fast), in
about 2 s.

The whole-circuit benches and the macro's LVS use `build/trimdec.spice`, which
`scripts/trimdec_spice.tcl` writes from the routed `6_final.v` through yosys and
`build/trimdec.json`, leaving out the tap and fill cells, which hold no devices. The flow bench proves
the routed netlist the same logic as `build/trimdec.json` and as `rtl/trimdec.sv`. yosys reads the
kit Liberty as cells with their functions, and `sat -verify -prove` over each miter must find no
difference at any of the 62 outputs for any input. A mismatch stops the flow bench. The proof is
two-valued and does not compare unknown states, which the reset test covers.

## Simulation time

### Failure: conv_gain took 12 minutes with the decoder as transistors

- Seen: 600 ns of conv_gain at tt with a 5 ps maximum step took 12 min 25 s. Without the decoder
  and DAC the same run took 25 s, with the same number of time points.
- Cause: the decoder (73 kit cells, 390 transistors) and the DAC (126 transistors) make the matrix
  load 29 times longer per iteration, although both are static.
- Fix: the maximum step is 20 ps (20 points an RF period). On the circuit without the decoder this
  moved cg_db by -0.02 dB (15.074 against 15.096 dB). conv_gain now takes 2 min 56 s at tt
  (`signoff sim signoff/drifold.toml conv_gain --corner tt`).

### CPU time (R8, E4)

From the run folders of `.ci/run` (`make check`) on a clean clone of commit aa15b24 with an empty
HOME and nothing beside it, as the time from a run's first file to its last. Every run is one ngspice
thread. The build took 1.25 minutes (ORFS 58 s). Then the tests and the five configurations ran side
by side, `signoff/drifold.toml` with `-j 8`, `drifold_macro.toml` with `-j 4`, `drifold_core.toml`
with `-j 3` and the match and bias with `-j 1`, so for the first 8 minutes up to 17 runs shared the 8
cores and a run of that phase reads up to 2.4 times its CPU time.

| Bench (configuration) | Runs | Each (min) | In all (min) | From, to (min after the build) |
|---|---|---|---|---|
| model | 4 corners | 8.3 to 8.6 | 33.6 | 0.1, 8.6 |
| conv_gain | 4 corners | 6.1 to 6.5 | 25.2 | 0.1, 6.6 |
| trim | 20 samples | 1.6 to 2.3 | 38.9 | 6.5, 12.6 |
| p1db | tt | 4.0 | 4.0 | 12.4, 16.4 |
| stability | 4 corners | 0.6 to 0.8 | 2.9 | 12.4, 13.3 |
| s11, nf, startup, power | 4, 4, 4, 1 | 0.1 to 0.5 | 1.9 | 6.2, 12.8 |
| flow, logic | once each | under 0.1 | 0.1 | 12.7, 12.8 |
| model with the sink fault (fault) | 4 corners | 4.4 | 17.6 | 16.4, 25.4 |
| s11 with the termination fault, logic fault (fault) | 4, 1 | 0.1 to 0.6 | 1.2 | 16.4, 17.0 |
| macro_gain (drifold_macro) | 4 corners | 5.0 to 5.3 | 20.8 | 0.2, 5.5 |
| core_gain (drifold_core) | 4 corners | 2.5 to 5.8 | 19.3 | 0.3, 8.3 |
| quad drain fault, LVS (drifold_core) | once | 0.3 | 0.3 | 8.3, 8.6 |
| match_s11 (match), bias_currents (bias) | 4 each | 0.03 to 0.34 | 1.7 | 0.0, 1.0 |
| lo2420 case (tests) | once | 3.4 | 3.4 | 0.0, 3.4 |

The whole `.ci/run` took 26.7 minutes of wall time and 125 CPU-minutes. `signoff/drifold.toml`
took 16.4 minutes for its rows and 9.0 for its three faults, which signoff runs after the rows; the
sink fault's model runs went two at a time, so that phase used about two cores. The other
configurations were done within 8.6 minutes. signoff starts the benches in the order of their rows
in the locked limits, so p1db, whose row is late, ran alone for its last 3 minutes.

A second clean-clone `.ci/run` at commit 8e87fca, which changes only documents, ran with the locked
files beside the clone, so every configuration compared its lock. It took 23.9 minutes of wall time
and 116 CPU-minutes, passed the same 99 tests, and every configuration ended in SIGNOFF PASS.

#### Failure: the first clean-clone run of the drawn macro took 30.7 minutes

- Seen: `.ci/run` on a clean clone of 05c3566 took 30.7 minutes of wall time and 151 CPU-minutes,
  against the 27-minute aim. The whole circuit's rows took 19.7 minutes, because the macro's and the
  core's gain runs and the tests' 650 ns case shared the cores with them for the first 14 minutes,
  and its faults 9.8 minutes.
- Cause: conv_gain ran 650 ns, p1db three levels of 250 ns and core_gain 350 ns, while the IF settles
  within 0.01 % by 100 ns.
- Fix: conv_gain stops at 300 ns and times the IF over its last two periods, p1db at 200 ns a
  level and core_gain at 200 ns. Run at the four corners before (the CI run of 05c3566) and after
  (`signoff sim signoff/drifold.toml conv_gain --corner tt,ss_cold,ss_hot,ff_cold`, `p1db --corner
  tt` and `signoff sim signoff/drifold_core.toml core_gain --corner tt,ss_cold,ss_hot,ff_cold`):

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| cg_db, 650 ns | 17.178 | 19.002 | 14.344 | 16.653 |
| cg_db, 300 ns | 17.178 | 19.001 | 14.345 | 16.653 |
| if_mhz, 650 ns, five periods | 9.9999 | 9.9999 | 9.9999 | 9.9999 |
| if_mhz, 300 ns, two periods | 9.9998 | 9.9998 | 9.9998 | 9.9998 |
| ip1db_dbm, 250 ns a level | -12.708 | - | - | - |
| ip1db_dbm, 200 ns a level | -12.708 | - | - | - |
| core_gain_db, 350 ns | 12.284 | 13.882 | 9.942 | 12.392 |
| core_gain_db, 200 ns | 12.289 | 13.878 | 9.944 | 12.388 |

  conv_gain fell from 6.1 to 2.9 minutes a corner. The case deck with the LO at 2.420 GHz runs as
  long as conv_gain, and the measurement test that needs too few crossings now gives two and a half
  periods for two.

### Failure: the extracted core ran two to three times slower

- Seen: core_gain at tt took 5 min 4 s on the extracted core against 1 min 58 s on the schematic,
  and one trim sample about 3.5 minutes, which would have put the whole run near 30 minutes.
- Cause: the extraction gives every finger its own device (the 80 tail fingers, the sinks' 50, the
  quad's 40) and keeps the 124 shorted dummies, with 1,251 capacitors, and ngspice's default sparse
  solver handles the larger matrix slowly.
- Fix: every transient deck and the trim deck select KLU (`.options klu`). core_gain at tt took
  3 min 34 s with the same 12.155 dB, and the trim samples kept their readings to the printed digit.
  The .noise deck keeps the default solver, because KLU breaks .noise.

### Failure: the model bench timed out in CI

- Seen: CI's `.ci/run` on 72a862a, a change to the documents alone, failed after 71 minutes. At
  tt the model bench had not finished within its 20-minute time-out, so iip3 and model_gain had no
  value, and the sink fault could catch nothing, since spec:iip3 failed without it too. A clean-clone
  `.ci/run` of the same commit on this machine passed in 61 minutes, with the model's four corners
  at 17.2 to 17.5 minutes each.
- Cause: `make check` started 17 runs on the 8 cores (`drifold.toml` with `-j 8`, the macro with
  `-j 4`, the core with `-j 3`, match, bias and the tests' case), so a run of the first phase took
  about twice its CPU time. The machines also ran about twice as slow as at aa15b24: the model bench
  alone at tt took 9.0 minutes (`signoff sim signoff/drifold.toml model --corner tt -j 1`), where the
  sink fault's model runs at aa15b24 took 4.4 minutes each.
- Fix: `make check` runs in three lanes that never start more runs than the machine has cores:
  `drifold.toml` on all cores but two (6 of 8, and its three faults take two each), the flat macro
  on one, and the tests, bias, core and match in turn on the last. Each run then has a core to
  itself, and the model's time-out stays at 20 minutes.
- Run: `.ci/run` on a clean clone of 312a1b2 with an empty HOME and the locked files beside it took
  55.9 minutes of wall time and 276 CPU-minutes. The model's four corners took 9.8 to 11.9 minutes
  each with the rows, and 7.4 to 7.9 with the sink fault, two at a time. The macro's lane ended
  after 20 minutes and the tests' and blocks' lane after 27; the whole circuit's rows took 37.4
  minutes and its faults 16.2. The 99 tests passed, every configuration ended in SIGNOFF PASS, and
  `signoff/pending` has no rows.
