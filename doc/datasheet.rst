========================================
lepfold datasheet
========================================

lepfold is a 6-bit, 200 MS/s folding and interpolating ADC for the on-die
supply-droop monitor of a processor. It is built in IHP SG13G2 on the 1.2 V
sg13_lv devices and runs from 1.08 to 1.32 V at 0 to 110 °C. The monitor is
power-gated between bursts, so the converter wakes from power-down to valid
codes within a few clock cycles.

1. Description
==============

A bootstrapped sample-and-hold with a source-follower buffer drives four
folders. Each folder sums five quad cells of PMOS pairs (folding factor 4)
onto a folded-cascode node, and eight PMOS cascode mirrors interpolate the
folder currents by four into sixteen fine signals. Sixteen low-impedance
current comparators resolve the fine signals, and three coarse and two range
comparators read the ladder taps. Every comparator ends in a StrongARM latch
with a hold latch. The encoder turns the cyclic thermometer code into Gray and
then into a 6-bit offset binary code, with coarse-fine bit synchronization.

The reference pins pass through quarter-scale replicas of the signal
sample-and-hold into a 16-segment rppd ladder. A matched copy of the ladder sets the current of
the level-shift strings in the core, so every fold threshold is a fixed
fraction of the reference span. The clock generator derives the latch
strobe, the track pulse and the encoder clock from CLK. The bias generator
turns every bias line off in power-down and drives the heavy lines through
buffers for a short boost after PD falls.

The block diagram below shows the blocks with the nets that join them.

::

   VINP, VINN             VREFP, VREFN           CLK, PD              IBIAS, PD
       │                      │                      │                    │
       ▼                      ▼                      ▼                    ▼
   sample_hold ×2         sample_hold ×2         clock_gen            bias_gen
       │ VSP, VSN             │ VRP, VRN             │ PHIL, PHIT,        │ bias lines, PDA,
       │                      ▼                      │ ENCCLK             │ PDB to every block
       │                  ref_ladder                 │
       │                      │ VBS, T4, T8, T12     │
       ├─────────────────┬────┘                      │
       ▼                 ▼                           │
   fi_core            coarse_comparator ×5           │
       │ FP, FN          │                           │
       ▼                 │                           │
   fine_comparator ×16   │                           │
       │                 │                           │
       ▼                 ▼                           │
          latch ×21  ◄───────────────────────────────┤ PHIL
              │ B0-B15, C0-C2, RL, RH                │
              ▼                                      │
          lepfold_encoder  ◄─────────────────────────┘ ENCCLK
              │
              ▼
          DOUT[5:0], VALID

The transfer is that of an ideal 6-bit converter over 0.8 V of differential
input, so the LSB is 12.5 mV. Code n (1 to 63) begins at a differential input
of −0.4 V + n × 12.5 mV, so code 32 begins at 0 V. Every input beyond full
scale, up to either rail, gives code 0 or 63, because a range comparator at
either ladder end overrides the fold.

2. Ports
========

2.1 Converter
-------------

The ports of the top cell ``lepfold`` are listed below in the order of its
subcircuit.

=========== ========= ============================================= ==============================================
Port        Direction Meaning                                       Level
=========== ========= ============================================= ==============================================
VDDA        supply    analog supply                                 1.08 to 1.32 V
VSSA        supply    analog ground                                 0 V
VDDD        supply    clock generator and encoder supply            1.08 to 1.32 V, at the VDDA level in every bench
VSSD        supply    digital ground                                0 V
VINP, VINN  input     differential input                            common mode 0.90 V, each side 0.70 to 1.10 V at full scale,
                                                                    source resistance 50 Ω a side, as in every bench
VREFP       input     upper reference, a switched sampler load      1.10 V, source resistance 50 Ω at most
VREFN       input     lower reference, a switched sampler load      0.70 V, source resistance 50 Ω at most
IBIAS       input     bias current into an NMOS diode               20 µA while PD is low, opened in power-down
CLK         input     sampling clock, keeps running in power-down   200 MHz CMOS, 50 % duty
PD          input     power-down, active high, asynchronous         CMOS on VDDD
DOUT0-DOUT5 output    offset binary code, DOUT5 is the MSB          CMOS on VDDD, registered on the rising edge of CLK
VALID       output    low in power-down, high from the eighth       CMOS on VDDD
                      rising edge of CLK after PD falls, or the
                      seventh (section 4.2)
=========== ========= ============================================= ==============================================

Each reference is the switched load of a quarter-scale replica of the
signal sample-and-hold (section 2.2). The IBIAS pin sees under 0.3 pF, and
in power-down it draws leakage only, so the chip's source rests at its own
compliance (up to VDDA).

2.2 Sample-and-hold
-------------------

Four ``sample_hold`` instances are placed, two for the input and two for the
references. Their ports are listed below.

======= ========= ========================================== =====================================================
Port    Direction Meaning                                    Level
======= ========= ========================================== =====================================================
VIN     input     input or reference pin                     0.70 to 1.10 V
VOUT    output    follower output (VSP, VSN, VRP, VRN)       0.11 V lowest, at the slow corner
PHIT    input     track pulse, switch on while high          CMOS on VDDD
PHITB   input     inverse of PHIT                            CMOS on VDDD
PD      input     PDA, holds the hold node at VSSA           high in power-down
VBN     input     follower sink line VBNH                    0.88 mA a follower, 88 units of 10 µA
VDDA    supply    analog supply                              1.08 to 1.32 V
VSSA    supply    analog ground                              0 V
======= ========= ========================================== =====================================================

2.3 Reference ladder
--------------------

The ``ref_ladder`` cell holds the 11.9 kΩ ladder, its matched copy, the
amplifier that sets VBS and the add-back sources. Its ports are listed below.

====== ========= ================================================== ==============================================
Port   Direction Meaning                                            Level
====== ========= ================================================== ==============================================
VRP    input     upper ladder end, held VREFP                       replica follower output
VRN    input     lower ladder end, held VREFN                       replica follower output
T4     output    tap 4 of 16, coarse threshold −0.2 V               VRN + 1/4 (VRP − VRN)
T8     output    tap 8 of 16, coarse threshold 0 V                  VRN + 1/2 (VRP − VRN)
T12    output    tap 12 of 16, coarse threshold +0.2 V              VRN + 3/4 (VRP − VRN)
VBS    output    gate of the string and add-back current sources    one ladder current a unit, VDDA in power-down
VBP    input     amplifier tail line                                80 µA tail, VDDA in power-down
BBP    input     boost tail line                                    320 µA tail during the boost, VDDA otherwise
PDA    input     power-down                                         high in power-down
PDB    input     inverse of PDA                                     low in power-down
VDDA   supply    analog supply                                      1.08 to 1.32 V
VSSA   supply    analog ground                                      0 V
====== ========= ================================================== ==============================================

2.4 Folding and interpolating core
----------------------------------

The ``fi_core`` cell holds the level-shift strings, the four folders with
their folded-cascode sinks and the eight interpolating mirrors. It is the
drawn block (section 8). Its ports are listed below.

============ ========= ============================================== ==============================================
Port         Direction Meaning                                        Level
============ ========= ============================================== ==============================================
VSP, VSN     input     held input from the follower outputs           0.11 V lowest, at the slow corner
T0, T16      input     ladder ends for the held cells of folders 1-3  VRN and VRP
FP0-FP15     output    fine current outputs, positive side            into comparator inputs near 0.5 V
FN0-FN15     output    fine current outputs, negative side            into comparator inputs near 0.5 V
VBS          input     string current sources, 8 ladder currents      from ref_ladder
VBPT         input     quad-cell tail line                            50 µA a tail, VDDA in power-down
VBNS         input     folder sink line                               320 µA a sink, VSSA in power-down
VCN          input     folded-cascode gate line                       cascode node near 0.3 V, VSSA in power-down
VCP          input     mirror cascode gate line                       VDDA in power-down
VDDA         supply    analog supply                                  1.08 to 1.32 V
VSSA         supply    analog ground                                  0 V
============ ========= ============================================== ==============================================

2.5 Fine comparator
-------------------

Each of the sixteen ``fine_comparator`` instances has a regulated current
input and a preamplifier of gain 3.3 to 4.3 ahead of its latch. Its ports are
listed below.

========== ========= ============================================ ==============================================
Port       Direction Meaning                                      Level
========== ========= ============================================ ==============================================
IINP, IINN input     mirror output currents, low-impedance input  0.36 to 0.65 V from 20 to 120 µA a side
OUTP, OUTN output    preamplifier outputs to the latch            common mode 0.27 to 0.30 V, VDDA in power-down
PD         input     PDA, holds the shunt devices off             high in power-down
PDB        input     inverse of PD, opens the load switches       low in power-down
VBN        input     not used, kept for a uniform port list
VBP        input     source line                                  10 µA a unit
VDDA       supply    analog supply                                1.08 to 1.32 V
VSSA       supply    analog ground                                0 V
========== ========= ============================================ ==============================================

2.6 Coarse and range comparators
--------------------------------

The three coarse and two range comparators are ``coarse_comparator``
instances, resistively referenced quad preamplifiers on the ladder taps. A
range comparator reads the ladder ends, and the low one takes its bit from
the latch's inverted output. The ports are listed below.

========== ========= ============================================ ==============================================
Port       Direction Meaning                                      Level
========== ========= ============================================ ==============================================
VSP, VSN   input     held input                                   0.10 to 0.45 V
VTP, VTN   input     threshold taps, VTP against VSP              T4, T8, T12, VRN or VRP
OUTP, OUTN output    preamplifier outputs to the latch            common mode 0.32 V, VDDA in power-down
PD, VBN    input     not used, kept for a uniform port list
PDB        input     opens the load switches                      low in power-down
VBP        input     tail line                                    20 µA a tail
VDDA       supply    analog supply                                1.08 to 1.32 V
VSSA       supply    analog ground                                0 V
========== ========= ============================================ ==============================================

2.7 Latch
---------

All 21 comparators end in the same ``latch`` cell, a StrongARM latch with a
NAND hold latch. Its ports are listed below.

========== ========= ============================================ ==============================================
Port       Direction Meaning                                      Level
========== ========= ============================================ ==============================================
INP, INN   input     preamplifier outputs                         about 0.3 V common mode, PMOS input pair
CLK        input     strobe PHIL, decides on the rising edge      CMOS on VDDD
OUTP, OUTN output    held decision, OUTP high for INP above INN   CMOS on VDDA
VDD        supply    VDDA                                         1.08 to 1.32 V
VSS        supply    VSSA                                         0 V
========== ========= ============================================ ==============================================

2.8 Clock generator
-------------------

The ``clock_gen`` cell gates CLK with PD at its first stage. Its ports are
listed below.

======= ========= ================================================ ==============================================
Port    Direction Meaning                                          Level
======= ========= ================================================ ==============================================
CLK     input     clock pin                                        200 MHz CMOS on VDDD
PD      input     power-down pin, holds every output low           high in power-down
PHIL    output    latch strobe, rises with CLK                     CMOS on VDDD
PHIT    output    track pulse after the strobe                     CMOS on VDDD
PHITB   output    inverse of PHIT                                  CMOS on VDDD
ENCCLK  output    encoder clock                                    CMOS on VDDD
VDDD    supply    digital supply                                   1.08 to 1.32 V
VSSD    supply    digital ground                                   0 V
======= ========= ================================================ ==============================================

2.9 Bias generator
------------------

The ``bias_gen`` cell turns IBIAS into the bias lines. A PMOS line is pulled
to VDDA and an NMOS line to VSSA in power-down, which turns every branch off
without a series switch in the signal path. Its ports are listed below.

======= ========= ================================================ ==============================================
Port    Direction Meaning                                          Level
======= ========= ================================================ ==============================================
IBIAS   input     bias pin, two diodes of 10 µA                    20 µA, opened in power-down
PD      input     power-down pin                                   high in power-down
VBP     output    comparator and ladder amplifier sources          PMOS line, 10 µA a unit, VDDA in power-down
VBPT    output    quad-cell tails                                  PMOS line, 50 µA a tail, VDDA in power-down
VBNS    output    folder sinks                                     NMOS line, VSSA in power-down
VCN     output    folded cascodes                                  NMOS line, VSSA in power-down
VCP     output    wide-swing mirror cascodes                       PMOS line, VDDA in power-down
VBNH    output    sample-and-hold sinks                            NMOS line, 10 µA a unit, VSSA in power-down
BBP     output    boost tail bias of the ladder amplifier          on during the boost, VDDA otherwise
PDA     output    buffered PD on VDDA                              high in power-down
PDB     output    inverse of PDA                                   low in power-down
VDDA    supply    analog supply                                    1.08 to 1.32 V
VSSA    supply    analog ground                                    0 V
======= ========= ================================================ ==============================================

2.10 Encoder
------------

The encoder ``lepfold_encoder`` is SystemVerilog. The staircase and wake
benches simulate its RTL in d_cosim, and the power and power-down benches its
netlist of kit standard cells. Its ports are listed below with the nets of
the top cell that they connect to.

============== ========= ================ ================================================
RTL port       Direction Net in lepfold   Meaning
============== ========= ================ ================================================
clk            input     ENCCLK           encoder clock
pd             input     PD               asynchronous reset, active high
fine[15:0]     input     B0-B15           fine latch outputs
coarse[2:0]    input     C0-C2            coarse latch outputs
range_lo       input     RL               below the lower ladder end
range_hi       input     RH               above the upper ladder end
dout[5:0]      output    DOUT0-DOUT5      offset binary code
valid          output    VALID            set after WAKE_CYCLES edges
============== ========= ================ ================================================

The kit-cell netlist adds VDDD and VSSD at the end of the port list. The
parameter WAKE_CYCLES (8) sets the rising edge of CLK after PD falls at which
VALID rises, the eighth, or the seventh when PD falls while CLK is high,
because the gated clock then rises as PD falls.

3. Operating conditions
=======================

The converter is specified over the conditions below. The benches run at
the typical, slow (ss, 1.08 V, 0 °C) and fast (ff, 1.32 V, 110 °C) corners,
the shortest block benches also at three crossed corners, and the end
codes of the whole converter at ss, 1.08 V and 110 °C, so the ranges are
covered at their ends rather than in full.

==================================== ====================================
Condition                            Value
==================================== ====================================
Supply VDDA, VDDD                    1.08 to 1.32 V
Temperature                          0 to 110 °C
Sampling rate                        200 MS/s
Full scale                           0.8 V differential
LSB                                  12.5 mV
Input common mode                    0.90 V
IBIAS                                20 µA
VINP, VINN source resistance         50 Ω a side, as in every bench
VREFP, VREFN                         1.10 V and 0.70 V through 50 Ω
==================================== ====================================

Every bench runs at the three corners below. The shortest benches were also
run once at crossed corners, which the README lists with their figures.

====== ========== ========== ============ ============================
Corner Devices    Supply     Temperature  Resistors, capacitors, HBT
====== ========== ========== ============ ============================
tt     typical    1.20 V     27 °C        typical
slow   ss         1.08 V     0 °C         worst case
fast   ff         1.32 V     110 °C       best case
====== ========== ========== ============ ============================

4. Timing
=========

4.1 Conversion
--------------

PHIL rises with CLK and strobes all 21 latches. The track pulse PHIT starts
from the same gated clock 0.03 to 0.1 ns after the strobe, and the new
sample reaches the latch inputs only after the latches have decided. The
input is sampled when PHIT falls. The hold latches keep
their decisions for a full cycle. The encoder takes them on the falling edge
of CLK, registers the Gray position and the coarse count on the next rising
edge, and DOUT on the rising edge after that.

The timing figures are listed below. The latency is taken from the RTL and
the staircase bench, which reads every code half a cycle after the rising
edge at which it is registered.

================================================ =================================================
Figure                                           Value
================================================ =================================================
Input sampled                                    at the end of the track pulse after rising edge k
Strobe that decides it                           rising edge k + 1
DOUT registered                                  rising edge k + 3, two cycles after the strobe
Track pulse at tt, ss and ff                     1.02, 1.51 and 0.77 ns
Hold at tt, ss and ff                            3.98, 3.49 and 4.23 ns
Track pulse start after PHIL at ss               0.10 ns
================================================ =================================================

The track pulse and hold come from the clock_dev bench of the crossed
configuration run at the three locked corners (``signoff sim
signoff/crossed/crossed.toml clock_dev --corner C --samples 0``, commit
80adba9).

4.2 Power-down and wake-up
--------------------------

PD is asynchronous and active high. In power-down CLK may keep running, the
clock generator holds its outputs low, and PD holds the encoder in reset
with DOUT at 0 and VALID low. When PD falls, the bias generator's one-shot
boosts the heavy lines for about 13 ns at tt, and the encoder's release from
reset is retimed to CLK through two flops. VALID rises on the eighth rising
edge of CLK after PD falls, or on the seventh when PD falls while CLK is
high, because the gated clock then rises as PD falls. VALID counts clock
edges and does not wait for the codes, so the codes can still lie more than
1 LSB from their settled value after VALID rises, until the wake time of
section 6.

The wake bench starts every case from the power-down steady state, with
every line at its off rail and every hold node discharged. It drops PD
150 ps before and 150 ps after a rising edge of CLK, at DC inputs of codes 4
and 59, wakes a second time after a 40 ns power-down, and holds the worst
phase of the PD-phase sweep (1.875 ns after an edge, code 59). At ss,
1.08 V, 110 °C, a crossed corner outside CI, the wake_ends bench wakes the
converter at codes 3 and 4, whose settled codes lie 2 LSB low there, with
PD 2.1 ns after a rising edge, and at code 4 with PD 0.35 ns after it, held
to the same 50 ns. The wake time is
the time from PD falling until VALID is high and every later code lies
within 1 LSB of the settled code. Its figures are given in section 6.

5. Power
========

The power at 200 MS/s and the power-down current are listed below. Both
come from the extracted core with the other blocks as schematics and the
encoder as kit-cell transistors. Both figures come from ``signoff run``
on signoff/lepfold.toml at commit 13b534d, in a copy of the tree; the
power deck takes its operating point from a held-source transient.

=================================== ========= ========= ====== ===========
Figure                              Limit     Corner    Value  Status
=================================== ========= ========= ====== ===========
Power at 200 MS/s (power_mw)        14 mW     tt        13.78  met
Power-down current (idd_pd_ua)      5 µA      fast      16.87  not met
=================================== ========= ========= ====== ===========

The power-down current is not met after three recorded attempts, and the
row stays on the pending list as unmet with its best figure. Section 7
breaks it down by block.

6. Results
==========

6.1 Main figures
----------------

The figures below come from ``signoff run`` on signoff/core.toml and
signoff/lepfold.toml at commit 13b534d, in a copy of the tree, whose cells
are those of commit 1cc2cea with the four-fold folder sinks and the
20/0.25 µm preamplifier pair (lepfold design failures, section 1.46), the
VCN diode at 160 µA (section 1.47 of the same) and the ladder amplifier
with its 80 µA tail (section 1.48 of the same).
"Extracted" means fi_core simulated from its drawn layout through the
project's own extraction (capacitance only, fingers merged) with the other
blocks as hand-written netlists, which carry junction areas and estimated
wire loads. "Schematic" means every block from its netlist.

=============================================== ========== ========== ========== ========== =========== ===============
Figure                                          Limit      tt         slow       fast       Source      Status
=============================================== ========== ========== ========== ========== =========== ===============
dnl_max_lsb, core with comparators (core.toml)  0.7 LSB    0.149      0.142      0.237      extracted   met
dnl_max_lsb, converter (lepfold.toml)           0.7 LSB    0.149      0.142      0.237      extracted   met
dnl_max_lsb, 10 mismatch samples at tt          0.7 LSB    0.610      \-         \-         extracted   met on the ten seeds of CI; seeds 1 to 60 not run on these cells
missing_codes                                   0          0          0          0          extracted   met
code_error_max_lsb, staircase                   1 LSB      1          1          1          extracted   met at tt, slow and fast at the levels applied; not met at ss, 1.08 V, 110 °C (2 LSB)
wake_ns                                         50 ns      42.3       42.6       42.6       extracted   met at tt, slow and fast; not met at ss, 1.08 V, 110 °C (57.1 ns, row wake_ends)
phase_margin_deg, worst loop                    45°        48.97      54.56      49.06      schematic   met
encoder bench failures, reset test unknowns     0, 0       0, 0       \-         \-         RTL         met
=============================================== ========== ========== ========== ========== =========== ===============

The ten mismatch samples give 0.389 to 0.610 LSB with no missing code. The sixty
of ``make mismatch-wide`` (outside CI) were not run on these cells; on
commit 95ef7e3 seeds 1 to 30 gave 0.339 to 0.666 LSB, mean 0.501 LSB, with
no missing code. The staircase reads within 1 LSB at tt, slow and fast at
the levels it applies: the code centres, levels near code edges,
+374.0 and −374.0 mV held for three samples next to both ends, and the
levels after the overloads beyond the rails. At ss,
1.08 V and 110 °C, a crossed corner outside CI, the centres of codes 1 to
12 and 51 to 62 read up to 2 LSB off, held and right after jumps of 0.48 V
or more, against the 1 LSB of the function row (lepfold design failures,
sections 1.44 and 1.46). The wake figures include the worst PD phase of
the sweep at slow, which holds code 59 (section 4.2).

6.2 Dynamic performance
-----------------------

The ENOB at a 95 MHz input comes from the model bench. The model takes the
folder transfer curves, the step responses of every fine output, the
comparator offsets and the comparator noise from block simulations at the
same corner, and computes the ENOB over fixed-seed mismatch draws. The noise
comes from .noise and is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. The same bench compares
the model's 63 transition levels with those of the transistors at tt. The
figures below come from ``signoff sim signoff/lepfold.toml model --corner C
--samples 0`` on commit 685cdb5, and the ENOB is the worst of ten
fixed-seed mismatch draws. In the clean-clone run of 3378259, on the cells
of commit 1cc2cea, the worst draw gave 4.95 bit at tt and 4.80 bit at
fast; in the run of commit 13b534d of section 6.1 it gives 4.94 (95ef7e3) bit at tt
and 4.80 bit at fast, and the bench stops at slow on the step deck's
strobes.

=============================================== ========== ========== ========== ========== =========== ===================
Figure                                          Limit      tt         slow       fast       Source      Status
=============================================== ========== ========== ========== ========== =========== ===================
enob_95mhz_bits, worst of ten draws             ≥ 5.2 bits 4.98       4.90       4.53       model       not met
enob_95mhz_bits, stretch                        ≥ 5.5 bits 4.98       4.90       4.53       model       not met
enob_95mhz_bits, no mismatch                               5.61       5.26       5.54       model       for reference
transition_error_lsb, against transistors       ≤ 0.25 LSB 0.098      0.131      0.119      model       met at tt
=============================================== ========== ========== ========== ========== =========== ===================

6.3 Encoder flow
----------------

The encoder goes through the kit's stock OpenROAD flow at 200 MHz, with the
slow and fast corners and a 5 % derate. Its figures, from ``signoff sim
signoff/lepfold.toml flow`` on commit 7bbe0fb, are listed below. The
routing count covers both corners at once.

=============================================== ========== ========== ========== ===================
Figure                                          Limit      slow       fast       Status
=============================================== ========== ========== ========== ===================
route_violations                                0          0                     met
setup_slack_ns                                  ≥ 0 ns     0.887      1.018      met
hold_slack_ns                                   ≥ 0 ns     0.285      0.122      met
=============================================== ========== ========== ========== ===================

6.4 Curves
----------

The curves below come from the run folders that ``signoff run
signoff/lepfold.toml`` wrote in the CI run (``.ci/run``) of commit 0a82831,
except the staircase, whose runs are described below its figure.
Each is made by scripts/datasheet_plots.py (``make plots RUN=FOLDER``),
which reads the spec folder of such a run and fails, plot by plot, on any
input that is missing or does not parse.

.. figure:: dnl_inl.png

   DNL and INL against code at tt, extracted core with its comparators, from
   the dnl bench's DC sweep and its own latch offsets (dnl/tt of the run
   of 0a82831). The largest DNL is 0.144 LSB and the largest INL 0.345 LSB,
   both against the ideal transition levels.

.. figure:: transfer.png

   Codes of the staircase at tt against the differential input, with the
   error against the ideal code below, whole converter with the extracted
   core and the encoder RTL. The largest error inside full scale is 1 LSB,
   and every step beyond full scale reads 0 or 63.

In the CI run of 0a82831 the staircase bench at tt did not finish within
its 30 minutes on the loaded machine and gave no figure. Its four runs of
21 steps were therefore made one after another, outside signoff, with the
staircase deck (unchanged since 0a82831) and the corner header and netlist
that the CI run wrote for them (staircase/tt). The staircase at slow and fast was not
run again.

.. figure:: wake.png

   Wake-up at slow from the power-down steady state at a DC input of code
   59, PD falling 150 ps before a rising edge of CLK. The shaded span is
   power-down, the dotted line marks the wake time of 47.6 ns, and the lower
   plot shows four bias lines. This is the worst case at slow
   (wake/slow/hi_before of the run of 0a82831).

The ENOB against input frequency will be plotted from the model bench's
output (``enob_sweep.txt`` in the model's run folder at slow, input
frequency in Hz and ENOB in bits on each line). The model bench does not
yet write it, so that plot is not made.

7. Power-down behaviour
=======================

The state of each block in power-down is listed below.

=================== ==================================================================
Block               In power-down
=================== ==================================================================
bias_gen            IBIAS opened, PMOS lines at VDDA, NMOS lines at VSSA
ref_ladder          amplifier off, VBS at VDDA, so the ladder current is off
sample_hold         track pulse low, hold node held at VSSA, follower sink off
fi_core             tails, sinks and mirrors off through their lines
fine_comparator     load switches open, shunt devices off, outputs at VDDA
coarse_comparator   load switches open, outputs at VDDA
latch               strobe low, so the tail is off
clock_gen           CLK gated at the first stage, outputs low
lepfold_encoder     powered and held in reset by PD
=================== ==================================================================

The pd bench measures every pin that the converter draws from (VDDA, VDDD,
VREFP, VREFN and IBIAS) at the fast corner, with CLK running and IBIAS fed
from a PMOS mirror with its own compliance. Each hold node starts at a
full-scale input, the worst case after a long power-down at 110 °C. The
pd_split bench is the same deck with a meter in each block's supply, and its
figures on commit f8d7f02 are listed below
(``signoff sim signoff/lepfold.toml pd_split --corner fast``).

================================== ====== ==========
Block                              Supply Current
================================== ====== ==========
fi_core                            VDDA   5.29 µA
bias_gen                           VDDA   3.81 µA
latches (21)                       VDDA   1.20 µA
sample-and-holds (4)               VDDA   0.20 µA
fine comparators (16)              VDDA   0.36 µA
coarse and range comparators (5)   VDDA   3.03 µA
ref_ladder                         VDDA   0.67 µA
encoder                            VDDD   2.73 µA
clock_gen                          VDDD   0.34 µA
references and IBIAS                      0.17 µA
total, idd_pd_ua                          17.80 µA
================================== ====== ==========

The encoder's kit cells and the clock generator alone take 3.07 µA of
VDDD, and the 40 quad-cell tails of fi_core leak into folder sinks that
are held off only by a grounded VBNS. The attempts and the leakage of single
devices are recorded in lepfold design failures, section 1.34.

8. Layout of the core
=====================

fi_core is the drawn block. A klayout.db script places each quad cell as a
common-centroid array with dummies and the mirror units with their
degeneration resistors as interdigitated rows with dummies, and it routes
every fine output with the same track length. The core measures
232.6 µm × 457.8 µm. The clean-clone run of 0466c2a found no DRC error and
an LVS match, and caught the planted layout fault; so did the clean-clone
run of 3378259 on the cells of commit 1cc2cea, with the four-fold folder
sinks in the same outline. The extraction that the benches simulate holds
266 transistors and 202 resistor strips with 6.45 pF of wiring.

.. figure:: fi_core.png

   Drawn fi_core, made by scripts/fi_core_picture.py (``make
   layout-picture``) from the GDS that scripts/fi_core_layout.py writes.
