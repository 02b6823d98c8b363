# Model bench: range checks and run time

## Range checks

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

## Transient length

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

### Figures before and after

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

### CPU time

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

## The 5-finger sink fault on the shorter bench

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

## Not run

- `model_band` and `model_trim` were not run. Both were sourced with their simulations replaced by
  stubs, which took them through their whole call path. With a stubbed transistor gain 3.7 dB from
  the model's, `model_band` stops with the gain error.
- The shorter bench was not run with mismatch seeds, and the fault was not run on the 250 ns bench
  here.
