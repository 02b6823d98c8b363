# Drifold design notes

These notes keep the numbers of the design runs and every design failure met, with its cause and
fix. Each figure names the run that made it. `signoff sim` runs are on the schematic with the
estimated wire loads, at the named corner of `signoff/drifold.toml`; `--at` moves the temperature or
supply of that corner to reach a crossing.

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

Run: `signoff sim signoff/drifold.toml gm_op --corner C [--at ...]`.

| Corner | Tail (mA) | gm a side (mS) | Tail VSD (V) | pfet VSD (V) | X (V) |
|---|---|---|---|---|---|
| tt | 1.554 | 12.00 | 0.266 | 0.626 | 0.908 |
| ss_cold | 1.474 | 12.79 | 0.237 | 0.427 | 0.956 |
| ss_hot | 1.516 | 10.52 | 0.218 | 0.470 | 0.933 |
| ff_cold | 1.562 | 14.23 | 0.251 | 0.868 | 0.861 |
| ss_cold at 85 C (ss, 85 C, res high) | 1.541 | 10.54 | 0.285 | 0.400 | 0.935 |
| ss_hot at -40 C (ss, -40 C, res low) | 1.439 | 12.70 | 0.178 | 0.489 | 0.953 |
| ff_cold at 85 C and 1.62 V | 1.523 | 10.79 | 0.244 | 0.528 | 0.848 |
| ff_cold at 85 C (1.98 V) | 1.621 | 11.16 | 0.300 | 0.823 | 0.857 |

The current stays within 1.44 to 1.62 mA and gm within 10.5 to 14.2 mS a side, against the 4:1
loss of a plain self-biased inverter.

### Common-mode loop (R4)

The self-bias loop was opened at the gate end of the 20 kohm resistors by Tian's method, in phase on
both sides, on a copy of the gm netlist with the break, run by hand outside the project with the
trim decoder and DAC replaced by ideal stand-ins. The loop gain is 17 to 21 dB at 1 MHz and crosses
unity at 11.7 MHz (tt), 11.6 MHz (ss_cold), 16.1 MHz (ss_hot) and 11.8 MHz (ff_cold), with a phase
of -102, -108, -108 and -92 degrees there, so the phase margin is 72 to 88 degrees. The stability
bench agrees: its late ringing is 1e-4 of the early kick or less.

## Quad and sinks

### VLOCM and headroom (R5)

Run: `signoff sim signoff/drifold.toml headroom --corner C`. VLOCM and SP are from .op with the LO
sources at zero. The least sink VDS is the minimum of SP and SN over the last 5 ns of a 20 ns
transient with the LO on. The switch margin is VDS - VDsat of XM1 at an LGP peak.

| Corner | VLOCM (V) | SP in .op (V) | Least sink VDS (V) | Switch margin (V) |
|---|---|---|---|---|
| tt | 1.158 | 0.376 | 0.468 | 0.429 |
| ss_cold | 1.221 | 0.351 | 0.436 | 0.180 |
| ss_hot | 1.105 | 0.315 | 0.409 | 0.368 |
| ff_cold | 1.108 | 0.362 | 0.462 | 0.748 |

VLOCM is 1.1 to 1.2 V, above the 0.9 to 1.0 V of the plan, because the replica sits at the switch
threshold of this kit. SP stays at 0.31 to 0.38 V as intended, since the replica stands on the
resistor that sets it. With the LO running, SP rides up to 0.41 V or more at the crossing.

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

Run: the s11 bench in `make check` on commit d459d22. With 45 uA held through each 10 kohm LO bias
resistor, the .op of each state reads:

| Corner | V(LGP,LGN) (V) | On switch (mA) | Off switch (A) |
|---|---|---|---|
| tt | +0.919 and -0.919 | 0.557 | 7e-14 |
| ss_cold | +0.986 and -0.986 | 0.585 | 8e-18 |
| ss_hot | +0.784 and -0.784 | 0.555 | 6e-11 |
| ff_cold | +0.790 and -0.790 | 0.553 | 1e-14 |

The held voltage follows the resistor corner, because the held current is fixed. Every off switch
stays below 1 uA by four decades or more.

## Trim

Run: the trim bench in `make check` on commit d459d22, 20 samples at tt. Sample 1 read 1.947 mV at
midscale, then -8.980, -3.553, -0.809 and 0.576 mV at codes 24, 20, 18 and 17, so the step is
1.37 mV a code with the LO on. Code 17 was held at 0.711 mV (-40 C) and 0.477 mV (85 C), and read
0.575518 mV again at 27 C after the two temperature steps, the same as its first reading to the
printed 1 nV, so the mismatch sample is kept through the resets. Over the 20 samples the untrimmed
offset is at most 4.63 mV and the trimmed one at most 0.81 mV.

## Self-mixing from layout coupling

Run: `signoff sim signoff/drifold.toml selfmix --corner tt --at temp=T`, the case deck
`tests/cases/selfmix.sp`. An unbalanced 5 fF from LGP to GP moves the untrimmed offset from -0.742 to
-5.440 mV at 27 C, from -0.705 to -5.653 mV at -40 C and from -0.775 to -5.331 mV at 85 C. The
coupling adds 4.70 mV at 27 C, 4.95 mV at -40 C and 4.56 mV at 85 C, so 0.25 mV of it returns as drift after a
trim at 27 C. The schematic has no such
coupling, so the extracted core must run the binding rows.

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

From the log files of each run in `make check` on commit d459d22, as the time from a run's command
file to its last log line. Every run is one ngspice thread on its own core, so the time is close to
its CPU time. The whole `.ci/run` took 10.1 minutes of wall time on 8 cores.

| Bench | Runs | Each (min) | In all (min) |
|---|---|---|---|
| conv_gain | 4 corners | 3.0 to 3.2 | 12.4 |
| trim | 20 samples | about 1.1 | 21.6 |
| p1db | tt | 2.7 | 2.7 |
| stability | 4 corners | 0.3 to 0.4 | 1.4 |
| s11, nf, startup | 4 corners each | under 0.1 | 0.7 |
| power | tt | 0.2 | 0.2 |

The benches come to 38.9 CPU-minutes. The LO at 2.420 GHz case adds one more conv_gain run in the
tests, and the s11 fault reruns s11 at four corners.
