# Drifold

Drifold is a double-balanced down-conversion mixer for a 2.4 GHz ISM receiver, built as a SKY130
hard macro. It takes RF from 2.400 to 2.4835 GHz from a 100 ohm differential source and an LO of
0 dBm available power from 100 ohm, and gives a low IF of 1 to 20 MHz into 2 pF per side and 10 kohm
differential. Each side's transconductor is an nfet under a pfet on one current (current reuse), so
its gm is gmn + gmp, and it is AC-coupled into the sources of an nfet switching quad that has its own
current sinks (folded switching). A 5-bit thermometer DAC on the IF nodes trims the offset in
production. The whole macro is drawn: the core, the input match and the bias in Magic, and the trim
decoder routed by the stock OpenROAD flow, all placed and wired into one flat macro with a LEF view.
The match's two series inductors are board parts between the source and the RF pins.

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

## Results

Every figure in the first table is from one run, `.ci/run` (`make check`) on a clean clone of commit
aa15b24 with an empty HOME and nothing beside it, which ran the tests and `signoff run` on the five
configurations of `signoff/` side by side in 26.7 minutes of wall time. The kind says what was
simulated. "Extracted" rows of `signoff/drifold.toml` run on the extracted core, match and bias, each
listed with its layout, with the routed decoder as kit cells and the wiring between blocks as
capacitors extracted from the drawn macro. "Flat macro" rows run on the extraction of the whole drawn
macro. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ss_hot (1.62 V,
85 C, passives low) and ff_cold (1.98 V, -40 C, passives low). signoff's own table marks the rows of
`signoff/drifold.toml` "on the schematic", because that configuration is of kind models, although
the cells file of every run there holds Magic's extraction of the listed blocks.

| Figure (bench, configuration) | Kind | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| Conversion gain, cg_db (conv_gain, drifold) | extracted | at least 8 dB | 17.18 dB | 19.00 dB | 14.35 dB | 16.65 dB |
| IF frequency from zero crossings, if_mhz (conv_gain, drifold) | extracted | 9.9 to 10.1 MHz | 9.9998 | 9.9998 | 9.9998 | 9.9998 |
| Worst S11, 2.400 to 2.4835 GHz (s11, drifold) | extracted | at most -8 dB | -27.0 dB | -20.5 dB | -19.9 dB | -19.4 dB |
| Offset after trim, worst of 20 samples (trim, drifold) | extracted | at most 3 mV | 0.87 mV | | | |
| Offset before trim, worst of 20 samples (trim, drifold) | extracted | printed | 6.71 mV | | | |
| Supply power, LO on (power, drifold) | extracted | at most 7 mW | 5.13 mW | | | |
| IIP3 at the source (model, drifold) | model | at least -10 dBm | -2.66 dBm | -5.18 dBm | -1.10 dBm | -2.88 dBm |
| Model against transistors on conversion gain (model, drifold) | model | at most 0.5 dB | 0.053 dB | 0.059 dB | 0.058 dB | 0.026 dB |
| DSB NF estimate from .noise (nf, drifold) | extracted | at most 14 dB, stretch | 10.70 dB | 8.99 dB | 12.70 dB | 9.74 dB |
| Input 1 dB compression (p1db, drifold) | extracted | at least -20 dBm, stretch | -12.7 dBm | | | |
| Late over early ringing, worse mode (stability, drifold) | extracted | at most 0.01 | 3.4e-05 | 3.2e-05 | 6.3e-05 | 4.6e-05 |
| IDD after a ramp against .op (startup, drifold) | extracted | at most 2 % | 0 % | 4.4e-04 % | 1.1e-04 % | 3.6e-05 % |
| Decoder bench failures and unknown outputs (logic, drifold) | model | 0 and 0 | 0 and 0 | | | |
| Decoder routing violations, OpenROAD at sky130hd (flow, drifold) | layout | 0 | 0 | | | |
| Decoder setup and hold slack, slow and fast, 5 % derate (flow, drifold) | routed netlist | at least 0 | 4.032, 0.409 ns slow; 5.396, 0.227 ns fast | | | |
| Conversion gain of the flat macro (macro_gain, drifold_macro) | flat macro | at least 8 dB | 17.17 dB | 18.99 dB | 14.34 dB | 16.65 dB |
| Core gain from the gates, the core's own row (core_gain, drifold_core) | extracted core | at least 6 dB | 12.29 dB | 13.88 dB | 9.94 dB | 12.39 dB |
| S11 at the board plane, the match's own row (match_s11, match) | extracted match | at most -12 dB | -19.4 dB | -25.8 dB | -15.8 dB | -15.7 dB |
| Tail current, the bias's own row (bias_currents, bias) | extracted bias | 1.44 to 1.62 mA | 1.579 mA | 1.558 mA | 1.555 mA | 1.573 mA |
| Sink current a side, the bias's own row (bias_currents, bias) | extracted bias | 0.45 to 0.58 mA | 0.518 mA | 0.527 mA | 0.551 mA | 0.508 mA |

Every configuration ends in SIGNOFF PASS. The drawn configurations (`drifold_core`, `match`, `bias`
and `drifold_macro`) report no DRC error in KLayout or Magic and an LVS match, and the macro's LEF
check passes. `signoff/drifold.toml` meets all 17 locked rows and catches its three planted faults,
each by its row's figure: the termination entered and drawn ten times too long (s11, -5.1 dB at
worst), the sinks netlisted and drawn with 5 fingers for 25 (the model's IIP3, -18.7 to -20.2 dBm) and
the decoder's compare turned from > to >= (the logic bench). The core's configuration catches a
quad drain drawn to the wrong IF line by LVS. `signoff/pending` is empty.

The runs too long for CI are recorded in `doc/results/`, with the command and commit:

| Figure (bench) | Kind | Limit | tt | ss_cold | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|---|---|
| Worst S11, 2.400 to 2.4835 GHz (macro_s11) | flat macro | aim -12 dB | -26.51 dB | -20.09 dB | -20.12 dB | -19.49 dB | `make macro-s11` |
| Offset after trim, worst of 20 samples (macro_trim) | flat macro | at most 3 mV | 0.97 mV | | | | `make macro-trim` |
| Offset before trim, worst of 20 samples, and its spread (macro_trim) | flat macro | printed | 6.65 mV, 3.59 mV sigma | | | | `make macro-trim` |
| Offset before trim over the same 20 seeds, and its spread (trim) | extracted | printed | 6.71 mV, 3.26 mV sigma | | | | `make macro-trim` |
| Model against transistors, 2.400 to 2.4835 GHz (model_band) | model | printed | 0.083 dB | 0.090 dB | 0.097 dB | 0.048 dB | `make model-band` at 435bc47 |
| IIP3 at the source, transistor two-tone (twotone) | extracted | within 1 dB of the model | -2.75 dBm (model -2.64 dBm) | | | | `make twotone` at 435bc47 |
| Offset after trim on the model, worst of 20 seeds (model_trim) | model | printed | 0.76 mV | | | | `make model-trim` at 435bc47 |

The flat macro's records ran at commit bc4bc02, whose circuit is that of the CI run. The model-band,
two-tone and model-trim records ran at commit 435bc47, before the match and the bias were drawn.
The datasheet, `doc/datasheet.md`, gives every figure with its corner, its kind and its run, the
views of the macro, the areas and the plots.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, on the outer (VDD) and inner (VSS) rings |
| RFP, RFN | input | RF, 100 ohm differential through a 6.1 nH board inductor of Q 12 in each line, DC-blocked in the match |
| LOP, LON | input | LO sine, AC-coupled and high impedance |
| IFP, IFN | output | IF, DC-coupled, near VDD - 0.55 V at tt. The level is the drop across the 1 kohm loads and follows their resistor corner and the sink current |
| IREF | input | 20 uA into the pin from a source at VDD |
| TRIM4..TRIM0 | input | static trim code at CMOS levels, 16 is midscale; a higher code lowers V(IFP,IFN) |

RFP and RFN are on the lower edge, LOP, LON, IREF and VSS on the left, IFP and IFN on the top and
TRIM4..TRIM0 on the right. Each pin is on one metal and labelled at the macro's edge.

## Bias

The bias is a wide-swing cascoded nfet mirror from IREF. The reference and its copies into PBG and
PBT are cascoded, with the cascode gates 0.3 V above the reference gate. The current sinks of the
quad and the DAC's own references stay simple, because SP and SN sit near 0.35 V. The pfet side
(tail reference and DAC feeds) is cascoded by a replica of the gm pfet.

## Layout

| Drifold macro | Core |
|---|---|
| ![drifold](doc/drifold.png) | ![drifold_core](doc/drifold_core.png) |

`make layout` draws the core, the match and the bias (`layout/write_blocks.tcl`, one block a file in
`layout/`) and then the macro (`layout/drifold.tcl`), which places the three and the decoder's routed
GDS and wires them by coordinates. It writes `build/drifold.gds` and the abstract `build/drifold.lef`.
The macro measures 253.45 by 268.55 um (`drifold.area_um2` = 68,064 in the LVS report), and the core
26,840, the match 10,404, the bias 5,652.5 and the decoder's die 2,480 um2. The match hangs below the
core with its RF pair rising straight into the gates, the bias stands over the load with its LO pair
dropping into the quad's lines, and the decoder faces the DAC, so each of the 62 thermometer lines is
one straight wire. The LO and RF pairs cross nowhere. The pictures are made by `scripts/layout_png.py`
with KLayout's Python module (`$PYTHON_EXE scripts/layout_png.py`).

## Use

Two commands do all the set-up on a fresh machine:

- `make sim` builds the decoder, the layout and the netlists and runs the whole circuit at typical
  (conv_gain, power, s11, nf, p1db, stability, startup) on the extracted blocks, and prints each
  bench's figures.
- `make check` builds everything from source and runs the tests in `tests/` and `signoff run` on
  every configuration in `signoff/`: `drifold.toml` (every locked row and the circuit and logic
  faults), `drifold_core.toml`, `match.toml` and `bias.toml` (each drawn block alone, with DRC, LVS
  and its own rows) and `drifold_macro.toml` (the flat macro with its LEF). They run side by side in
  three lanes that, on three cores or more, never start more runs than the machine has cores:
  `drifold.toml` on all cores but two, the flat macro on one, and the tests and the three blocks in
  turn on the last. It prints `signoff/pending`, and its status is the worst of the runs. `.ci/run`
  installs what it needs and calls it.

The runs that are too long for CI record their results, failed runs too, in `doc/results/`:

- `make macro-s11` runs the flat macro's S11 at the four corners.
- `make macro-trim` runs the trim search on the flat macro and on the listed blocks over the 20 seeds.
- `make model-trim` runs the trim search on the model and on the transistors over the 20 seeds.
- `make model-band` compares the model with the transistors across the band at the four corners.
- `make twotone` runs the transistor two-tone at typical beside the model's.

The tools are the ones of the machine: ngspice with the SKY130 models under `$PDK_ROOT`, Magic,
netgen and KLayout, yosys with `read_slang`, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`, tclsh 8.6 with tcllib, GNU make and patch, and `signoff`, the project's sign-off
command. The datasheet plots need Python 3 with matplotlib (`python3 scripts/datasheet_plots.py`),
which CI does not run. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF
OPEN means that everything that failed is on the pending list, and the macro is not signed off while
a row stands there.

## Files

| Folder | Content |
|---|---|
| `netlist/` | one block a file, and the hierarchy files `drifold_core.spice` and `drifold.spice` (with the extracted wiring between blocks) |
| `layout/` | one Magic script a block, `blocks.tcl` and `write_blocks.tcl`, which draw and write the blocks, and `drifold.tcl`, which assembles the macro |
| `rtl/` | `trimdec.sv`, the trim decoder |
| `model/` | `drifold_rnm.sv`, the real-number model, its stimulus testbench, and the decoder's testbench with its driver |
| `flow/` | `config.mk`, `constraint.sdc`, the decoder's pins (`pins.tcl`), power grid (`pdn.tcl`) and feedthrough buffer (`feedthrough.tcl`), and `run.tcl`, the flow bench |
| `scripts/` | `trimdec_flow.tcl`, which routes the decoder in `make build`, with `orfs.tcl`, `trimdec_gds.py` and `trimdec_spice.tcl`; `wire_loads.tcl`, which takes the wiring between blocks from the extractions; `record.tcl`, which records a sweep; the picture scripts `layout_png.py` and `datasheet_plots.py` |
| `benches/` | one ngspice deck a bench, the shared fixture with the board inductors, the IF measurements, the trim and model bench drivers and `crossings.toml` for design runs at the crossings |
| `trim/` | `trim.tcl`, the production trim procedure |
| `tests/` | tcltest files, case decks in `cases/`, planted faults in `faults/` and the logic bench's parameters in `fixtures/` |
| `signoff/` | the five configurations, the locked limits and the pending list |
| `doc/` | the datasheet, design notes, the design review table, the plots and the recorded sweeps in `results/` |
