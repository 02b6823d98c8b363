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
the lower edge, LGP, LGN and NBS at the left, the thermometer lines at the DAC's right edge. VDD comes
round the left of the core on metal3 to keep clear of the cc plates, and VSS joins the gm rail, the
column and the DAC's rail on a metal2 column right of cc.

| Block | Size (um) | Matching drawn |
|---|---|---|
| gm | 154 x 36 | P side mirrored onto N about the centre line, the 80-finger tail between them; the gate MIMs over their own devices and the VP MIM over the tail |
| cc | 154 x 21.5 | two rows of four 16 um MIM units, bottom plates (SP, SN) on the quad side |
| sink | 40 x 10.96 | two rows of 25 reference fingers in one VSS ring |
| quad | 40 x 19.61 | 2 x 2 cross (XM1 and XM4, XM2 and XM3 on the diagonals), nf 2 dummies at both row ends, LGP and LGN as a pair across |
| load | 40 x 18.5 | dummy, XRPA, XRNB, XRNA, XRPB, dummy in one row (ABBA) |
| dac | 75.69 x 86.4 | 4 x 8 unit array with a dummy row and column all round, NBD and NCD along the rows, references in five rows below |

`signoff run signoff/drifold_core.toml` reports no DRC error in KLayout or Magic and an LVS match of
159 devices and 75 ports; the dummies are dropped as shorted devices. `drifold_core.area_um2` is
26,840. The gate of gm and the quad are far apart, and the extracted netlist holds no capacitance
from LGP or LGN to GP or GN. The LO lines couple 1.83 and 1.84 fF (LGN) and 2.07 and 2.11 fF (LGP)
to SP and SN, so their feedthrough stays balanced (`signoff extract signoff/drifold_core.toml
drifold_core`).

The core's own row, core_gain, is the gain from the gates to the IF with the match and bias as
schematic: 12.16 dB extracted against 13.09 dB on the schematic at tt (`signoff sim
signoff/drifold_core.toml core_gain --corner tt`, with and without `--schematic`).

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
none of the parameters comes from that run. Run: `signoff sim signoff/drifold.toml model --corner C`
(one corner a run, 6.5 minutes of one core).

| Corner | iip3_dbm | Model gain (dB) | Transistors (dB) | gain_error_db | Norton error (dB) | Gdel (mS) | Zconv (ohm) | fp (MHz) | c3 (1/V^2) | Sink (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.099 | 14.315 | 14.405 | 0.091 | -0.184 | 5.379 | 739.6 | 91.6 | -3.749 | 0.522 |
| ss_cold | -1.929 | 16.223 | 16.340 | 0.117 | -0.227 | 5.832 | 813.3 | 85.0 | -5.453 | 0.514 |
| ss_hot | 1.501 | 11.888 | 11.979 | 0.092 | -0.174 | 4.670 | 687.3 | 97.8 | -3.098 | 0.533 |
| ff_cold | 0.015 | 13.746 | 13.777 | 0.032 | -0.121 | 6.282 | 644.1 | 105.5 | -4.525 | 0.526 |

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
under the compression level, from the same model run. It reads -0.184 dB at tt, inside the 0.2 dB
that D1 asks for, and -0.23 dB at ss_cold. The pair reads low at every corner, so some of the cc
current's path is still missed. The model's gain error stays under 0.12 dB because A_match from the
held-state .ac reads about 0.1 dB above the gate voltage of the running circuit, which cancels part
of it. We keep both readings in the model bench's output to watch them.

### Two-tone (R2)

`benches/twotone.sp` drives the whole circuit with two tones of -30 dBm at 2.440 and 2.445 GHz, as
Norton currents across the fixture's 50 ohm, and reads the tones and the products at 5 and 20 MHz over
one 200 ns period of their spacing after 250 ns. At tt the transistors give an IIP3 of +0.013 dBm
and the model +0.099 dBm, 0.09 dB apart against the 1 dB of R2 (`make twotone`). The products sit
60 dB under the tones at -30 dBm, so the sweep stays in the third-order region below the clip, which
starts near -21 dBm a tone.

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
bench gave 94 failures, all from the RTL run.

`flow/run.tcl` takes the decoder through the stock OpenROAD flow at sky130hd with CORNERS = slow fast
on a 50 x 50 um die. A 10 ns virtual clock sets the port budgets, and the 5 % derate is in
`flow/constraint.sdc`. Each corner's slack is read in its own OpenROAD session from `6_final.odb`
with the flow's parasitics. The flow run took 64 s of wall time (`signoff sim signoff/drifold.toml
flow`) and gave no routing violation, setup slack of 3.683 ns (slow) and 5.296 ns (fast) and hold
slack of 0.828 ns (slow) and 0.363 ns (fast).

The whole-circuit benches simulate `build/trimdec.spice`, which `scripts/trimdec_spice.tcl` writes
from its own yosys run, not the flow's netlist. The flow script proves the two the same logic. yosys
reads the kit Liberty as cells with their functions, and `sat -verify -prove` over a miter of the
routed `6_final.v` against `build/trimdec.json`, and against `rtl/trimdec.sv`, must find no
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

### CPU time (R8)

From the run folders of `make check` through `.ci/run` on a clean clone of commit 3ab5514, as the time
from a run's first file to its last. Every run is one ngspice thread on its own core, so the time is
close to its CPU time. The whole `.ci/run` took 17.7 minutes of wall time on 8 cores.

| Bench (configuration) | Runs | Each (min) | In all (min) |
|---|---|---|---|
| conv_gain | 4 corners | 4.9 to 5.4 | 20.6 |
| trim | 20 samples | 1.5 to 1.9 | 34.5 |
| core_gain (drifold_core) | 4 corners | 3.1 to 3.7 | 13.7 |
| p1db | tt | 4.4 | 4.4 |
| stability | 4 corners | 0.6 to 0.7 | 2.6 |
| s11, nf, startup | 4 corners each | 0.1 to 0.2 | 1.5 |
| power | tt | 0.4 | 0.4 |
| model (commit bffbff9) | 4 corners | 7.3 to 7.6 | 29.8 |

The benches come to 78 CPU-minutes on the extracted core. The model bench added 30 CPU-minutes at
commit bffbff9, and the flow and logic benches about 1 minute. The whole `.ci/run` on a clean clone
of bffbff9 with an empty HOME took 18.6 minutes of wall time, with both configurations in SIGNOFF
PASS and 71 tests passing. The LO at 2.420 GHz case runs on the
schematic in the tests (2.2 minutes), the s11 fault reruns s11 at four corners, and the layout fault
reruns LVS (10 s).

### Failure: the extracted core ran two to three times slower

- Seen: core_gain at tt took 5 min 4 s on the extracted core against 1 min 58 s on the schematic,
  and one trim sample about 3.5 minutes, which would have put the whole run near 30 minutes.
- Cause: the extraction gives every finger its own device (the 80 tail fingers, the sinks' 50, the
  quad's 40) and keeps the 124 shorted dummies, with 1,251 capacitors, and ngspice's default sparse
  solver handles the larger matrix slowly.
- Fix: every transient deck and the trim deck select KLU (`.options klu`). core_gain at tt took
  3 min 34 s with the same 12.155 dB, and the trim samples kept their readings to the printed digit.
  The .noise deck keeps the default solver, because KLU breaks .noise.
