# Drifold datasheet

Drifold is a double-balanced down-conversion mixer for a 2.4 GHz ISM receiver, built as a SKY130
hard macro. It converts 2.400 to 2.4835 GHz from a 100 ohm differential source to a low IF of 1 to
20 MHz. Each side's transconductor is an nfet under a pfet on one current (current reuse), so its gm
is gmn + gmp. Each output is AC-coupled into the sources of an nfet switching quad that has its own
current sinks (folded switching), and the quad works into resistor loads to VDD. A 5-bit
thermometer DAC on the IF nodes trims the IF offset in production. The core is drawn in Magic, and
the input match, the bias and the trim decoder are schematic.

```
                                  VDD
                                   |  tail 1.6 mA (PBT), VP held by a MIM
        match (schematic)          VP       drifold_core                                IFP  IFN
RFP -|C|-Ls-+-- GP --> gm: nfet under pfet -- XP -|cc|-- SP -+-> quad: 4 nfet --------+--> load: 2 x 1 kohm to VDD
            |   Cp     pfet gate AC-coupled, biased from PBG  |    gates LGP, LGN      +--> dac: 31 steering units
            RT/2 x 2, centre tap to VSS by a MIM              |                        ^  T0..T30, TB0..TB30
RFN -|C|-Ls-+-- GN --> gm: nfet under pfet -- XN -|cc|-- SN -+    sink: 2 nfet <-- NBS |
LOP, LON -|C|-- LGP, LGN, R to VLOCM <-- bias: IREF mirrors, replicas --> PBT, PBG, NBS, NBD, NCD, VLOCM
TRIM4..0 -------------------------------------------------> trimdec (SystemVerilog, sky130_fd_sc_hd) -+
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFP, RFN | input | RF, 100 ohm differential, DC-blocked in the match |
| LOP, LON | input | LO sine, AC-coupled and high impedance |
| IFP, IFN | output | IF, DC-coupled near VDD - 0.55 V |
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
means that the core is its netlist extracted by Magic with capacitance, while the match, the bias and
the decoder are schematic with estimated wire loads. "Model" means the real-number SystemVerilog
model, whose parameters come from block simulations on the extracted core at the same corner. A dash
marks a corner at which the row is not run, and C in a run stands for the column's corner. The logic
and flow rows do not depend on the analog corners and stand under tt, where signoff runs them, and
the flow times its own slow and fast Liberty corners.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Kind | Run |
|---|---|---|---|---|---|---|---|
| Conversion gain at 2.440 GHz, IF over RF amplitude at the matched input (dB) | at least 8 | 17.17 | 18.96 | 14.35 | 16.66 | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit e8d83d6 |
| IF frequency from zero crossings, RF 2.440 GHz, LO 2.430 GHz (MHz) | 9.9 to 10.1 | 9.9999 | 9.9998 | 9.9999 | 9.9999 | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit e8d83d6 |
| Worst S11 from 2.400 to 2.4835 GHz, 100 ohm differential, with the match (dB) | at most -8 | -28.0 | -19.4 | -19.5 | -19.3 | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit e8d83d6 |
| IF offset after trim, worst of 20 mismatch samples, code found at 27 C and held at -40 and 85 C (mV) | at most 3 | 0.79 | - | - | - | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit e8d83d6 |
| IF offset before trim at midscale, worst of 20 mismatch samples (mV) | printed | 8.46 | - | - | - | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit e8d83d6 |
| Supply power with the LO on, IREF included (mW) | at most 7 | 5.14 | - | - | - | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit e8d83d6 |
| DSB noise figure, estimate from .noise at the held switching states (dB) | at most 14, stretch | 10.70 | 9.01 | 12.69 | 9.73 | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit e8d83d6 |
| Input 1 dB compression at the source (dBm) | at least -20, stretch | -12.7 | - | - | - | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit e8d83d6 |
| Late over early ringing after a kick at the gates, worse of the two modes | at most 0.01 | 3.5e-5 | 3.3e-5 | 6.4e-5 | 4.6e-5 | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit e8d83d6 |
| Supply current after a ramp against the DC operating point (%) | at most 2 | 0 | 4.4e-4 | 7.2e-5 | 3.6e-5 | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit e8d83d6 |
| Core gain from the gates to the IF, core_gain (dB) | at least 6, the core's own row | 12.26 | 13.85 | 9.93 | 12.39 | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold_core.toml`), commit e8d83d6 |
| IIP3 at the source, tones at 2.440 and 2.445 GHz, LO at 2.430 GHz (dBm) | at least -10 | -2.641 | -5.217 | -1.103 | -2.857 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit e8d83d6 |
| IIP3 at the source, tones of -30 dBm at 2.440 and 2.445 GHz, LO at 2.430 GHz (dBm) | none, checks the model | -2.745 | - | - | - | extracted | `make twotone` at commit 435bc47, doc/results/twotone.csv |
| Conversion gain at 2.440 GHz (dB) | none | 17.134 | 18.919 | 14.308 | 16.643 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit e8d83d6 |
| Conversion gain at 2.440 GHz in the model bench (dB) | none | 17.188 | 18.976 | 14.368 | 16.671 | extracted | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit e8d83d6 |
| Model against transistors on conversion gain, magnitude of the difference (dB) | at most 0.5 | 0.054 | 0.057 | 0.059 | 0.028 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit e8d83d6 |
| Model against transistors across the band at 2.400, 2.440 and 2.4835 GHz, worst magnitude (dB) | none | 0.083 | 0.090 | 0.097 | 0.048 | model | `make model-band` at commit 435bc47, doc/results/model_band.csv |
| IF offset after trim on the model, worst of 20 mismatch samples (mV) | none | 0.76 | - | - | - | model | `make model-trim` at commit 435bc47, doc/results/model_trim.csv |
| IF offset before trim on the model at midscale, worst of 20 mismatch samples (mV) | none | 8.46 | - | - | - | model | `make model-trim` at commit 435bc47, doc/results/model_trim.csv |
| Match voltage gain at 2.440 GHz, A_match | model parameter | 1.7829 | 1.8315 | 1.6861 | 1.6564 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit e8d83d6 |
| Current into SP and SN over gate voltage at 2.440 GHz, Gdel (mS) | model parameter | 5.378 | 5.831 | 4.669 | 6.281 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit e8d83d6 |
| IF voltage over RF current into SP and SN, Zconv (ohm) | model parameter | 754.9 | 833.2 | 663.3 | 656.3 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit e8d83d6 |
| IF pole (MHz) | model parameter | 84.9 | 79.6 | 93.6 | 98.3 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit e8d83d6 |
| Cubic term on the gate voltage, c3 (1/V^2) | model parameter | -3.813 | -6.507 | -2.999 | -4.647 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit e8d83d6 |
| Sink current per side (mA) | model parameter | 0.521 | 0.515 | 0.533 | 0.523 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit e8d83d6 |
| IF offset at midscale, off0 (mV) | model parameter | -0.73 | -0.74 | -0.66 | -0.65 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit e8d83d6 |
| IF offset step per code, step (mV) | model parameter | 1.590 | 1.633 | 1.407 | 1.384 | model | `.ci/run` (`make check`, the model bench in `signoff run signoff/drifold.toml`), commit e8d83d6 |
| Decoder bench failures, RTL and gate netlist around the model | 0 | 0 | - | - | - | model | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit e8d83d6 |
| Decoder outputs unknown after the reset test | 0 | 0 | - | - | - | model | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit e8d83d6 |
| Decoder routing violations, stock OpenROAD flow at sky130hd | 0 | 0 | - | - | - | layout | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit e8d83d6 |
| Decoder setup slack, slow Liberty (ss, 100 C, 1.60 V), 5 % derate, 10 ns virtual clock (ns) | at least 0 | 3.683 | - | - | - | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit e8d83d6 |
| Decoder setup slack, fast Liberty (ff, -40 C, 1.95 V), 5 % derate, 10 ns virtual clock (ns) | at least 0 | 5.296 | - | - | - | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit e8d83d6 |
| Decoder hold slack, slow Liberty (ss, 100 C, 1.60 V), 5 % derate, 10 ns virtual clock (ns) | at least 0 | 0.828 | - | - | - | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit e8d83d6 |
| Decoder hold slack, fast Liberty (ff, -40 C, 1.95 V), 5 % derate, 10 ns virtual clock (ns) | at least 0 | 0.363 | - | - | - | extracted | `.ci/run` (`make check`, `signoff run signoff/drifold.toml`), commit e8d83d6 |

The decoder's routing violations are counted on its routed layout, and its slacks are timed on the
routed netlist with the parasitics that the flow extracts. The model's IIP3 is the binding figure,
and the transistor two-tone at tt checks it.

## Plots

The plots are drawn by `python3 scripts/datasheet_plots.py` from the records in `doc/results/`, and
each names its record's command and commit in its lower corner.

![Conversion gain across the band](gain_band.png)

Conversion gain across the band at the four corners, the model as lines and the transistors as
circles (`make model-band`, doc/results/model_band.csv).

![Two-tone intercept at tt](twotone.png)

Two-tone intercept at tt on the extracted core, with the model's IIP3 (`make twotone`,
doc/results/twotone.csv and doc/results/model.csv).

![IF offset before and after trim](offset_trim.png)

IF offset at midscale and after trim over the 20 mismatch samples at tt, on transistors
and on the model, both from `make model-trim` (doc/results/trim.csv and doc/results/model_trim.csv).

## Area

The drawn core and the decoder's routed die are measured. The match and the bias are not drawn beside
the core, so their share is estimated from their netlists. Each MIM counts its w x l, each
resistor its body (its width from the device name times l), and each MOSFET its gate area w x l
plus its drain and source areas (ad and as). The sum is doubled for contacts, guard rings, spacing
and wiring. The match's inductors are off-chip lumped models and are not counted, nor are the wire
load estimates.

| Part | Area (um2) | How it was found |
|---|---|---|
| drifold_core, drawn (about 182 x 148 um) | 26,840 | `drifold_core.area_um2` in the LVS report of `signoff run signoff/drifold_core.toml` |
| trimdec, routed die (50 x 50 um, core 40 x 40 um) | 2,500 | die area in `flow/config.mk` |
| match, 7,903 of MIM and 132 of resistor body, doubled | 16,072 | estimate from `netlist/match.spice` |
| bias, 4,275 of MIM, 24 of resistor body and 44 of MOSFET, doubled | 8,685 | estimate from `netlist/bias.spice` |
| Drifold macro | 54,097 (about 0.054 mm2) | estimate, the sum of the rows above |

![drifold_core](drifold_core.png)

The drawn core (`make layout`, picture by `scripts/layout_png.py`).

The MIMs of the match are 50 um a side in the netlist. A drawn match would split them into units of
at most 30 um a side, as the core does, with the same area.

## Limits of the figures

The noise figure is an estimate from .noise at the held switching states, because ngspice has no
periodic noise analysis and its devices are silent in transient. It is not a periodic noise result.

The match's inductors are off-chip lumped models of Q 12 (6.1 nH with 7.8 ohm of series loss), so
the S11, gain and noise figures hold for inductors of that quality. The match, the bias and the
decoder are simulated as schematics with estimated wire loads.

signoff's own table labels the rows of `signoff/drifold.toml` "on the schematic", because that
configuration is of kind models. The core in every run there is its extracted netlist, and the first
line of each run's cells file says so.

The transistor trim runs at tt only, with the code held at -40 and 85 C, and the supply power and
input compression are judged at tt alone. The model's trim runs over the same 20 samples at tt.

The stretch rows are met at every corner where they are run: the noise figure is 12.69 dB at
ss_hot, its worst corner, since the termination was raised to 200 ohm a side behind the retuned
L-section, and the input compression is -12.7 dBm at tt.

The planted circuit faults are caught by their figures. The sinks netlisted and drawn with 5 fingers
for 25 pull the model's IIP3 to -18.7 to -20.2 dBm at the four corners, and the termination entered
ten times too long lifts S11 to -5.0 dB (the clean-clone CI run of commit e8d83d6).
