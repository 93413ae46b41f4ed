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

The [lepfold datasheet](doc/datasheet.rst) gives the ports of the converter
and of every block, the operating conditions, the timing, the results with
their runs and the power-down behaviour.

## 1. Results

The table below holds the figures of `signoff run` on signoff/core.toml
and signoff/lepfold.toml at commit 13b534d, in a copy of the tree with its
build (SIGNOFF PASS for core.toml; lepfold.toml ended SIGNOFF FAIL only because the model bench at tt did not finish within its 60-minute limit on a machine loaded with other runs, so model_agreement and ENOB at tt have no figure from it and keep those of commit 95ef7e3, marked below; every other failing row is pending). Its cells are those of commit 1cc2cea, with the
four-fold folder sinks and the 20/0.25 µm preamplifier pair (lepfold
design failures, section 1.46), the VCN diode of commit 95ef7e3 (section
1.47 of the same) and the ladder amplifier of commit 1bec624, with its
80 µA tail (section 1.48 of the same). fi_core is simulated from
its drawn layout in every bench that holds it, through the project's own
extraction (capacitance only, fingers merged, build/pex/fi_core.spice),
marked "extracted"; the other blocks are the hand-written netlists with
junction areas and estimated wire loads. The encoder is RTL in d_cosim in
the staircase and wake benches and kit-cell transistors in the power and
power-down benches.

| Row | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| core dnl (core.toml) | ≤ 0.7 LSB | 0.149 | 0.142 | 0.237 | extracted | met, with DRC, LVS and the layout fault passed |
| dnl, dnl_max_lsb | ≤ 0.7 LSB | 0.149 | 0.142 | 0.237 | extracted | met |
| dnl_mismatch (10 samples at tt) | ≤ 0.7 LSB | 0.389 to 0.610 | | | extracted | met on the ten seeds of CI; seeds 1 to 60 not run on these cells (section 1.3) |
| missing_codes | 0 | 0 | 0 | 0 | extracted | met, and none in the ten samples |
| function_typical, function | ≤ 1 LSB | 1 | 1 | 1 | extracted | met at tt, slow and fast at the levels the staircase applies; not met at ss, 1.08 V, 110 °C (2 LSB, section 1.2) |
| wake, wake_ns | ≤ 50 ns | 42.3 | 42.6 | 42.6 | extracted | met at tt, slow and fast; not met at ss, 1.08 V, 110 °C (57.1 ns, row wake_ends, section 1.2) |
| power, power_mw | ≤ 14 mW | 13.787 | | | extracted | met |
| pd_current, idd_pd_ua | ≤ 5 µA | | | 16.87 | extracted | open, three attempts |
| loop_stability, phase_margin_deg | ≥ 45° | 48.97 | 54.56 | 49.06 | schematic | met |
| encoder_bench / encoder_reset | 0 / 0 | 0 / 0 | | | RTL | met |
| enob, enob_95mhz_bits (worst of ten mismatch draws) | ≥ 5.2 bit | 4.94 (95ef7e3) | none | 4.80 | model | open |
| model_agreement, transition_error_lsb | ≤ 0.25 LSB | 0.085 (95ef7e3) | | | model against extracted | met |
| flow_violations, flow_setup, flow_hold | 0, ≥ 0 ns, ≥ 0 ns | 0, 0.887, 0.121 | | | routed kit cells | met, worst of slow and fast (section 1.7) |

The staircase reads within 1 LSB at tt, slow and fast at every level it
applies: 64 code centres, 24 levels near code edges, +374.0 and −374.0 mV
held for three samples (2, 1, 1 and 61, 62, 62 at tt; 3, 1, 1 and 61, 62,
62 at slow; 1, 1, 1 and 62, 62, 62 at fast) and the levels after each
overload (overload_recovery_error_max_lsb 1 at tt, slow and fast); the
bench prints the worst level only. In the dnl bench under mismatch all ten
samples give a figure with no missing code; the sixty of `make
mismatch-wide` were not run on these cells (section 1.3). The model bench stops at slow on the step deck's
strobes with the shorter track pulse ("the step at strobe 31 is held for
too few strobes"), so the ENOB row has no figure there. The wake cases
give up to 42.6 ns at tt, slow and fast, the worst phase of section 1.9,
found at code 59, included. The rows not met are on the pending list
(signoff/pending) with their reasons, and CI prints that list.

### 1.1 Development benches

The benches below have no row of their own. Their figures come from runs
of `signoff sim signoff/lepfold.toml BENCH --corner C --samples 0` on the
commit named in each row, with fi_core extracted.

The sample_hold bench drives the signal pair and both quarter-scale
replicas through 50 ohm, with the real ladder, the five coarse and range
comparators and their latches on the replica outputs. Its figures on
commit c29cdeb are listed below. A replica's offset is its held level
less the signal path's at the same input, the step error is the held level
after a full-scale step less the same path's held level when it was not
stepped, and a tap error is the tap at the strobe less its settled value.

| Figure | tt | slow | fast |
|---|---|---|---|
| boost_min_v, smallest gate boost | 0.892 V | 0.828 V | 0.943 V |
| replica_offset_max_mv, hold nodes | 0.127 | 0.131 | 0.365 |
| output_offset_max_mv, follower outputs | 0.505 | 0.478 | 1.089 |
| step_error_max_mv, full-scale steps | 0.509 | 0.140 | 2.182 |
| step error from a rail, P and N side, mV | 0.30, 0.63 | 0.57, 0.08 | −3.25, 2.56 |
| tap error at the strobe, VRP, VRN, T4, T8, T12, mV | 2.07, 1.85, 4.89, 5.99, 5.01 | 2.30, 1.70, 4.68, 5.89, 5.11 | 2.59, 2.11, 5.29, 6.52, 5.52 |
| tap error while the input sits at a rail, mV | 10.8 | 9.4 | 14.5 |
| signal follower current at 1.1 V and 0.7 V, µA | 753, 577 | 652, 465 | 841, 666 |
| replica follower current, VRP and VRN, µA | 187.7, 143.7 | 162.5, 115.6 | 209.1, 166.4 |

The replicas hold within 0.37 mV of the signal path at every corner. A
full-scale step settles within 2 mV of its held level at tt and slow, and
leaves 2.18 mV at fast with the 0.77 ns track pulse (lepfold design failures, sections 1.37
and 1.42). The latch reset kicks the ladder taps through the coarse and
range comparators, and they are still up to 6.5 mV off at the next strobe
(lepfold design failures, section 1.38). Both stand on the pending list.

The step bench applies full-scale steps of exactly 0.8 V in both directions
through the whole analog converter and reads every latch input at the
strobe. On the cells of commit 1cc2cea the largest residual is 3.81 LSB at
slow (path 11, falling; `signoff sim signoff/lepfold.toml step --corner slow
--samples 0`), against the 0.1 LSB of design-review R5; at slow_hot it was
5.34 LSB on the cells of commit a2f31b7 (section 1.2) and was not rerun. In the first two steps at slow on the schematic
core, the currents into the fine comparators lie within 4.5 uA of their
settled values at the deciding strobe, and the differential front-end
output of the comparator nearest balance is 24 and 20 mV off; most of that
is the core's own settling (lepfold design failures, section 1.45, which
also holds the figures of the earlier comparator).

The power bench averages one whole period of a full-scale 12.5 MHz sine
(16 clock cycles) at tt. The table below gives each block's current on
commit df9c4df (power_mw 13.4305), against the budget of architecture
section 5. The fine comparator front end and preamplifier loads changed
after it without changing any current, and the clean-clone run's figure is
in section 1.

| Block | Current (mA) | Budget (mA) |
|---|---|---|
| signal followers | 1.427 | 1.8, with the strings |
| reference replicas with the add-back | 0.427 | 0.4 |
| fi_core, with the two level-shift string sources (about 0.44 mA) | 4.934 | 4.8 with the tails and mirrors |
| fine comparators | 1.634 | 1.6 |
| coarse and range comparators | 0.208 | 0.3 with the ladder amplifier |
| ladder amplifier | 0.087 | |
| bias generator | 1.146 | 0.7 |
| latches | 0.688 | 1.2 with the clock generator and encoder |
| clock generator (VDDD) | 0.326 | |
| encoder (VDDD) | 0.289 | |
| VDDA and VDDD in all | 10.57 and 0.614 | 10.9 |

The signal followers carry 676 µA each averaged over the sine, the VRP and
VRN replicas 186 and 144 µA, and the add-back 79 µA. The bias generator is
0.45 mA over its budget, because its VBPT, VBNS, VCP and VBP diodes were
strengthened so that the lines settle after the wake boost
(lepfold design failures, section 1.41). On the cells of commit 1cc2cea the VBNS diode
runs at twice that current for the four-fold folder sinks, and the power
bench read 13.682 mW at tt (`signoff sim signoff/lepfold.toml power
--corner tt --samples 0`). Commit 95ef7e3 put the VCN diode at 160 µA
and removed the VCN replica (lepfold design failures, section 1.47), and
on commit 13b534d, whose ladder amplifier tail is 80 µA, the power bench reads
13.787 mW at tt; the table above was not remade.

The loop bench opens every feedback loop with a Tian probe. The table below
gives the worst loop and the fine comparator input at both ends of the
mirror's range with the real mirror output units. The worst loop comes
from the signoff run of commit 13b534d (section 1), the other rows from
commit e403543.

| Figure | tt | slow | fast |
|---|---|---|---|
| phase_margin_deg, worst loop (ladder with its boost tail) | 48.97 | 54.56 | 49.06 |
| comparator input loop at 20 uA, margin, DC gain | 86.3°, 24.6 dB | 85.8°, 25.8 dB | 85.8°, 22.4 dB |
| comparator input loop at 120 uA, margin, DC gain | 55.9°, 38.1 dB | 61.1°, 22.5 dB | 60.3°, 33.9 dB |
| IBIAS diode loop through its transmission gate | 90.6° | 82.3° | 91.7° |
| mirror input cascode at 20 and 120 uA | 85.9°, 87.4° | 86.1°, 88.6° | 89.8°, 87.5° |

The op_slow bench on the cells of commit 1cc2cea (schematic core, slow)
gives the folder sinks 78.5 mV above Vdsat, the quad-cell tails 22.5 mV and
the follower sinks 39.3 mV into triode at ±0.4 V; the follower sinks stand
on the pending list. The folders bench was not run on the present cells at
tt; its last figures there (end crossings 0.36, 0.78 and 0.55 LSB at tt,
slow and fast, commit 0bcf1d3) stand on the pending list.

### 1.2 Crossed corners

The shortest bench of each block was run once, outside CI, at corners that
cross the locked ones (signoff/crossed/crossed.toml, `make crossed`):
fast_low is ff at 1.08 V and 110 °C with fast passives, slow_rc_fast is ss
at 1.08 V and 0 °C with fast passives, and fast_rc_slow is ff at 1.32 V and
110 °C with slow passives. The loop, clock_dev and comparator_dev figures
come from `signoff sim signoff/crossed/crossed.toml BENCH --corner C` on
commit b302a40 (comparator_dev with its ramp of commit 0693b02), the
sample_hold figures and the dnl figures at fast_low and fast_rc_slow from
the same command on commit 0874e4c, and the dnl figure at slow_rc_fast on
the dnl deck of commit 54eea06.

| Bench | Figure | fast_low | slow_rc_fast | fast_rc_slow |
|---|---|---|---|---|
| loop | phase_margin_deg | 56.1 | 52.3 | 57.7 |
| loop | comparator_input_v | 0.461 | 0.429 | 0.570 |
| clock_dev | track pulse, ns | 1.21 | 1.51 | 1.60 |
| clock_dev | hold, ns | 3.79 | 3.49 | 3.40 |
| clock_dev | power-down current of VDDD, µA | 0.28 | 0.01 | 0.33 |
| comparator_dev | fine comparator offset, µA | below 0.2 | below 0.2 | below 0.2 |
| comparator_dev | coarse comparator offset, mV | 4.5 | 0.05 | 14.4 |
| sample_hold | smallest gate boost | 0.778 V | 0.799 V | 1.025 V |
| sample_hold | held level against the replica, largest | 0.38 mV | 0.34 mV | 0.44 mV |
| dnl | dnl_max_lsb, extracted core, no mismatch | 0.314 | 0.139 | 0.248 |

Two things failed at first. At fast_rc_slow the fine comparator's input
rises to 0.57 V with the high-ohmic reference, and the loop bench refused
to open the loop above its fixed 0.55 V window. The bound now comes from
the mirror cascode's headroom (lepfold design failures, section 1.32). The comparator
development deck's mirror stand-ins had fallen out of range with the
mirror units of 1.27 (a gate at -0.41 V at slow), so no comparator flipped
at ff. It now drives the fine comparator from ideal current sources.

With ideal sources the coarse comparator shows an offset of 12.8 mV at
fast and 14.4 mV at fast_rc_slow, against 1.5 mV at tt, because the
deck drives the signal side through 200 Ω and the threshold side through
3 kΩ, and the latch's kickback settles unequally on the two. With 200 Ω on
both sides the offset is 2.5 mV at fast, within the deck's ramp step. The
coarse decisions are corrected by the fine code, and the staircase at fast
reads a code error of 1 LSB (section 1). No missing code was found at any
of the three crossed corners. The wake and pd benches and the full
staircase, which hold the whole converter rather than one block, were not
run at the crossed corners.

The corner slow_hot, ss at 1.08 V and 110 °C with slow passives, holds the
converter's end codes, because no locked corner puts slow devices at
110 °C, where the folders' end cells have the widest linear range. `make
slow-hot` runs the staircase_ends bench there, held to the limit of the
function row by the row function_ends of the crossed configuration, the
wake_ends bench, held to the wake row's 50 ns by the row wake_ends, and
the dnl bench. The staircase_ends bench applies the centres of codes 1 to
12 and 51 to 62, alternating between the ends, so every level follows a
jump of 0.48 V or more, and holds each level for a second sample. The
wake_ends bench wakes the converter at the centres of codes 3 and 4, whose
settled codes lie 2 LSB low here, with PD falling 2.1 ns after a rising
CLK edge, and at code 4 with PD 0.35 ns after the edge. The figures of
wake_ends and dnl come from the cells of commit 13b534d, those of
staircase_ends from the cells of commit 95ef7e3, which differ from them in
the ladder amplifier's tail alone (`signoff sim
signoff/crossed/crossed.toml BENCH --corner slow_hot --samples 0`, the
benches of `make slow-hot`, which exits 1 while a row is missed). They are
listed below with the step bench's on the cells of commit a2f31b7 and the
sample_hold bench's on the cells of commit 5658ddc, whose sample-and-hold
and coarse comparators are the same.

| Bench | Figure | slow_hot | Netlist |
|---|---|---|---|
| staircase_ends | code_error_max_lsb, row function_ends (limit 1 LSB), cells of 95ef7e3 | 2, not met | extracted |
| staircase_ends | held_code_error_max_lsb, second sample of each level, cells of 95ef7e3 | 2 | extracted |
| staircase_ends | jump_code_error_max_lsb, first sample after a jump, cells of 95ef7e3 | 2 | extracted |
| wake_ends | wake_ns, row wake_ends (limit 50 ns), codes 3 and 4 at 2.1 ns, code 4 at 0.35 ns | 35.35, 55.35 and 57.1, not met | extracted |
| dnl | dnl_max_lsb, missing_codes | 0.308, 0 | extracted |
| dnl | inl_max_lsb | 1.709 | extracted |
| step | step_residual_max_lsb, cells of a2f31b7 (3.51 at slow) | 5.34 | extracted |
| sample_hold | held level against the replica, largest (cells of 5658ddc) | 0.13 mV | schematic |
| sample_hold | step error on the hold node, largest (cells of 5658ddc) | 0.61 mV | schematic |

The held samples read codes 1 to 12 up to 2 LSB low and codes 51 to 62 up
to 2 LSB high, because the end transitions lie inwards where the folders'
end cells lack a neighbour (transitions 1 to 12 lay 1.38 to 1.70 LSB above
their ideal levels at commit 04f731f). The first sample after a jump reads
up to 2 LSB off as well. The row stands on the pending list, and the
trials on the end cells are in lepfold design failures, section 1.44.

In the wake_ends bench, codes 3 and 4 settle at 1 and 2. Code 4 reads
codes 2 LSB from its settled code until 55.35 ns after PD falls (57.1 ns
with PD 0.35 ns after the edge), because VBS comes back from the boost on
the ladder amplifier's 80 µA tail. A 160 µA tail met the row (47.1 ns) but
left the end codes at fast 2 LSB off, and the function row counts for
more, so the row wake_ends stands on the pending list (lepfold design
failures, sections 1.47 and 1.48).

### 1.3 Offsets under mismatch

The shares below were taken apart on the schematic core of commit a2f31b7
with bias_gen, the ladder and the sixteen fine comparators, without the
latches, in ngspice decks outside the project that leave the kit's
mismatch on in one device group at a time (seeds 1 to 30 at tt, each
against the same seed with every group off; lepfold design failures,
section 1.46). The figures are rms in LSB over the draws.

| Group | DNL change | Transition shift |
|---|---|---|
| all groups | 0.218 | 0.351 |
| mirror output devices (8/0.13 µm units) | 0.133 | 0.096 |
| preamplifier pair (10/0.25 µm then) | 0.111 | 0.081 |
| folder sinks with their resistors (80/0.5 µm then) | 0.084 | 0.204 |
| comparator input stage | 0.054 | 0.038 |
| quad-cell pairs | 0.050 | 0.113 |
| quad-cell tails | 0.034 | 0.075 |
| mirror output resistors | 0.034 | 0.023 |
| mirror input units | 0.030 | 0.080 |

Errors that belong to one folder (sinks, tails, mirror inputs) move its
crossings together and show mostly in INL; the mirror output devices and
the comparators are independent from one transition to the next and show
in DNL. The latch's own offset, found by the dnl bench's bisection, comes
on top.

The dnl bench under mismatch at tt runs ten fixed-seed samples in CI (rows
dnl_mismatch and missing_codes_mismatch, seeds 1 to 10) and sixty by
`make mismatch-wide` (rows dnl_mismatch_wide and
missing_codes_mismatch_wide of the crossed configuration, seeds 1 to 60,
the ten of CI among them). The sixty have not been run on the present
cells, so both rows stand on the pending list. On commit 95ef7e3
(`signoff sim signoff/crossed/crossed.toml dnl --corner tt`, extracted
core, then thirty samples) seeds 1 to 30 gave 0.339 to 0.666 LSB, mean
0.501 LSB, with no missing code (table below). Seeds 31 to 36 on the cells
of commit 761bacd, run from that bench's sample deck with only the seed
changed (decks outside signoff), gave 0.558, 0.478, 0.604, 0.362, 0.494
and 0.387 LSB with no missing code; seeds 37 to 60 did not finish. The
present cells have the same devices, and differ from those of both commits
in the ladder amplifier's tail alone. The dnl bench needs a relative pivot
threshold of 1e-5 for some samples to find an operating point (lepfold
design failures, section 2.35). Commit 95ef7e3 removed the VCN buffer and
replica from bias_gen, and with those devices gone each seed draws other
values: the same cells with the buffer kept gave the ten seeds of CI
within about 0.01 LSB of their figures on the cells of commit 1cc2cea,
which gave 0.349 to 0.595 LSB, mean 0.483 LSB, over the thirty (lepfold
design failures, section 1.47).

| Samples | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| dnl_max_lsb | 0.50 | 0.49 | 0.51 | 0.42 | 0.62 | 0.51 | 0.51 | 0.47 | 0.38 | 0.56 |

| Samples | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| dnl_max_lsb | 0.42 | 0.45 | 0.54 | 0.43 | 0.47 | 0.59 | 0.37 | 0.54 | 0.67 | 0.55 |

| Samples | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 |
|---|---|---|---|---|---|---|---|---|---|---|
| dnl_max_lsb | 0.40 | 0.43 | 0.58 | 0.59 | 0.60 | 0.51 | 0.53 | 0.57 | 0.34 | 0.49 |

### 1.4 Device chart

`signoff sim signoff/lepfold.toml chart --corner tt` (and slow, fast, on the
same clone of 0c03649) prints
|Vgs|, Vdsat and gm/Id of the main device sizes at their currents. The quad
cell pair device (40/0.13 µm in four fingers, 25 µA) has gm/Id of 22.6 at tt,
25.7 at slow and 17.9 at fast.

### 1.5 Power-down current by block

The pd_split bench is the pd bench with a meter in each block's supply.
The table below gives its figures at ff, 1.32 V, 110 °C
(`signoff sim signoff/lepfold.toml pd_split --corner fast`) on commit
6fe12fc, on the same commit with the cells of 0bcf1d3 before the third
leakage attempt (lepfold design failures, section 1.34), both with the hold nodes started
at 0 V, and on commit f8d7f02, where each hold node is held at VSSA in
power-down and the bench starts it at a full-scale input, the worst case
after a long power-down.

| Block | Supply | Before (µA) | After (µA) | Worst case, f8d7f02 (µA) |
|---|---|---|---|---|
| fi_core | VDDA | 10.94 | 3.88 | 5.29 |
| bias_gen | VDDA | 3.97 | 1.61 | 3.81 |
| latches (21) | VDDA | 2.99 | 1.19 | 1.20 |
| sample-and-holds (4) | VDDA | 2.21 | 2.20 | 0.20 |
| fine comparators (16) | VDDA | 0.21 | 0.36 | 0.36 |
| coarse and range comparators (5) | VDDA | 0.03 | 0.12 | 3.03 |
| ref_ladder | VDDA | 0.19 | 0.19 | 0.67 |
| encoder | VDDD | 2.73 | 2.73 | 2.73 |
| clock_gen | VDDD | 0.34 | 0.34 | 0.34 |
| references and IBIAS | | 0.33 | 0.15 | 0.17 |
| total, idd_pd_ua | | 23.96 | 12.78 | 17.80 |

The leakage bench (`signoff sim signoff/lepfold.toml leakage --corner
fast`, same commit) gives the off current per µm of width with the whole
supply across the device, listed below in nA/µm.

| L (µm) | NMOS | NMOS, gate 0.1 V below VSS | two NMOS stacked | PMOS | PMOS, gate 0.1 V above VDD | two PMOS stacked |
|---|---|---|---|---|---|---|
| 0.13 | 4.41 | 0.54 | 0.96 | 9.54 | 1.44 | 2.81 |
| 0.18 | 10.28 | 1.08 | 2.30 | 3.12 | 0.46 | 1.31 |
| 0.25 | 18.81 | 1.82 | 4.49 | 1.76 | 0.27 | 0.84 |
| 0.3 | 23.16 | 2.17 | 5.79 | 1.41 | 0.22 | 0.71 |
| 0.5 | 29.70 | 2.64 | 8.28 | 0.89 | 0.15 | 0.47 |
| 1 | 26.18 | 2.27 | 8.22 | 0.53 | 0.12 | 0.30 |

### 1.6 Run times

Each bench run is single-threaded. The staircase's four runs and the wake's
four cases go side by side, so their times are the wall time of the
slowest. The times below, taken by scripts/bench_times.py from the run
folders of the clean-clone run of commit 0466c2a, are wall times on eight
cores shared by both configurations, with up to 26 simulations at once.

| Bench | tt | slow | fast |
|---|---|---|---|
| core.toml dnl | 401 s | 379 s | 371 s |
| dnl | 405 s | 369 s | 374 s |
| dnl, each of 10 mismatch samples at tt | 387 to 619 s | | |
| staircase, four runs of 21 steps | 1546 s | 1453 s | 1491 s |
| wake, four cases | 1412 s | 1418 s | 1383 s |
| power | 1610 s | | |
| pd | | | 710 s |
| flow (its own slow and fast corners) | 293 s | | |
| loop | 21 s | 18 s | 31 s |

signoff/core.toml took 447 s and signoff/lepfold.toml 2839 s, side by
side, and the whole `.ci/run` about 48 minutes against the aim of about
30. The staircase, wake and power benches hold the whole converter and set
that time. The clean-clone run of commit a3a0ac3, which added the model
bench of section 1.8 (927 to 953 s a corner, run beside them) and the third
planted fault, also exited 0, in about 51 minutes (core.toml 311 s,
lepfold.toml 2758 s). The clean-clone run of commit 298ce50 took about 50
minutes, with the times below.

| Bench | tt | slow | fast |
|---|---|---|---|
| dnl | 248 s | 252 s | 258 s |
| dnl, each of 10 mismatch samples at tt | 230 to 1050 s | | |
| staircase, four runs of 21 steps | 1432 s | 1338 s | 1409 s |
| wake, four cases | 1344 s | 1327 s | 1282 s |
| power | 1454 s | | |
| pd | | | 459 s |

The clean-clone run of commit 8738a4a, on Magic's netlist of the core,
took 84 minutes; its times follow.

| Bench | tt | slow | fast |
|---|---|---|---|
| core.toml dnl (with DRC 30 s, LVS 16 s, extraction 16 s) | 677 s | 831 s | 526 s |
| dnl | 887 s | 1012 s | 707 s |
| dnl, each of 10 mismatch samples at tt | 697 to 1287 s | | |
| staircase, one run of 84 steps | stopped at 1800 s | stopped at 1800 s | stopped at 1800 s |
| wake | 1240 s | 1138 s (failed) | 1216 s |
| power | 1452 s | | |

signoff/core.toml took 872 s. Those runs simulated Magic's netlist of the
core, which keeps every finger and dummy (1,378 devices against 399 in the
schematic). The benches now simulate the project's own extraction, which
`make layout` writes to build/pex/fi_core.spice: the same Magic extraction
with the fingers of each device merged and the shorted dummies dropped,
leaving 266 transistors and 202 resistor strips with the same 6,206 fF of
wiring. The table below compares the dnl bench on both netlists. Each pair
ran side by side with `signoff sim signoff/lepfold.toml dnl --samples 0`,
Magic's with the `extracted` key taken out of a copy of the configuration,
on the shared machine at a load average of 8 to 11, and the CPU time is that
of the whole command.

| Corner | Commit | Netlist of fi_core | Devices | dnl_max_lsb | CPU time | Wall time |
|---|---|---|---|---|---|---|
| tt | 6cf34a3 | Magic's | 1,378 | 0.1434 | 581 s | 586 s |
| tt | 6cf34a3 | own | 468 | 0.1434 | 373 s | 377 s |
| slow | 8d22284 | Magic's | 1,378 | 0.1323 | 620 s | 631 s |
| slow | 8d22284 | own | 468 | 0.1323 | 379 s | 387 s |

At commit 8d22284 the tt run on the own netlist took 323 CPU-seconds,
beside one other simulation. `signoff run signoff/core.toml -j 2` on that
commit gave SIGNOFF PASS in 720 s, with DRC 0, LVS match, dnl of 0.1434,
0.1323 and 0.2612 LSB at tt, slow and fast (0.143, 0.132 and 0.253 on
Magic's netlist), and the fault quad_pair_crossed caught by LVS. Its dnl
runs took 339, 366 and 331 s at tt, slow and fast (scripts/bench_times.py),
against 677, 831 and 526 s in the clean-clone run of 8738a4a
(lepfold design failures, section 3.5).

### 1.7 Encoder flow

The encoder is taken from its RTL to a routed and extracted layout by the
kit's stock OpenROAD flow scripts (platform ihp-sg13g2), through the bench
`flow` or `make flow`. One run repairs and times the kit's slow (1.08 V,
125 °C) and fast (1.32 V, −40 °C) Liberty corners together, which span more
than the specified 0 to 110 °C, with a 5 % derate early and late on cells
and nets at both. The bench figure is the worse of the two corners. The
table below gives the figures of `signoff sim signoff/lepfold.toml flow` on
commit 7bbe0fb, read from the flow's own reports.

| Figure | slow | fast | Bench figure | Limit |
|---|---|---|---|---|
| routing violations | | | 0 | 0 |
| setup slack | 0.8867 ns | 1.0178 ns | 0.8867 ns | ≥ 0 |
| hold slack | 0.2853 ns | 0.1215 ns | 0.1215 ns | ≥ 0 |

Synthesis gives 132 cells, placed in a core of 86 by 83 µm at 40 %
utilization. The worst setup path runs from a falling-edge latch register
through the bubble correction and Gray code to the rising-edge stage
register, half a cycle. The worst hold path joins the two release flops at
the fast corner. The run took 2.9 minutes of wall time on two threads (106 s
in the flow's steps, 82 s of it detailed routing), with the shared machine
at a load average of about 24. Detailed routing cleared its last violation,
a Metal3 spacing between VDD and clk, only in iteration 27 of 64, so a
change of placement may leave violations.

The flow's own LVS (`make lvs`) is not run, and signoff's DRC, LVS and
timing checks do not judge this layout. The converter's benches simulate
the kit-cell netlist of `make encoder-netlist`, not this layout.

### 1.8 Error-and-noise model

The model (lepfold/model.py) follows the signal path in equations. The
sample-and-hold scales the input by the follower gain of the DC sweep and
adds the kT/C noise of both 0.4 pF hold capacitors. Each folder is a sum of
tanh pairs, one a quad cell with alternating sign, plus a constant for the
held cell and the sinks. The tail current, the slope and the cell
thresholds of folder f are fitted to the simulated fine output 4f of the
extracted core. The other twelve fine outputs are the sums of two adjacent
folders in the mirror weights 4:0, 3:1, 2:2 and 1:3, so their transitions
are a prediction, which the model_agreement row holds against the
transistors. Each fine path sees the input less the share of the previous
sample's step that its latch input still held at the strobe after a
full-scale step, taken per path and direction. Comparator offset and noise
are added at the latch input, and the encoder's rules (bubble correction,
Gray position, coarse-fine synchronization) give the code.

The model bench (benches/model_post.py) takes these parameters from two
simulations at the corner it runs, side by side. The DC deck
(benches/model_dc.sp) sweeps the input from -0.46 V through the DC fixture
of fi_core with its fine comparators and latches, and runs .noise on fine
path 4 at transition 4. The step deck (benches/model_step.sp) applies six
full-scale steps through the whole analog converter, and each latch input
at the first strobe is referred back to the input through the same path's
DC transfer. The coarse and range comparators are taken as ideal, because
the fine code corrects a coarse error of up to 8 LSB. The ENOB is that of a
3-parameter sine fit to 1024 codes of a 95.117 MHz sine (487 cycles) of
0.39375 V amplitude at 200 MS/s. It is taken under ten fixed-seed mismatch
draws (seeds 1000 to 1009), each with its own noise draw, and the worst is
printed. The transition levels are compared without mismatch or noise.

The figures below come from `signoff sim signoff/lepfold.toml model
--corner C --samples 0` on commit 685cdb5, one run per corner. The noise
is an estimate from .noise, integrated from 100 kHz to 20 GHz at the latch
input, because ngspice has no periodic noise analysis. CPU time is that of
the whole command, both simulations included.

| Figure | tt | slow | fast |
|---|---|---|---|
| transition_error_lsb, model against extracted core | 0.098 | 0.131 | 0.119 |
| enob_95mhz_bits, worst of ten mismatch draws | 4.98 (draw 4) | 4.90 (draw 0) | 4.53 (draw 0) |
| ENOB without mismatch, with noise and settling | 5.61 | 5.26 | 5.54 |
| ENOB without mismatch, noise or settling | 5.97 | 5.85 | 5.89 |
| share of a full-scale step left at the strobe, rising / falling | 0.0274 / 0.0287 | 0.0543 / 0.0550 | 0.0200 / 0.0209 |
| delay spread between fine paths, ps rms | 13.9 | 44.2 | 10.9 |
| comparator noise at the latch input, mV rms | 3.69 | 3.94 | 3.05 |
| latch input per fine current, kohm | 10.56 | 12.54 | 8.35 |
| CPU time / wall time, s | 422 / 336 | 431 / 344 | 406 / 322 |

The model meets model_agreement at every corner and misses the ENOB row at
every corner, mostly through mismatch. Each source's sigma comes from the
kit's mismatch coefficients (sg13g2_moslv_mismatch.lib and the rppd entry
of resistors_mod_mismatch.lib) and the device sizes, turned into current
through the gm/Id and degeneration of bench devices at their own currents
in the DC deck. The table below gives the spread of the 63 transition
levels that each source causes alone, over the same ten draws.

| Source | tt (LSB) | slow (LSB) | fast (LSB) |
|---|---|---|---|
| quad cell pairs | 0.089 | 0.083 | 0.116 |
| level-shift strings and their sources | 0.039 | 0.037 | 0.045 |
| quad cell tails | 0.069 | 0.059 | 0.094 |
| folder sinks | 0.249 | 0.237 | 0.342 |
| mirror inputs | 0.084 | 0.065 | 0.151 |
| mirror output units | 0.099 | 0.077 | 0.178 |
| front-end loads and preamplifier pair | 0.039 | 0.032 | 0.067 |
| latch | 0.081 | 0.064 | 0.156 |

The folder sinks dominate at that commit. With the four-fold sinks of
commit 1cc2cea the model bench gives them 0.125 LSB at tt and 0.167 LSB at
fast, and the front-end loads and preamplifier pair, now at their drawn
sizes, 0.059 and 0.097 LSB (clean-clone run of 3378259). The latch share refers the
regenerating pairs to the input pair by the square root of their W/L
ratio, which gives 7.9 mV, against the 4.85 mV that the dnl bench's
bisection measured, so that share errs high. The share of a step left at
the strobe grows with the distance of the step target from a path's
crossing, so part of the delay spread, most at slow, is that effect rather
than the paths themselves (lepfold design failures, section 2.27).

The planted fault interpolation_unit (tests/faults/interpolation_unit.patch)
gives the own group of fine output 4f+3 two mirror units instead of one, so
that output takes the weights 2:3 instead of 1:3. It was planted in a copy
of the project holding the code of commit 98695bc, the layout was remade,
and `signoff sim signoff/lepfold.toml model --corner tt --samples 0` gave
transition_error_lsb = 0.725 against 0.098 without it, so the
model_agreement row fails. The step deck then took its operating point from
the transient fallback (lepfold design failures, section 2.28), and the run took 501
CPU-seconds. In the clean-clone run of commit a3a0ac3 the faults check of
`signoff run` caught it, with the other two planted faults.

`make model-sine` (`signoff sim signoff/lepfold.toml model_sine --corner
slow --samples 0`) runs the whole converter, with the encoder in d_cosim,
on 32 samples of the same 95.117 MHz sine at the slow corner, and converts
the same samples with the model at that corner, without mismatch or noise.
On commit 52492f0 it took 970 CPU-seconds. The codes are listed below.
The model's samples are taken at the end of each track pulse less the
aperture delay that the hold capacitors show (158.5 ps). 22 of the 32 codes
differ, by up to 3 LSB, so the aim of 1 LSB is not met. At the end of the
track pulse itself the difference is up to 5 LSB (lepfold design failures, section 2.29).

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| transistors | 55 | 6 | 59 | 4 | 60 | 4 | 58 | 7 | 54 | 12 | 48 | 19 | 41 | 26 | 33 | 36 |
| model | 54 | 6 | 58 | 4 | 60 | 4 | 58 | 6 | 55 | 10 | 49 | 17 | 42 | 25 | 33 | 34 |

| Sample | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 | 32 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| transistors | 22 | 45 | 14 | 52 | 9 | 56 | 5 | 59 | 4 | 59 | 5 | 57 | 8 | 53 | 14 | 46 |
| model | 25 | 42 | 16 | 50 | 10 | 56 | 5 | 59 | 4 | 60 | 4 | 58 | 7 | 54 | 12 | 47 |

The model leaves out clock jitter beyond the bench's ideal clock, substrate
and supply coupling, the StrongARM's own noise, which the preamplifier's gain
of about 90 mV per LSB at tt makes small, errors of the coarse and range
comparators, noise shared by neighbouring fine paths, and settling memory
beyond the previous sample.

### 1.9 Wake against the phase of PD

PD is asynchronous, so `make pd-phase` (`signoff sim signoff/lepfold.toml
pd_phase --corner slow --samples 0`, outside CI) lets PD fall at eight
equal steps over one clock cycle after a rising CLK edge at the slow
corner with a DC input at code 59, then runs the worst phase at codes 0,
31 and 63, at +0.45 V, and after a second power-down of 10 ns. The table
below gives its figures on commit e222e02, whose cells are those of the
clean-clone run. The CI wake bench holds the worst phase, 1.875 ns after
the edge at code 59, as its case hi_phase.

| Case | PD after the CLK edge | Input | wake_ns |
|---|---|---|---|
| phase 0 | 0.000 ns | code 59 | 37.45 |
| phase 1 | 0.625 ns | code 59 | 36.83 |
| phase 2 | 1.250 ns | code 59 | 36.20 |
| phase 3 | 1.875 ns | code 59 | 40.57 |
| phase 4 | 2.500 ns | code 59 | 39.95 |
| phase 5 | 3.125 ns | code 59 | 39.32 |
| phase 6 | 3.750 ns | code 59 | 38.70 |
| phase 7 | 4.375 ns | code 59 | 38.08 |
| worst phase | 1.875 ns | code 0 | 35.57 |
| worst phase | 1.875 ns | code 31 | 35.57 |
| worst phase | 1.875 ns | code 63 | 35.57 |
| worst phase | 1.875 ns | +0.45 V | 35.57 |
| worst phase, first wake | 1.875 ns | code 59 | 40.57 |
| worst phase, after 10 ns of power-down | 1.875 ns | code 59 | 35.58 |

A wake figure is the time from PD falling to VALID rising, or later to the
sample after the last code with VALID high that lies more than 1 LSB from
the settled code. At code 59 the codes read 58 about 41 ns after PD falls
in every phase, 1 LSB below the settled 59, so no phase reaches 50 ns.
Before the bias-line diodes were strengthened, the same sweep on commit
3a7dcd2 gave 36.4 to 48.9 ns, with the codes 2 LSB off between 41 and 46
ns (lepfold design failures, section 1.41). The sweep was run at the slow corner only. At
code 4, which the sweep does not hold, the wake bench's cases before and
after an edge give the wake row's figure at slow (section 1).

## 2. Ports

The ports of the top cell `lepfold` (cells/lepfold.spice) are listed below.

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply and ground |
| VDDD, VSSD | supply | clock generator and encoder supply |
| VINP, VINN | input | differential input, common mode 0.90 V, each side 0.70 to 1.10 V at full scale, source resistance 50 Ω a side, as in every bench |
| VREFP, VREFN | input | 1.10 V and 0.70 V, each the switched load of a quarter-scale replica of the signal sample-and-hold, source resistance 50 Ω at most |
| IBIAS | input | 20 µA into an NMOS diode while PD is low. In power-down the input is opened and draws leakage only, so the chip's source rests at its compliance (up to VDDA) |
| CLK | input | 200 MHz CMOS clock, 50 % duty, keeps running in power-down |
| PD | input | power-down, active high, asynchronous |
| DOUT[5:0] | output | offset binary, registered on the rising edge of CLK, two cycles after the strobe that decides it |
| VALID | output | low in power-down, high from the eighth rising edge of CLK after PD falls, or from the seventh when PD falls while CLK is high, because the gated clock then rises as PD falls. VALID counts edges and does not wait for the codes (datasheet, section 4.2) |

## 3. Setup and use

The project needs the tools of the `chip` machine: ngspice 45, Icarus
Verilog, Yosys with read_slang, KLayout, Magic and netgen, the IHP SG13G2
kit under `PDK_ROOT`, and `signoff`, the sign-off command that judges the
benches, the drawn core's DRC and LVS, and the extracted core against the
locked limits. Only a `signoff run` whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failing row is on the pending list.

`make` alone lists the targets. The whole converter at the typical corner:

    make staircase

One bench at one corner, without mismatch samples:

    make sim BENCH=wake CORNER=slow

The tests (encoder image, gate netlist, the drawn core's GDS and its
extracted netlist built first, then the measurement code's unit tests and
the encoder's Icarus bench and reset test):

    make test

The datasheet's plots are remade from the spec folder of a signoff run of
signoff/lepfold.toml, by default build/signoff/lepfold/spec, and a plot
whose input is missing fails with the file it needs:

    make plots RUN=build/signoff/lepfold/spec PLOTS=dnl,transfer,wake

`.ci/run` installs the packages, runs the builds and tests, then
`signoff run` on every configuration in signoff/ (core.toml for the drawn
fi_core, lepfold.toml for the converter), and prints the run times and the
pending list. `make crossed` runs the shortest benches at the crossed
corners, outside CI, `make slow-hot` the end codes of the whole converter,
their wake and the dnl bench at ss, 1.08 V, 110 °C (section 1.2), `make mismatch-wide`
the dnl bench at tt under thirty fixed-seed mismatch samples (section 1.3),
and `make flow` takes the encoder through the
OpenROAD flow into build/flow. `make model-sine` runs the whole converter on
32 samples of a 95 MHz sine at the slow corner and compares its codes with
the model's for the same samples, also outside CI. `make pd-phase` sweeps
the phase of PD's fall over a clock cycle at the slow corner (section 1.9),
outside CI as well.

## 4. Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top `lepfold` |
| rtl/ | the encoder and its d_cosim wrapper |
| benches/ | ngspice decks and their post scripts |
| lepfold/measure.py | transitions, DNL, code error, wake, settling time and step residual, sine-fit ENOB, transition agreement |
| lepfold/model.py | the error-and-noise model |
| scripts/ | the fi_core layout script, its extraction and merged netlist, its picture, encoder synthesis, the encoder's OpenROAD flow, run times, the datasheet plots |
| flow/ | the encoder's flow configuration, constraints and Tcl hooks |
| tests/ | unit tests, encoder benches, planted faults |
| signoff/ | locked limits, the configurations of the converter and the drawn core, crossed corners, and the pending list |
| doc/ | datasheet with its plots (made by `make plots`), design review, design failures and the picture of the drawn core (doc/fi_core.png, made by `make layout-picture`) |
| LICENSE | Apache License 2.0, as the kit uses |

### 4.1 Benches

Every deck and bench script is listed below. Sign-off runs a bench in CI
when a row of the configuration reads its figures; the others run with
`make sim BENCH=NAME CORNER=C` or `signoff sim` and are quoted where their
results are used.

| Bench | Device under test | Analysis | Printed figures | In CI |
|---|---|---|---|---|
| dnl.sp, dnl_post.py | fi_core, fine comparators, latches (DC fixture) | latch offsets by bisection in one transient, dc sweep of the input | latch offsets, dnl_max_lsb, inl_max_lsb, missing_codes | yes, both configurations, mismatch at tt |
| staircase.sp, staircase_steps.py, staircase_post.py | whole converter with the encoder RTL | four transients of 25 or 26 steps each: 64 code centres, 24 levels near code edges after jumps of over 0.4 V, both full-range jumps, +374.0 and −374.0 mV (codes 61 and 2) each held for three samples after a jump of about 0.76 V, eight overload levels each followed by an in-range level | code_error_max_lsb over every level, the worst level, edge_code_error_max_lsb, overload_recovery_error_max_lsb, held_code_error_max_lsb, jump_code_error_max_lsb, beyond_full_scale_wrong | yes |
| staircase_post.py ends | whole converter with the encoder RTL | four transients of 12 steps each: the centres of codes 1 to 12 and 51 to 62 alternating between the ends, each held for a second sample | code_error_max_lsb, held_code_error_max_lsb, jump_code_error_max_lsb | no, make slow-hot |
| wake.sp, wake_post.py | whole converter with the encoder RTL | one transient a wake case, from the power-down steady state: codes 4 and 59 with PD 150 ps before and after a CLK edge, a second wake after 40 ns, and the worst phase of pd_phase | wake_ns, each case's wake, line_settle_ns of every bias line, tap errors | yes |
| wake_post.py ends | whole converter with the encoder RTL | one transient a wake case, from the power-down steady state: codes 3 and 4 with PD 2.1 ns after a CLK edge and code 4 with PD 0.35 ns after it, settled codes counted within 2 LSB of the ideal | wake_ns, each case's wake, line_settle_ns of every bias line, tap errors | no, make slow-hot |
| power.sp | whole converter, encoder as kit cells | transient over one period of a full-scale sine at 200 MS/s | power_mw, each block's current, the follower and add-back currents | yes |
| pd.sp | whole converter, encoder as kit cells | transient in power-down | idd_pd_ua and each pin's current | yes |
| loop.sp | bias_gen, ref_ladder, fine comparator with the real mirror units at 20 and 120 uA, latch | ac with each loop opened on its own | phase_margin_deg and each loop's margin, unity gain and DC gain | yes |
| encoder_bench.py | encoder RTL in Icarus | self-checking bench, reset test | failures, unknown_outputs | yes |
| scripts/encoder_flow.py (bench flow) | encoder RTL to routed kit cells | stock OpenROAD flow, slow and fast Liberty corners | route_violations, setup_slack_ns, hold_slack_ns | yes |
| folders.sp, folders_post.py | fi_core (DC fixture) | dc sweep | crossing errors of each folder, end crossings | no |
| op_slow.sp | fi_core (DC fixture) | operating points at the input extremes | tail, sink and follower-sink margins | no |
| sample_hold.sp | signal pair and quarter-scale replicas with the ladder, coarse and range comparators and latches | transient over full-scale steps at both ends of the range and from the rails | boost_min_v, follower currents, replica_offset_max_mv, step_error_max_mv, tap_error_max_mv | no |
| step.sp, step_post.py | whole converter, latch inputs probed | transient of 0.8 V steps in both directions | step_residual_max_lsb and the residual of every path and direction | no |
| device_chart.sp | main device sizes | operating points | gm/Id, Vdsat, Vgs | no |
| pd_split.py | whole converter | the pd deck with a meter in each block's supply | power-down current of each block | no |
| pd_phase.py | whole converter with the encoder RTL | the wake deck with PD falling at eight phases of a cycle at slow, then the worst phase at other inputs and after 10 ns of power-down | wake_ns of every case and the worst | no, make pd-phase |
| clock_dev.sp | clock_gen | transient and power-down | track pulse, hold, clock delays, power-down current | no, crossed corners |
| comparator_dev.sp | fine and coarse comparators | transient ramps | offsets and decision delays | no, crossed corners |
| leakage.sp | single devices | operating points | off-state leakage per um | no |
| encoder_cosim_demo.sp | encoder RTL in d_cosim | transient | codes and VALID time of a few inputs | no |
