# Drifold

Drifold is a double-balanced down-conversion mixer for a 2.4 GHz ISM receiver, built as a SKY130
hard macro. It takes RF from 2.400 to 2.4835 GHz from a 100 ohm differential source and an LO of
0 dBm available power from 100 ohm, and gives a low IF of 1 to 20 MHz into 2 pF per side and 10 kohm
differential. Each side's transconductor is an nfet under a pfet on one current (current reuse), so
its gm is gmn + gmp, and it is AC-coupled into the sources of an nfet switching quad that has its own
current sinks (folded switching). A 5-bit thermometer DAC on the IF nodes trims the offset in
production. The core (transconductor, coupling capacitors, quad, sinks, IF load and DAC) is drawn in
Magic and every row is judged on its extracted netlist; the input match, the bias and the trim
decoder stay schematic.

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

## Results

Every figure in the first table is from one run, `.ci/run` (`make check`) on a clean clone of commit
e8d83d6 with an empty HOME, which ran `signoff run signoff/drifold.toml` and `signoff run
signoff/drifold_core.toml` side by side in 22.8 minutes of wall time. The core is its extracted
netlist, from Magic with capacitance; the match, bias and decoder are schematic. The corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ss_hot (1.62 V, 85 C, passives low) and
ff_cold (1.98 V, -40 C, passives low). signoff's own table marks the rows of `signoff/drifold.toml`
"on the schematic", because that configuration is of kind models; the cells file of every run there
holds Magic's extraction of drifold_core (its first line says so).

| Figure (bench) | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Conversion gain, cg_db (conv_gain) | at least 8 dB | 17.17 dB | 18.96 dB | 14.35 dB | 16.66 dB |
| IF frequency from zero crossings, if_mhz (conv_gain) | 9.9 to 10.1 MHz | 9.9999 | 9.9998 | 9.9999 | 9.9999 |
| Worst S11, 2.400 to 2.4835 GHz (s11) | at most -8 dB | -28.0 dB | -19.4 dB | -19.5 dB | -19.3 dB |
| Offset after trim, worst of 20 samples (trim) | at most 3 mV | 0.79 mV | | | |
| Offset before trim, worst of 20 samples (trim) | printed | 8.46 mV | | | |
| Supply power, LO on (power) | at most 7 mW | 5.14 mW | | | |
| IIP3 at the source, model (model) | at least -10 dBm | -2.64 dBm | -5.22 dBm | -1.10 dBm | -2.86 dBm |
| Model against transistors on conversion gain (model) | at most 0.5 dB | 0.054 dB | 0.057 dB | 0.059 dB | 0.028 dB |
| DSB NF estimate from .noise (nf) | at most 14 dB, stretch | 10.70 dB | 9.01 dB | 12.69 dB | 9.73 dB |
| Input 1 dB compression (p1db) | at least -20 dBm, stretch | -12.7 dBm | | | |
| Late over early ringing, worse mode (stability) | at most 0.01 | 3.5e-5 | 3.3e-5 | 6.4e-5 | 4.6e-5 |
| IDD after a ramp against .op (startup) | at most 2 % | 0 % | 4.4e-4 % | 7.2e-5 % | 3.6e-5 % |
| Decoder bench failures and unknown outputs (logic) | 0 and 0 | 0 and 0 | | | |
| Decoder routing violations, OpenROAD at sky130hd (flow) | 0 | 0 | | | |
| Decoder setup and hold slack, slow and fast, 5 % derate (flow) | at least 0 | 3.68, 0.83 ns slow; 5.30, 0.36 ns fast | | | |
| Core gain from the gates, core_gain (drifold_core) | at least 6 dB, the core's own row | 12.26 dB | 13.85 dB | 9.93 dB | 12.39 dB |

Both configurations end in SIGNOFF PASS. `signoff/drifold_core.toml` reports no DRC error in
KLayout or Magic, an LVS match, its row at the four corners and its layout fault caught by LVS.
`signoff/drifold.toml` meets all 17 rows and catches its three planted faults, each by its row's
figure: the termination entered ten times too long (s11, -5.0 dB at worst), the sinks netlisted and
drawn with 5 fingers for 25 (the model's IIP3, -18.7 to -20.2 dBm) and the decoder's compare turned
from > to >= (the logic bench). `signoff/pending` is empty, so the macro as specified is signed off.

The sweeps that are too long for CI ran on commit 435bc47, whose circuit and benches are those of
e8d83d6:

| Figure (bench) | Limit | tt | ss_cold | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|---|
| Model against transistors, 2.400 to 2.4835 GHz (model_band) | printed | 0.083 dB | 0.090 dB | 0.097 dB | 0.048 dB | `make model-band` |
| IIP3 at the source, transistor two-tone (twotone) | printed, within 1 dB of the model | -2.75 dBm (model -2.64 dBm) | | | | `make twotone` |
| Offset after trim on the model, worst of 20 seeds (model_trim) | printed | 0.76 mV | | | | `make model-trim` |
| Offset after trim on transistors, worst of the same 20 seeds (trim) | at most 3 mV | 0.79 mV | | | | `make model-trim` |

The sweeps record what each run printed in `doc/results/`, with the command and commit. The
datasheet, `doc/datasheet.md`, gives every figure with its corner, its kind (model, schematic or
extracted) and its run, the areas and the plots.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFP, RFN | input | RF, 100 ohm differential, DC-blocked in the match |
| LOP, LON | input | LO sine, AC-coupled and high impedance |
| IFP, IFN | output | IF, DC-coupled near VDD - 0.55 V |
| IREF | input | 20 uA into the pin from a source at VDD |
| TRIM4..TRIM0 | input | static trim code at CMOS levels, 16 is midscale; a higher code lowers V(IFP,IFN) |

## Bias

The bias is a wide-swing cascoded nfet mirror from IREF. The reference and its copies into PBG and
PBT are cascoded, with the cascode gates 0.3 V above the reference gate. The current sinks of the
quad and the DAC's own references stay simple, because SP and SN sit near 0.35 V. The pfet side
(tail reference and DAC feeds) is cascoded by a replica of the gm pfet.

## Layout

![drifold_core](doc/drifold_core.png)

`make layout` runs `layout/drifold_core.tcl` in Magic and writes `build/drifold_core.gds`. The core
measures about 182 um by 148 um (`drifold_core.area_um2` = 26,840 in the LVS report). The quad is a 2 x 2
common-centroid cross with dummies, the load is interleaved ABBA with end dummies, the DAC units form
an array with a dummy ring, and the two gm stacks mirror about the centre line. The picture is made
by `scripts/layout_png.py` with KLayout's Python module (`$PYTHON_EXE scripts/layout_png.py`).

## Use

Two commands do all the set-up on a fresh machine:

- `make sim` builds the decoder netlist and the layout and runs the whole circuit at typical
  (conv_gain, power, s11, nf, p1db, stability, startup) on the extracted core, and prints each
  bench's figures.
- `make check` builds everything from source, runs the tests in `tests/`, runs `signoff run` side by
  side on `signoff/drifold_core.toml` (the drawn core: DRC, LVS, extraction, its own row and its
  layout fault) and on `signoff/drifold.toml` (every locked row and the circuit and logic faults),
  and prints `signoff/pending`. Its status is the worse of the two runs. `.ci/run` installs what it
  needs and calls it.

The sweeps that are too long for CI record their results, failed runs too, in `doc/results/`:

- `make model-trim` runs the trim search on the model and on the transistors over the 20 seeds.
- `make model-band` compares the model with the transistors across the band at the four corners.
- `make twotone` runs the transistor two-tone at typical beside the model's.

The tools are the ones of the machine: ngspice with the SKY130 models under `$PDK_ROOT`, Magic,
netgen and KLayout, yosys with `read_slang`, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`, tclsh 8.6 with tcllib, GNU make and patch, and `signoff`, the project's sign-off
command. The datasheet plots need Python 3 with matplotlib (`python3 scripts/datasheet_plots.py`),
which CI does not run. Only a last line of SIGNOFF PASS from `signoff run` is a
sign-off. SIGNOFF OPEN means that everything that failed is on the pending list, and the macro is
not signed off while a row stands there.

## Files

| Folder | Content |
|---|---|
| `netlist/` | one block a file, and the hierarchy files `drifold_core.spice` and `drifold.spice` |
| `layout/` | `drifold_core.tcl`, the Magic script that draws the core, and one file a block |
| `rtl/` | `trimdec.sv`, the trim decoder |
| `model/` | `drifold_rnm.sv`, the real-number model, its stimulus testbench, and the decoder's testbench with its driver |
| `flow/` | `config.mk`, `constraint.sdc` and `run.tcl`, the decoder through OpenROAD-flow-scripts |
| `scripts/` | `trimdec_spice.tcl`, which synthesises the decoder with yosys and writes `build/trimdec.spice`, `record.tcl`, which records a sweep, and the picture scripts `layout_png.py` and `datasheet_plots.py` |
| `benches/` | one ngspice deck a bench, the shared fixture, the IF measurements, the trim and model bench drivers and `crossings.toml` for design runs at the crossings |
| `trim/` | `trim.tcl`, the production trim procedure |
| `tests/` | tcltest files, case decks in `cases/`, planted faults in `faults/` and the logic bench's parameters in `fixtures/` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | the datasheet, design notes, the design review table, the plots and the recorded sweeps in `results/` |
