# Drifold datasheet

Drifold is a double-balanced down-conversion mixer for a 2.4 GHz ISM receiver, built as a SKY130
hard macro. It converts 2.400 to 2.4835 GHz from a 100 ohm differential source to a low IF of 1 to
20 MHz. Each side's transconductor is an nfet under a pfet on one current (current reuse), so its gm
is gmn + gmp. Each output is AC-coupled into the sources of an nfet switching quad that has its own
current sinks (folded switching), and the quad works into resistor loads to VDD. A 5-bit
thermometer DAC on the IF nodes trims the IF offset in production. The whole macro is drawn: the
core, the input match and the bias in Magic, and the trim decoder routed by the stock OpenROAD flow.
The input match's series inductors are board parts.

```
  board                      drifold, 253 x 269 um, VSS and VDD rings
                 match (drawn)           drifold_core (drawn)                                   IFP  IFN
RFAP -6.1nH- RFP -|C|-+-- GP --> gm: nfet under pfet -- XP -|cc|-- SP -+-> quad: 4 nfet ------+--> load: 2 x 1 kohm to VDD
                     Cp   pfet gate AC-coupled, biased from PBG        |    gates LGP, LGN    +--> dac: 31 steering units
                     RT 2 x 200 ohm, centre tap to VSS by a MIM        |                      ^  T0..T30, TB0..TB30
RFAN -6.1nH- RFN -|C|-+-- GN --> gm: nfet under pfet -- XN -|cc|-- SN -+    sink: 2 nfet <-- NBS |
LOP, LON -|C|-- LGP, LGN, R to VLOCM <-- bias (drawn): IREF mirrors, replicas --> PBT, PBG, NBS, NBD, NCD
TRIM4..0 ------------------> trimdec (routed, 77 sky130_fd_sc_hd cells, pins facing the DAC's lines) -+
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, on the outer (VDD) and inner (VSS) rings |
| RFP, RFN | input | RF, 100 ohm differential through a 6.1 nH board inductor in each line, DC-blocked in the match |
| LOP, LON | input | LO sine, AC-coupled and high impedance |
| IFP, IFN | output | IF, DC-coupled, near VDD - 0.55 V at tt. The level is the drop across the 1 kohm loads and follows their resistor corner and the sink current |
| IREF | input | 20 uA into the pin from a source at VDD |
| TRIM4..TRIM0 | input | static trim code at CMOS levels, 16 is midscale, a higher code lowers V(IFP,IFN) |

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Reference current IREF | 20 uA |
| LO | sine, 0 dBm available from 100 ohm differential |
| RF | 2.400 to 2.4835 GHz from 100 ohm differential |
| Board inductors | 6.1 nH of Q 12 at 2.44 GHz (7.8 ohm of series loss), one in each RF line |
| IF | 1 to 20 MHz into 2 pF per side and 10 kohm differential |

The figures below are given at four corners of process, supply and temperature.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_hot | ss | 1.62 V | 85 C | low |
| ff_cold | ff | 1.98 V | -40 C | low |

## Offset trim

The IF offset is trimmed once in production by the procedure in `trim/trim.tcl`. The tester
supplies a command that sets TRIM to a given code and returns V(IFP,IFN) in mV as text, and the
procedure returns the code to be written.

- TRIM is set to midscale (16) first. The IF DC offset is read at 27 C with the LO on and no RF.
- The code is searched bit by bit from the MSB. A positive reading keeps the bit, because a higher
  code lowers V(IFP,IFN).
- The last code of the search is read with both its neighbours, which also covers code 0, and the
  code whose reading lies nearest zero is returned and written out. No code is read twice.
- The procedure stops with an error, and writes nothing, on a missing or garbled reading. It also
  stops on a part that it cannot trim. The step from the chosen code to the read neighbour with the
  larger reading must lie between 0.4 and 5 mV with a higher code giving the lower reading, and the
  chosen reading must lie within one step of zero. A dead or reversed DAC and an offset beyond the
  range therefore fail.

The code is held at -40 and 85 C. The trimmed offset below is the worst of the readings at 27, -40
and 85 C with that code.

## Electrical characteristics

Every figure names its corner, its limit, what was simulated and the run that made it. "Extracted"
means that the core, the match and the bias are their netlists extracted by Magic with capacitance,
the decoder is its routed netlist as the kit's cells, and the wiring between blocks is the
capacitance extracted from the drawn macro. "Flat macro" means the extraction of the whole drawn
macro, decoder included. "Model" means the real-number SystemVerilog model, whose parameters come
from block simulations on the extracted blocks at the same corner. A dash marks a corner at which
the row is not run. The logic and flow rows do not depend on the analog corners and stand under tt,
where signoff runs them, and the flow times its own slow and fast Liberty corners.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Kind | Run |
|---|---|---|---|---|---|---|---|
| Conversion gain at 2.440 GHz, IF over RF amplitude at the matched input (dB) | at least 8 | 17.18 | 19.00 | 14.35 | 16.65 | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit aa15b24 |
| IF frequency from zero crossings over two IF periods, RF 2.440 GHz, LO 2.430 GHz (MHz) | 9.9 to 10.1 | 9.9998 | 9.9998 | 9.9998 | 9.9998 | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit aa15b24 |
| Worst S11 from 2.400 to 2.4835 GHz at the board plane, 100 ohm differential (dB) | at most -8 | -27.0 | -20.5 | -19.9 | -19.4 | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit aa15b24 |
| IF offset after trim, worst of 20 mismatch samples, code found at 27 C and held at -40 and 85 C (mV) | at most 3 | 0.87 | - | - | - | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit aa15b24 |
| IF offset before trim at midscale, worst of 20 mismatch samples (mV) | printed | 6.71 | - | - | - | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit aa15b24 |
| Supply power with the LO on, IREF included (mW) | at most 7 | 5.13 | - | - | - | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit aa15b24 |
| DSB noise figure, estimate from .noise at the held switching states (dB) | at most 14, stretch | 10.70 | 8.99 | 12.70 | 9.74 | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit aa15b24 |
| Input 1 dB compression at the source (dBm) | at least -20, stretch | -12.7 | - | - | - | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit aa15b24 |
| Late over early ringing after a kick at the gates, worse of the two modes | at most 0.01 | 3.4e-05 | 3.2e-05 | 6.3e-05 | 4.6e-05 | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit aa15b24 |
| Supply current after a ramp against the DC operating point (%) | at most 2 | 0 | 4.4e-04 | 1.1e-04 | 3.6e-05 | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit aa15b24 |
| IIP3 at the source, tones at 2.440 and 2.445 GHz, LO at 2.430 GHz (dBm) | at least -10 | -2.66 | -5.18 | -1.10 | -2.88 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit aa15b24 |
| IIP3 at the source, tones of -30 dBm at 2.440 and 2.445 GHz, LO at 2.430 GHz (dBm) | none, checks the model | -2.745 | - | - | - | extracted, match and bias schematic | `make twotone` at commit 435bc47, doc/results/twotone.csv |
| Conversion gain at 2.440 GHz (dB) | none | 17.140 | 18.959 | 14.301 | 16.640 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit aa15b24 |
| Conversion gain at 2.440 GHz in the model bench (dB) | none | 17.193 | 19.019 | 14.358 | 16.666 | extracted | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit aa15b24 |
| Model against transistors on conversion gain, magnitude of the difference (dB) | at most 0.5 | 0.053 | 0.059 | 0.058 | 0.026 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit aa15b24 |
| Model against transistors across the band at 2.400, 2.440 and 2.4835 GHz, worst magnitude (dB) | none | 0.083 | 0.090 | 0.097 | 0.048 | model, match and bias schematic | `make model-band` at commit 435bc47, doc/results/model_band.csv |
| IF offset after trim on the model, worst of 20 mismatch samples (mV) | none | 0.76 | - | - | - | model, match and bias schematic | `make model-trim` at commit 435bc47, doc/results/model_trim.csv |
| Match voltage gain at 2.440 GHz, A_match | model parameter | 1.7840 | 1.8387 | 1.6852 | 1.6553 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit aa15b24 |
| Current into SP and SN over gate voltage at 2.440 GHz, Gdel (mS) | model parameter | 5.378 | 5.831 | 4.669 | 6.281 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit aa15b24 |
| IF voltage over RF current into SP and SN, Zconv (ohm) | model parameter | 754.9 | 833.9 | 663.0 | 656.5 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit aa15b24 |
| IF pole (MHz) | model parameter | 84.6 | 79.3 | 93.2 | 98.0 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit aa15b24 |
| Cubic term on the gate voltage, c3 (1/V^2) | model parameter | -3.823 | -6.408 | -3.001 | -4.681 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit aa15b24 |
| Sink current per side (mA) | model parameter | 0.521 | 0.515 | 0.533 | 0.523 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit aa15b24 |
| IF offset at midscale, off0 (mV) | model parameter | -0.73 | -0.73 | -0.66 | -0.65 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit aa15b24 |
| IF offset step per code, step (mV) | model parameter | 1.589 | 1.633 | 1.406 | 1.383 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit aa15b24 |
| Decoder bench failures, RTL and routed gate netlist around the model | 0 | 0 | - | - | - | model | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit aa15b24 |
| Decoder outputs unknown after the reset test | 0 | 0 | - | - | - | model | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit aa15b24 |
| Decoder routing violations, stock OpenROAD flow at sky130hd | 0 | 0 | - | - | - | layout | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit aa15b24 |
| Decoder setup slack, slow Liberty (ss, 100 C, 1.60 V), 5 % derate, 10 ns virtual clock (ns) | at least 0 | 4.032 | - | - | - | routed netlist | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit aa15b24 |
| Decoder setup slack, fast Liberty (ff, -40 C, 1.95 V), 5 % derate, 10 ns virtual clock (ns) | at least 0 | 5.396 | - | - | - | routed netlist | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit aa15b24 |
| Decoder hold slack, slow Liberty (ss, 100 C, 1.60 V), 5 % derate, 10 ns virtual clock (ns) | at least 0 | 0.409 | - | - | - | routed netlist | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit aa15b24 |
| Decoder hold slack, fast Liberty (ff, -40 C, 1.95 V), 5 % derate, 10 ns virtual clock (ns) | at least 0 | 0.227 | - | - | - | routed netlist | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit aa15b24 |
| Conversion gain of the flat macro at 2.440 GHz (dB) | at least 8, the macro's own row | 17.17 | 18.99 | 14.34 | 16.65 | flat macro | `.ci/run` (`make check`, `signoff run signoff/drifold_macro.toml`), commit aa15b24 |
| Worst S11 of the flat macro, 2.400 to 2.4835 GHz at the board plane (dB) | aim -12 | -26.51 | -20.09 | -20.12 | -19.49 | flat macro | `make macro-s11` at commit bc4bc02, doc/results/macro_s11.csv |
| IF offset after trim on the flat macro, worst of 20 mismatch samples (mV) | at most 3 | 0.97 | - | - | - | flat macro | `make macro-trim` at commit bc4bc02, doc/results/macro_trim.csv |
| IF offset before trim on the flat macro at midscale, worst of 20 samples and the standard deviation of its signed value (mV) | printed | 6.65 and 3.59 | - | - | - | flat macro | `make macro-trim` at commit bc4bc02, doc/results/macro_trim.csv |
| IF offset before trim on the listed blocks over the same 20 seeds, worst and standard deviation (mV) | printed | 6.71 and 3.26 | - | - | - | extracted | `make macro-trim` at commit bc4bc02, doc/results/trim.csv |
| Core gain from the gates to the IF, core_gain (dB) | at least 6, the core's own row | 12.29 | 13.88 | 9.94 | 12.39 | extracted core, match and bias schematic | `.ci/run` (`make check`, `signoff run signoff/drifold_core.toml`), commit aa15b24 |
| S11 at the board plane with the core, bias and decoder as schematics, match_s11 (dB) | at most -12, the match's own row | -19.4 | -25.8 | -15.8 | -15.7 | extracted match | `.ci/run` (`make check`, `signoff run signoff/match.toml`), commit aa15b24 |
| Tail current set by the bias, bias_tail (mA) | 1.44 to 1.62, the bias's own row | 1.579 | 1.558 | 1.555 | 1.573 | extracted bias | `.ci/run` (`make check`, `signoff run signoff/bias.toml`), commit aa15b24 |
| Sink current a side set by the bias, bias_sink (mA) | 0.45 to 0.58, the bias's own row | 0.518 | 0.527 | 0.551 | 0.508 | extracted bias | `.ci/run` (`make check`, `signoff run signoff/bias.toml`), commit aa15b24 |

The decoder's routing violations are counted on its routed layout, and its slacks are timed on the
routed netlist with the parasitics that the flow extracts. The model's IIP3 is the binding figure,
and the transistor two-tone at tt checks it. The two-tone, the model's band sweep and its trim ran
at commit 435bc47, before the match and the bias were drawn, and have not been run again.

## Views

| View | File | Made by |
|---|---|---|
| Layout, GDS | `build/drifold.gds` | `make layout` (`layout/drifold.tcl`), with the blocks' own GDS from `layout/write_blocks.tcl` |
| Abstract, LEF | `build/drifold.lef` | `make layout`, Magic's `lef write -hide`: the pins and one obstruction a metal |
| Schematic | `netlist/drifold.spice` and the block files, with `build/trimdec.spice` | written by hand; the decoder from the routed `6_final.v` by `scripts/trimdec_spice.tcl` in `make build` |
| LVS netlist | `build/drifold_lvs.spice` | `make build`, the hierarchy without its wire-load capacitors |
| Extracted SPICE | `build/extracted/drifold.spice` | `signoff extract signoff/drifold_macro.toml drifold` |
| Model | `model/drifold_rnm.sv` | written by hand; its parameters come from the model bench at each corner |

## Plots

The plots are drawn by `python3 scripts/datasheet_plots.py` from the records in `doc/results/`, and
each names its record's command and commit in its lower corner.

![Conversion gain across the band](gain_band.png)

Conversion gain across the band at the four corners, the model as lines and the transistors as
circles (`make model-band` at commit 435bc47, doc/results/model_band.csv).

![Two-tone intercept at tt](twotone.png)

Two-tone intercept at tt on the extracted core with the match and the bias as schematics, with the
model's IIP3 (`make twotone` at commit 435bc47, doc/results/twotone.csv and doc/results/model.csv).

![IF offset before and after trim](offset_trim.png)

IF offset at midscale and after trim over the 20 mismatch samples at tt, on transistors
and on the model, both from `make model-trim` at commit 435bc47, before the match and the bias were
drawn. `make macro-trim` has since recorded doc/results/trim.csv again beside the flat macro's
doc/results/macro_trim.csv, and the plot has not been redrawn from them.

## Area

Every part is measured on its drawn layout, by the LVS report of its own configuration.

| Part | Size (um) | Area (um2) | How it was found |
|---|---|---|---|
| drifold_core | 181.7 x 147.7 | 26,840 | `drifold_core.area_um2`, `signoff run signoff/drifold_core.toml` |
| match | 154 x 68 | 10,404 | `match.area_um2`, `signoff run signoff/match.toml` |
| bias | 95 x 60 | 5,652.5 | `bias.area_um2`, `signoff run signoff/bias.toml` |
| trimdec, routed die | 40 x 62 | 2,480 | die area in `flow/config.mk` |
| Drifold macro, with its rings | 253.45 x 268.55 | 68,064 (about 0.068 mm2) | `drifold.area_um2`, `signoff run signoff/drifold_macro.toml` |

The macro is larger than the sum of its blocks by the supply rings, the channels between blocks and
the room right of the match, which the decoder cannot use because it must face the DAC's lines.

![drifold](drifold.png)

The drawn macro (`make layout`, picture by `scripts/layout_png.py`).

![drifold_core](drifold_core.png)

The drawn core (`make layout`, picture by `scripts/layout_png.py`).

## Limits of the figures

The noise figure is an estimate from .noise at the held switching states, because ngspice has no
periodic noise analysis and its devices are silent in transient. It is not a periodic noise result.

The match's series inductors are board parts modelled as 6.1 nH with 7.8 ohm of series loss (Q 12),
so the S11, gain and noise figures hold for inductors of that quality. S11 is read at the board
plane after the 50 ohm source resistors, ahead of the inductors.

signoff's own table labels the rows of `signoff/drifold.toml` "on the schematic", because that
configuration is of kind models. The core, the match and the bias in every run there are their
extracted netlists, and the first line of each run's cells file says so.

The transistor trim runs at tt only, with the code held at -40 and 85 C, and the supply power and
input compression are judged at tt alone. The flat macro's S11 and trim are recorded runs, not CI
rows.

The stretch rows are met at every corner where they are run: the noise figure is 12.70 dB at
ss_hot, its worst corner, and the input compression is -12.7 dBm at tt.

The planted circuit faults are caught by their figures. The sinks netlisted and drawn with 5 fingers
for 25 pull the model's IIP3 to -18.7 to -20.2 dBm at the four corners, and the termination entered
and drawn ten times too long lifts S11 to -5.1 dB at worst (the clean-clone CI run of commit
aa15b24).
