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

The table below holds the figures of the clean-clone run of commit
8738a4a (`.ci/run`, with `signoff run` on signoff/core.toml and
signoff/lepfold.toml). fi_core is simulated from its drawn and extracted
layout (capacitance only) in every bench that holds it, marked "extracted";
the other blocks are the hand-written netlists with junction areas and
estimated wire loads. The encoder is RTL in d_cosim in the staircase and
wake benches and kit-cell transistors in the power and power-down benches.

| Row | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| core dnl (core.toml) | ≤ 0.7 LSB | 0.143 | 0.132 | 0.253 | extracted | met, with DRC 0 and LVS match |
| dnl, dnl_max_lsb | ≤ 0.7 LSB | 0.143 | 0.132 | 0.253 | extracted | met |
| dnl_mismatch (10 samples at tt) | ≤ 0.7 LSB | 0.41 to 0.66 in nine; no figure in sample 10 | | | extracted | open |
| missing_codes, also under mismatch | 0 | 0 | 0 | 0 | extracted | met; sample 10 open |
| function_typical, function | ≤ 1 LSB | stopped | stopped | stopped | extracted | open: no figure, the staircase exceeds the 30-minute run limit |
| wake, wake_ns | ≤ 50 ns | 37.6 | no figure | 37.6 | extracted | open at slow |
| power, power_mw | ≤ 14 mW | 13.46 | | | extracted | met |
| pd_current, idd_pd_ua | ≤ 5 µA | | | 23.96 | extracted | open |
| loop_stability, phase_margin_deg | ≥ 45° | 53.5 | 53.9 | 56.7 | schematic | met |
| encoder_bench / encoder_reset | 0 / 0 | 0 / 0 | | | RTL | met |
| enob, model_agreement, flow rows | | | | | | not built |

The power-down current splits into 20.55 µA of VDDA, 3.07 µA of VDDD,
0.12 µA of the references and 0.22 µA of IBIAS. The rows not met are on the
pending list (signoff/pending) with their reasons, and CI prints that list.
Under mismatch the latch and preamplifier give about 0.07 LSB a transition and
the core the rest (section 1.3). The worst sample's INL is 1.39 LSB.

### 1.1 Development benches

The benches below have no row of their own. Their figures come from runs of
`signoff sim signoff/lepfold.toml BENCH --corner C --samples 0` on the
commit in the last column. The step and folders benches run on the
extracted core, and op_slow with `--schematic`, because it probes schematic
device names.

| Bench | Figure | tt | slow | fast | Commit |
|---|---|---|---|---|---|
| sample_hold | smallest gate boost over 27 track pulses | 0.928 V | 0.831 V | 0.978 V | 3870ca6 |
| sample_hold | held level against the replica, largest | 0.31 mV | 0.27 mV | 1.15 mV | 3870ca6 |
| step | step_residual_max_lsb, full-scale steps both ways | 0.39 | 2.59 | 0.83 | 3870ca6 |
| folders | end_crossing_error_max_lsb | 0.381 | 0.778 | 0.580 | 3870ca6 |
| op_slow | smallest Vds − Vdsat of tails, folder sinks, follower sinks | | 36.2, 78.2, −21.4 mV | | 3870ca6 |

The step residual misses the 0.1 LSB of design-review R5 at every corner
(3.02, 6.65 and 2.34 LSB on commit 0bcf1d3), and the follower sinks miss
the 30 mV of R1 at the slow corner. Both are on the pending list (lepfold
design failures, 1.29 and 1.30). Commit 3870ca6 adds 0.32 mA of
preamplifier tail current to the fine comparators, and at tt the power
bench gives 13.96 mW there and the dnl bench 0.160 LSB (0.143 before). The
end crossings were already 0.358, 0.776 and 0.549 LSB on commit 0bcf1d3, so
the changes since commit 9596805, not this one, moved them beyond the 0.41
LSB of the schematic (lepfold design failures, 1.28).

### 1.2 Crossed corners

The shortest benches were run once, outside CI, at corners that cross the
locked ones (signoff/crossed/crossed.toml, `make crossed`): fast_low is ff
at 1.08 V and 110 °C with fast passives, slow_rc_fast is ss at 1.08 V and
0 °C with fast passives, and fast_rc_slow is ff at 1.32 V and 110 °C with
slow passives. The figures below come from `signoff sim
signoff/crossed/crossed.toml BENCH --corner C` on commit 0874e4c.

| Bench | Figure | fast_low | slow_rc_fast | fast_rc_slow |
|---|---|---|---|---|
| loop | phase_margin_deg | 56.1 | 52.3 | no figure |
| dnl | dnl_max_lsb, extracted core, no mismatch | 0.314 | not finished | 0.248 |
| sample_hold | smallest gate boost | 0.778 V | 0.799 V | 1.025 V |
| sample_hold | held level against the replica, largest | 0.38 mV | 0.34 mV | 0.44 mV |

At fast_rc_slow the fine comparator's input level rises to 0.57 V with the
high-ohmic reference, and the loop bench refuses to open the loop outside
its 0.35 to 0.55 V window (doc/failures.rst 1.32). The dnl runs are those
of commit 8738a4a; the one at slow_rc_fast was stopped unfinished after
16 CPU-minutes to free the machine for the clean-clone run. No missing code
was found at the two corners that finished. The wake, pd and staircase
benches were not run at the crossed corners.

### 1.3 Offsets under mismatch

The latch offsets found by the dnl bench's own bisection, and the
front-end and core transitions taken apart by their currents, give the
shares below in LSB at the latch input (ten fixed-seed samples at tt, on
the schematic core of commit 6f29a03 with the comparators of 20ab210).

| Source | Sigma | In LSB |
|---|---|---|
| latch, before the preamplifier (33 mV per LSB) | 4.85 mV | 0.147 a transition |
| latch, after the preamplifier (85 mV per LSB) | 4.83 mV | 0.057 a transition |
| front end (load resistors, common-gate devices) | | 0.03 a transition |
| folder sinks, difference of one folder's two sinks | 3.2 µA | 0.38 a folder (8.4 µA per LSB) |
| quad-cell tails, each | 0.58 µA | 1.6 µA a folder, 0.2 |
| core as a whole | | DNL sigma 0.176 |

Folder-level errors move all crossings of one folder together, so they show
mostly in INL. The mirror output units and the latch are the per-transition
sources.

### 1.4 Device chart

`signoff sim signoff/lepfold.toml chart --corner tt` (and slow, fast, on the
same clone of 0c03649) prints
|Vgs|, Vdsat and gm/Id of the main device sizes at their currents. The quad
cell pair device (40/0.13 µm in four fingers, 25 µA) has gm/Id of 22.6 at tt,
25.7 at slow and 17.9 at fast.

### 1.5 Run times

Each bench run is single-threaded, and the machine ran up to 17
simulations on its eight cores, so the times below, taken by
scripts/bench_times.py from the run folders of the same clean-clone run,
are wall times under that load. The wake bench's four cases run side by
side, so its time is the wall time of the slowest case.

| Bench | tt | slow | fast |
|---|---|---|---|
| core.toml dnl (with DRC 30 s, LVS 16 s, extraction 16 s) | 677 s | 831 s | 526 s |
| dnl | 887 s | 1012 s | 707 s |
| dnl, each of 10 mismatch samples at tt | 697 to 1287 s | | |
| staircase | stopped at 1800 s | stopped at 1800 s | stopped at 1800 s |
| wake | 1240 s | 1138 s (failed) | 1216 s |
| power | 1452 s | | |

signoff/core.toml took 872 s. The extracted core has 1,378 devices, since
Magic keeps every finger and dummy, against 399 in the schematic, which
makes the dnl bench about three times slower than on the schematic. CI is
well over its 30-minute aim on eight cores (doc/failures.rst 3.5).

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
Verilog, Yosys with read_slang, KLayout, Magic and netgen, the IHP SG13G2
kit under `PDK_ROOT`, and `signoff`, the sign-off command that judges the
benches, the drawn core's DRC and LVS, and the extracted core against the
locked limits. Only a `signoff run` whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failing row is on the pending list.

The whole converter at the typical corner:

    make staircase

The tests (encoder image, gate netlist and the drawn core's GDS built first,
then the measurement code's unit tests and the encoder's Icarus bench and
reset test):

    make test

`.ci/run` installs the packages, runs the builds and tests, then
`signoff run` on every configuration in signoff/ (core.toml for the drawn
fi_core, lepfold.toml for the converter), and prints the run times and the
pending list. `make crossed` runs the shortest benches at the crossed
corners, outside CI.

## 4. Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top `lepfold` |
| rtl/ | the encoder and its d_cosim wrapper |
| benches/ | ngspice decks and their post scripts |
| lepfold/measure.py | transitions, DNL, code error, wake, settling time and step residual |
| scripts/ | the fi_core layout script, its picture, encoder synthesis, run times |
| tests/ | unit tests, encoder benches, planted faults |
| signoff/ | locked limits, the configurations of the converter and the drawn core, crossed corners, and the pending list |
| doc/ | design review, design failures and the picture of the drawn core (doc/fi_core.png, made by `make layout-picture`) |
