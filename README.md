# lepfold

lepfold is a 6-bit, 200 MS/s folding and interpolating ADC for the on-die
supply-droop monitor of a processor, built in IHP SG13G2 on the 1.2 V sg13_lv
devices (1.08 to 1.32 V, 0 to 110 °C). A bootstrapped sample-and-hold drives
four folders of quad cells, whose currents are interpolated by four in PMOS
cascode mirrors into sixteen fine signals. Low-impedance current comparators,
three coarse and two range comparators are strobed by StrongARM latches, and a
SystemVerilog encoder turns the cyclic thermometer code into DOUT[5:0].

```
VINP/VINN ─► S/H (bootstrap switch, 0.4 pF, follower) ─┬─► fi_core: level-shift strings, 4 folders,
                                                        │   8 interpolating mirrors ─► 16 fine comparators ─┐
VREFP/VREFN ─► S/H replicas ─► ref_ladder (11.9 kohm, ──┼─► ladder current copy (VBS) ─► fi_core strings     ├─► latches ─► encoder ─► DOUT[5:0], VALID
                               add-back)                └─► 3 coarse + 2 range comparators ──────────────────┘
CLK, PD ─► clock_gen (PHIL strobe, PHIT track, encoder clock)      IBIAS ─► bias_gen (lines kept alive in PD)
```

Each folder pair compares the whole differential signal: one side of the
sample-and-hold output against the other side raised by a resistive string.
The strings carry eight ladder currents copied from a matched ladder, so every
fold threshold is a fixed fraction of the reference span.

## 1. Results

The figures below come from the runs named in the table. "Schematic" means the
hand-written transistor netlists with junction areas and estimated wire loads;
no block is drawn yet.

| Figure | Limit | Value | Run | Corner | Netlist |
|---|---|---|---|---|---|
| code_error_max_lsb (staircase) | ≤ 1 LSB | see 1.1 | `signoff sim signoff/lepfold.toml staircase --corner tt` | tt | schematic |
| dnl_max_lsb | ≤ 0.7 LSB | 0.27 | `signoff sim signoff/lepfold.toml dnl --corner tt --samples 0` | tt | schematic |
| missing_codes | 0 | 0 | same run | tt | schematic |
| phase_margin_deg (loop) | ≥ 45° | 54.4 / 55.7 / 56.5 | `signoff sim signoff/lepfold.toml loop --corner tt` (slow, fast) | tt / slow / fast | schematic |

Figures at the other corners, under mismatch and for wake, power and
power-down current are printed by the whole sign-off run in CI. Those not met
yet are on the pending list (signoff/pending) with their reason.

### 1.1 Folder crossings

Fine outputs 0, 4, 8 and 12 each carry one folder. The folders bench sweeps the
input through fi_core loaded by its fine comparators and prints each crossing
against n = 4f + 16c. At tt (`signoff sim signoff/lepfold.toml folders --corner
tt`) every folder crosses where it should (five crossings for folder 0, four
for the others), the interior crossings within 0.31 LSB and the end crossings
within 0.50 LSB.

### 1.2 Operating point at the slow corner

The op_slow bench (`signoff sim signoff/lepfold.toml op_slow --corner slow`)
puts the input at -0.4, -0.35, +0.35 and +0.4 V, so that cells 0, 4, 60 and 64
are at balance, and prints the smallest Vds - Vdsat of the quad-cell tails,
folder sinks and follower sinks, with the gm ratio of each end cell's two
pairs. Its results are in section 4.

## 2. Setup and use

The project needs the tools on the `chip` machine: ngspice 45, Icarus Verilog,
Yosys with read_slang, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the
sign-off command that judges the project's benches against the locked limits.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that every failing figure is on the pending list.

The whole converter at the typical corner:

    make staircase

The tests (encoder image and gate netlist built first, then the measurement
code's unit tests and the encoder's Icarus bench and reset test):

    make test

`.ci/run` installs the packages, runs both, then `signoff run` on every
configuration in signoff/ and prints the pending list.

## 3. Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top `lepfold` |
| rtl/ | the encoder and its d_cosim wrapper |
| benches/ | ngspice decks and their post scripts |
| lepfold/measure.py | transitions, DNL, code error, wake and settling time |
| tests/ | unit tests, encoder benches, planted faults |
| signoff/ | locked limits, the configuration and the pending list |
| doc/ | design review and design failures |

## 4. Run records

Run times and the op_slow figures are filled in from the runs named here.
