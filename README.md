# lepfold

lepfold is a 6-bit, 200 MS/s folding and interpolating ADC for the on-die
supply-droop monitor of a processor, built in IHP SG13G2 on the 1.2 V sg13_lv
devices (1.08 to 1.32 V, 0 to 110 °C). A bootstrapped sample-and-hold drives
four folders of quad cells, whose currents are interpolated by four in PMOS
cascode mirrors into sixteen fine signals. Low-impedance current comparators,
three coarse and two range comparators are strobed by StrongARM latches, and a
SystemVerilog encoder turns the cyclic thermometer code into DOUT[5:0].

```
VINP/VINN ──► S/H (bootstrap switch, 0.4 pF, follower) ──┬─► fi_core: level-shift strings, 4 folders,
                                                          │   8 interpolating mirrors ──► 16 fine comparators ──┐
VREFP/VREFN ─► S/H replicas ─► ref_ladder (11.9 kohm, ───┼─► ladder current copy (VBS) ─► fi_core strings       ├─► 21 latches ─► encoder ─► DOUT[5:0], VALID
                               add-back)                  └─► 3 coarse + 2 range comparators ────────────────────┘
CLK, PD ─► clock_gen (PHIL strobe, PHIT track, encoder clock)        IBIAS ─► bias_gen (lines off in power-down, boosted at wake)
```

Each folder pair compares the whole differential signal: one side of the
sample-and-hold output against the other side raised by a resistive string.
The strings carry eight ladder currents copied from a matched ladder, so every
fold threshold is a fixed fraction of the reference span, and cells of one
folder sit 154 mV apart at the pair gates.

## 1. Results

The table below holds the figures of the whole sign-off run named under it.
Every figure comes from the hand-written transistor netlists ("schematic":
junction areas and estimated wire loads, no block drawn yet), with the encoder
as RTL in d_cosim in the staircase and wake benches and as kit-cell
transistors in the power and power-down benches.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_typical, code_error_max_lsb | ≤ 1 LSB | 1 | | | met |
| function, code_error_max_lsb | ≤ 1 LSB | 1 | 32 | 1 | open at slow |
| dnl, dnl_max_lsb | ≤ 0.7 LSB | 0.27 | 0.28 | 0.46 | met |
| dnl_mismatch (10 samples at tt) | ≤ 0.7 LSB | 0.50 to 0.81 | | | open |
| missing_codes, also under mismatch | 0 | 0 | 0 | 0 | met |
| wake, wake_ns | ≤ 50 ns | 42.6 | 42.6 | 37.6 | met |
| power, power_mw | ≤ 14 mW | 12.19 | | | met |
| pd_current, idd_pd_ua | ≤ 5 µA | | | 38.4 | open |
| loop_stability, phase_margin_deg | ≥ 45° | 54.1 | 55.4 | 56.3 | met |
| encoder_bench / encoder_reset | 0 / 0 | 0 / 0 | | | met |
| enob, model_agreement, flow rows | | | | | not built |

Run: `.ci/run` on a clean clone of commit b11a482 (its `signoff run
signoff/lepfold.toml`, verdict SIGNOFF OPEN). The rows not met are on the
pending list (signoff/pending) with their reasons, and CI prints that list.

### 1.1 Folder crossings

Fine outputs 0, 4, 8 and 12 each carry one folder alone. The folders bench
(`signoff sim signoff/lepfold.toml folders --corner tt`, run on a clean
clone of 0c03649, whose circuits differ from b11a482 only in the names of
the wire-load grounds) sweeps the input
through fi_core loaded by its fine comparators and prints each crossing
against n = 4f + 16c. Every folder crosses where it should, five times for
folder 0 and four times for the others. The interior crossings lie within
0.22 LSB of their ideal levels and the end crossings (n = 0, 4, 8, 12 and 52
to 64) within 0.70 LSB, because an end cell has a neighbour on one side only
and the pairs' transfer is not flat 154 mV from balance.

### 1.2 Operating point at the slow corner

The op_slow bench (`signoff sim signoff/lepfold.toml op_slow --corner slow`,
run on the same clone of 0c03649) puts the input at -0.4, -0.35, +0.35 and +0.4 V, where cells 0, 4, 60 and 64
balance, and prints the smallest Vds - Vdsat in each device group.

| Input | Quad-cell tails | Folder sinks | Follower sinks |
|---|---|---|---|
| -0.40 V | +34 mV | -30 mV | -49 mV |
| -0.35 V | +38 mV | -19 mV | -49 mV |
| +0.35 V | +38 mV | -19 mV | -49 mV |
| +0.40 V | +34 mV | -30 mV | -49 mV |

The tails keep the 30 mV that design-review R1 asks for. The folder sinks and
the sample-and-hold sinks run slightly into the triode region at ss, 1.08 V,
0 °C; both are listed among the design failures (doc/failures.rst). The two pairs of each end cell
compare the same gates, so their gm ratio is 1.00 by construction.

### 1.3 Device chart

`signoff sim signoff/lepfold.toml chart --corner tt` (and slow, fast, on the
same clone of 0c03649) prints
|Vgs|, Vdsat and gm/Id of the main device sizes at their currents. The quad
cell pair device (40/0.13 µm in four fingers, 25 µA) has gm/Id of 22.6 at tt,
25.7 at slow and 17.9 at fast.

### 1.4 Run times

Each bench run is single-threaded. The times below are those of the same
run, taken by scripts/bench_times.py from the run folders. The whole run took
21.8 minutes on eight cores (126 CPU-minutes), faults included.

| Bench | tt | slow | fast |
|---|---|---|---|
| dnl (each of 10 mismatch samples at tt: 124 to 161 s) | 152 s | 161 s | 126 s |
| staircase | 997 s | 888 s | 1011 s |
| wake | 516 s | 469 s | 512 s |
| power | 767 s | | |
| pd | | | 147 s |
| loop | 1 s | 1 s | 1 s |

The staircase exceeds its 15-minute budget by up to 2 minutes a corner.

## 2. Ports

The ports of the top cell `lepfold` (cells/lepfold.spice) are listed below.

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply and ground |
| VDDD, VSSD | supply | clock generator and encoder supply |
| VINP, VINN | input | differential input, common mode 0.90 V, each side 0.70 to 1.10 V at full scale |
| VREFP, VREFN | input | 1.10 V and 0.70 V, each a switched load of a bootstrapped sampler: about 12 µA average at 200 MS/s, source resistance 50 Ω at most |
| IBIAS | input | 20 µA into an NMOS diode while PD is low. In power-down the input is opened and draws leakage only, so the chip's source rests at its compliance (up to VDDA) |
| CLK | input | 200 MHz CMOS clock, 50 % duty, keeps running in power-down |
| PD | input | power-down, active high, asynchronous |
| DOUT[5:0] | output | offset binary, registered on the rising edge of CLK, two cycles after the strobe that decides it |
| VALID | output | low in power-down, high from the eighth rising edge after PD falls |

## 3. Setup and use

The project needs the tools of the `chip` machine: ngspice 45, Icarus
Verilog, Yosys with read_slang, the IHP SG13G2 kit under `PDK_ROOT`, and
`signoff`, the sign-off command that judges the benches against the locked
limits. Only a `signoff run` whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failing row is on the pending list.

The whole converter at the typical corner:

    make staircase

The tests (encoder image and gate netlist built first, then the measurement
code's unit tests and the encoder's Icarus bench and reset test):

    make test

`.ci/run` installs the packages, runs both builds and tests, then
`signoff run` on every configuration in signoff/, and prints the run times and
the pending list.

## 4. Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top `lepfold` |
| rtl/ | the encoder and its d_cosim wrapper |
| benches/ | ngspice decks and their post scripts |
| lepfold/measure.py | transitions, DNL, code error, wake and settling time |
| tests/ | unit tests, encoder benches, planted faults |
| signoff/ | locked limits, the configuration and the pending list |
| doc/ | design review and design failures |
