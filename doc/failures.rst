========================================
lepfold design failures
========================================

Each failure met while designing is listed with its cause and its fix. A
failure without a fix is still open and is named on the pending list where
it costs a figure of the specification.

1. Circuits
===========

1.1 Folder end crossings moved inwards
--------------------------------------
Cause: with each pair comparing one input side with a ladder tap, the cells
of one folder were only 83 mV apart at the gates, and a pair's transfer is
not flat at that distance. The neighbour of an end cell left about 15 % of a
cell current at the crossing, which moved it by about 2.5 LSB.

Fix: each pair now compares VSP with VSN raised by a resistive string (or
VSN with VSP raised), so it sees the whole differential signal. The strings
carry eight ladder currents copied from a matched ladder in ref_ladder, so
the shifts stay a fixed fraction of the reference span. End crossings moved
by 0.5 LSB at most at tt in the folders bench; the fast corner still shows
about 1 LSB and is open.

1.2 PMOS pairs were not in weak inversion
-----------------------------------------
Cause: a pair device of 5 um2 at L = 0.5 um and 25 uA has gm/Id of about 10
in this kit, not the 20 that the plan assumed, so the folds were soft.

Fix: W = 40 um, L = 0.13 um in four fingers (5.2 um2) gives gm/Id of 22 at
tt, 26 at slow and 18 at fast (device_chart bench).

1.3 Wide single-finger devices
------------------------------
Cause: a single finger wider than about 20 um comes out of the kit's models
with a higher threshold. A 40 um PMOS in one finger needed 0.61 V against
0.43 V in four fingers at the same current.

Fix: every finger is kept at 10 um or less, clock_gen's output stage and the
comparator shunt device included.

1.4 Mirror input current set by two unrelated lines
---------------------------------------------------
Cause: the mirror input current is the small difference between a 320 uA
sink and five 50 uA tail halves. With the sink biased from VBP and the tails
from VBPT, the mirror current came out at 43 uA instead of 70 uA.

Fix: the sink bias copies five tails through a replica on VBPT and adds the
mirror current on top.

1.5 Sample-and-hold sink below saturation at the low end
--------------------------------------------------------
Cause: the VBN mirror unit has a Vdsat of 0.17 to 0.23 V, while the lowest
follower output at the slow corner is 0.145 V. Not fixed: the sink runs in
the triode region there, and the replicas share the error only at the ends.

1.6 Follower sink current
-------------------------
Cause: the level-shift strings return 0.25 mA into each follower output, so
a 0.5 mA sink left the followers at half current.

Fix: 75 units (0.75 mA) in each sample-and-hold sink, the replicas included.

1.7 Bootstrap bottom plate grounded too early
---------------------------------------------
Cause: driving the plate from PHITB shorted VIN through the lift device at
the sampling edge.

Fix: the plate is driven from PHIT through a local inverter, and the gate
pull-down was widened to 6 um.

1.8 VBN pulled down at wake-up
------------------------------
Cause: with the power-down switch at the sink source, the source rose about
0.45 V in power-down and pulled VBN through the sink's Cgs when it fell.

Fix: the switch sits at the sink drain. A smaller kick remains, and the
output needs 6 to 7 track pulses to come within 0.5 mV after power-down.

1.9 Power-down leakage at the fast corner
-----------------------------------------
Cause: about 0.4 uA a sample-and-hold flows through the off sink switch at
110 C. Not fixed.

1.10 Latch decided the same way for small inputs
------------------------------------------------
Cause: a NOR hold latch loaded the StrongARM nodes unequally, depending on
its own state, which acted as an offset with memory.

Fix: a buffer inverter on each StrongARM node drives a NAND hold latch.

1.11 Latch too slow at the slow corner
--------------------------------------
Cause: at 1.08 V and 0 C the cross-coupled pair regenerated in 1.08 ns for
0.5 mV.

Fix: a wider input pair and tail and a stronger clock inverter give 1.00 ns,
at about 34 uA a latch.

1.12 Fine comparator clips above 100 uA a side
----------------------------------------------
Cause: the 4 kohm transresistance output must stay below the regulated
input node. Not fixed: the front end is linear only within about 3 LSB of
its crossing, which is where it decides.

1.13 Keep-alive branches shorted by their main diodes
-----------------------------------------------------
Cause: the main diodes of VBNS, VCN and VCP stayed on their lines in
power-down, so the 1/16 keep-alive current ran into a full-size diode and
the lines fell by 0.2 to 0.3 V. Waking then took over 80 ns.

Fix: each main diode has its own switch, opened in power-down.

1.14 VBS slewed back from VDDA at wake-up
-----------------------------------------
Cause: VBS was pulled to VDDA in power-down, and the ladder amplifier's
10 uA took about 100 ns to bring 3 pF of string and add-back gates back.

Fix: in power-down the amplifier is cut off the line and a 1/16 diode holds
VBS within 40 mV of its operating voltage. Its switch is an NMOS, because a
PMOS switch could not pass the 0.45 V line.

1.15 Folder sinks dragged VBNS in power-down
--------------------------------------------
Cause: with the power-down switch at the sink source, the source floated
up and pulled VBNS to VDDA through the sinks' Cgs.

Fix: the switch sits at the sink drain.

1.16 Bias lines move in power-down through the devices they feed
----------------------------------------------------------------
Cause: with the branches open, tail drains and folded nodes float towards
VDDA, and their gate leakage and capacitance move VBPT by about 100 mV and
VCN by 0.2 V against keep-alive currents of 0.6 uA. VBN, which feeds the
sample-and-hold sinks, is kicked by 50 mV at wake-up and recovers with a
30 ns time constant (7.8 pF of sink gates on a 20 uA diode). Not fixed:
the wake row is met (42.6 ns at tt), but the ladder taps are still 10 to
20 mV from their final values when VALID rises, which the wake bench prints
as tap_error.

1.17 Resistor bodies on VDDA
----------------------------
Cause: the degeneration resistors of the PMOS mirrors and sources had their
third terminal on VDDA. An rppd body lies on the substrate, and the model
warned that its limits were exceeded.

Fix: every rppd body is on VSSA.

1.18 Folder sinks at the edge of triode at ss
---------------------------------------------
Cause: 320 uA in a 40/0.5 um sink with 0.1 V of degeneration left about
-77 mV of Vds - Vdsat at ss, 1.08 V, 0 C.

Fix: an 80/0.5 um sink with 50 mV of degeneration, -19 to -30 mV. Not
fully fixed: the folded node is held near 0.28 V by the cascode headroom
above it.

1.19 Bootstrapped switch stops at the slow corner
-------------------------------------------------
Cause: at ss, 1.08 V, 0 C the switch gate reaches 1.64 V in the first three
track pulses and only about 0.1 V after that. The start device pulls the
transfer device's gate towards the bottom plate while the hold-off device
still holds it at the top plate, and the bottom plate is no longer grounded
by then, so the transfer device never turns fully on. The held samples stop
following the input and the staircase reads codes 31 and 32 throughout. Not
fixed: the function row is on the pending list for the slow corner.

1.20 Ladder amplifier drained the VBS pull-up in power-down
-----------------------------------------------------------
Cause: with the replica followers off, VRP and the ladder copy's end fall to
VSSA, which turns the amplifier's PMOS pair on. The pull-up on VBS then
drained through the pair into the NMOS mirror diode, 207 uA at the fast
corner.

Fix: a switch opens the pair's output from VBS in power-down, and a clamp
holds the mirror off.

1.21 Feed line copies with other finger widths
-----------------------------------------------
Cause: the private feed line VBF had a diode of 8 um fingers and copies of
2 um fingers, so the NMOS lines it feeds came out 30 to 120 mV off their
replicas.

Fix: every copy of a diode has the diode's finger width.

1.22 Boost tail bias too slow
-----------------------------
Cause: the tail bias of the line buffers came from 20 uA diodes on about
1 pF of tail gates, so the buffers reached full current only 10 to 25 ns
after PD fell.

Fix: the bias diodes run at 160 uA.

1.23 Offset of the line buffers
-------------------------------
Cause: the class-A output devices of a buffer (L = 0.25 um) sit at other
drain voltages than the diodes they copy, so at balance they leave a net
current on the line. VBPT ends its boost about 25 mV below its replica at
every corner (loop gain about 10). Longer mirror devices brought it to
16 mV only, at the cost of their poles. Not fixed: the main diodes were made
four times stronger (twice for VBP and VBNH), so the lines relax to their
own diodes after the boost, and VBPT, which relaxes with about 40 ns, is a
common scale of every tail and of the folder-sink replicas.

1.24 Line kicks at the end of the boost
---------------------------------------
Cause: cutting the buffer tails and clamping the output gates at once left
one output device on for a few hundred ps longer than the other, which
kicked VCP by 40 mV and the ladder's VBS by 30 mV.

Fix: the tail bias diodes discharge their own gates when BOOST ends, so the
buffers fade out, and the output gates are clamped only once RAMP passes
about 0.75 VDDA. The ladder amplifier keeps a tail of 80 uA after the boost.

1.25 Power-down leakage with every line at its off rail
-------------------------------------------------------
Cause: at ff, 1.32 V, 110 C the off devices still leak. Measured from the
power-down operating point with one meter for each block: bias_gen
10.5 uA (the buffers' class-A output devices, with the whole supply across
them), fi_core 3.3 uA, the 21 latches 3.0 uA, the four sample-and-holds
1.9 uA, ref_ladder 0.2 uA, the rest under 0.1 uA, and VDDD 3.1 uA, mostly
the encoder's kit cells (the clock generator alone 0.52 uA).

Fix, in part: a series switch stacks each leaking buffer output device
(bias_gen 4.0 uA), and the strobe, track and encoder clock drivers have
0.18 um channels (clock generator 0.33 uA). Not fixed: the blocks outside
the bias generator alone leak more than the 5 uA limit.

1.26 Hold-off device fought the start device
--------------------------------------------
Cause: the PMOS that holds the transfer device's gate at the top plate in
hold was switched by GATE alone, so it stayed on at the start of track while
the start device pulled the same node towards the released bottom plate.
The two fought and the bootstrap capacitor discharged through them, which
is the stop of 1.19.

Fix: a second PMOS in series, switched by PHIT, opens the hold-off path as
track starts. The sample_hold bench shows a boost of at least 0.75 V at the
end of every one of 27 track pulses at ss, 1.08 V, 0 C, rail-to-rail steps
included.

1.27 Mirror input and folded cascode in triode at ss
----------------------------------------------------
Cause: a 4/0.25 um mirror unit needed 0.78 V of Vsg at 100 uA at ss,
1.08 V, 0 C, so the mirror input fell to 0.21 V and pulled the folded
cascode and its sink into the triode region (sink -25 mV, cascode -170 mV).
The low gm of the input device in triode also made the mirror gate the
slowest node of the signal path.

Fix: 8/0.13 um mirror units (same gate area) and a 20/0.18 um folded
cascode. The folder sinks keep 64 mV at slow. Not fully fixed: at 100 uA
the folded cascodes are still 58 mV and the mirror input devices 59 mV into
triode, because VCP leaves too little Vds on the mirror units at ss.

1.28 End crossings moved inwards
--------------------------------
Cause: an end cell has a neighbour on one side only, and its crossing moved
inwards by 0.6 LSB at tt, 0.7 to 1.0 LSB at fast and 1.1 to 1.3 LSB at slow.

Fix: the fifth unit of each level-shift string is 0.23 unit longer, which
moves the cells within 16 LSB of either end outwards by about 1 LSB, and
the last unit is 0.08 unit shorter, which moves the outermost cells back
by 0.3 LSB. The folders bench puts every end crossing within 0.41 LSB at tt,
slow and fast.

1.29 Step residual at the strobe
--------------------------------
Cause: after a full-scale step the latch inputs still lagged at the strobe,
by up to 2.08 LSB at ss, 1.08 V, 0 C on the schematic core (step bench,
commit 9596805). On the extracted core with the preamplifier of 1.31 the
residual was 3.02, 6.65 and 2.34 LSB at tt, slow and fast (`signoff sim
signoff/lepfold.toml step --corner C --samples 0`, commit 0bcf1d3). At ss
the track pulse started 0.34 ns after PHIL and lasted 2.0 ns. In the step
deck cut to its first two targets, on the schematic core at ss, the
currents into the fine comparators came within 0.2 to 0.5 LSB of their
settled values by the strobe, the front-end outputs within 1.0 to 1.7 LSB
and the latch inputs only within 1.4 to 3.5 LSB. The 16/0.5 um preamplifier
pair loaded each 4 kohm front-end output with about 50 fF, which made the
comparator the slowest part of the chain. VCN and VCP are kicked by up to
28 mV through the cascode gates, but 2 pF and 1 pF of decoupling on them
moved no residual by more than 0.05 LSB, so they were left as they are.

Tried, on a branch that is not merged (commits a93661c and 3870ca6): the
track pulse starts from GCLK, 0.1 ns after PHIL at ss instead of 0.34 ns,
and lasts 1.3 ns at ss and 0.64 ns at ff. The new sample moves a latch input
by 20 mV only 1.4 ns after PHIL at ss, after the 1.0 ns that a latch needs
to decide. The preamplifier pair is 10/0.25 um at 70 uA with 6.4 kohm loads,
which gives a gain of 2.4 at ss with a third of the gate area. In the cut
deck these two changes took the worst residual at ss from 3.5 to between 0.6
and 0.8 LSB on the schematic core, the shorter tracks giving the smaller
figures.

With these changes the step bench gives 0.39, 2.59 and 0.83 LSB at tt, slow
and fast on the extracted core (commit 3870ca6). Part of the gain comes from
the shorter track. The follower output is still settling into the
level-shift strings when the track ends, and its gate-source capacitance
carries 5 to 7 mV of that into the hold nodes at ss, which overshoots and
offsets part of the lag of the core and the comparators. At ff the chain
lags little, so the same overshoot is the whole residual there (0.83 LSB, up
steps high and down steps low). The track pulse comes from an rppd-MIM ramp
whose length halves from ss to ff, so it can not be shorter at ss and longer
at ff, and at ff it already leaves 1.15 mV at the hold node (sample_hold
bench, 0.52 mV before). A 0.6 pF hold capacitor made the residual larger.
What remains at ss is the core's own settling, with a time constant of about
0.55 ns on the schematic core and more with the extracted wiring, so 0.1 LSB
needs a faster core, with I_T as the lever. The comparator's share of the
offsets rises from about 0.06 to 0.08 LSB a transition by area scaling (pair
1.4 mV sigma, latch 4.85 mV over a gain of 2.4). The ten mismatch samples of
the dnl bench were not run again.

Not fixed: the trial raised the power to 13.96 mW at tt (power bench,
commit 3870ca6), mostly the preamplifiers' 70 uA tails, and the VBNH
diode of 1.33 adds 0.14 mW more, which is over the 14 mW limit. The
converter therefore keeps the timing and preamplifier of 0bcf1d3, whose
residual is 3.02, 6.65 and 2.34 LSB on the extracted core. Three attempts
are recorded here (mirror units and cascodes in 1.27, track timing and
preamplifier above, decoupling of VCN and VCP), and the function row reads
3 LSB at slow with them (staircase bench, commit b302a40).

1.30 Follower sinks in triode at ss
-----------------------------------
Cause: at ss, 1.08 V, 0 C the stack from VDDA to ground at the ends of the
range is the tail (Vdsat 0.126 V), the pair (Vsg 0.49 V), the follower swing
between the highest pair gate and the lowest output (0.316 V) and the
follower sink. That leaves 0.12 V for the sink, whose Vdsat at the density
of the VBN diode was 0.17 V. Even a sink of 16 times lower density stops at
a Vdsat of about 0.10 V in this kit. With the tails at 31 mV, the sum of
the tail and sink margins must rise by 75 mV to give 30 mV to both, and the
widest sink gains only 69 mV of it.

Tried, on the same unmerged branch as 1.29: sinks at half density (300/1
um), with the VBNH diode and its replica scaled to match. The op_slow bench
(`signoff sim signoff/lepfold.toml op_slow --corner slow --schematic`) gives
the margins below at an input of −0.4 V. The first row is commit 0bcf1d3 and
the last (built) commit 3870ca6, the others trial sizes on the working tree
of 0bcf1d3. A shorter sink reaches further only because its output
resistance lowers the follower's gain, which shrinks the signal at the pairs
against the same offsets.

============  ==========================  ===========  ===========
Sink, W/L     Follower swing at ±0.35 V   Tail margin  Sink margin
============  ==========================  ===========  ===========
150/1 um      0.280 V                     31.1 mV      −45.8 mV
420/0.7 um    0.270 V                     40.9 mV      −1.5 mV
600/0.5 um    0.262 V                     46.1 mV      12.5 mV
750/0.35 um   0.254 V                     48.9 mV      22.9 mV
300/1 um      0.277 V                     36.2 mV      −21.4 mV
============  ==========================  ===========  ===========

Not fixed: the converter keeps the 150/1 um sinks, 45.8 mV into triode at
slow, because the half-density sinks double the gate load of VBNH, which
sets the wake time at slow (1.33). With them the sinks were 21.4 mV into
triode. The 750/0.35
um sink with the follower output raised by about 10 mV would give 30 mV to
both, at 9 % less swing. That trade was not made, because the worst of the
ten mismatch samples is already at 0.66 LSB against 0.7. Forward well bias
of the quad-cell pairs, which needs a well node apart from the tails in
fi_core, remains the fix that costs no signal.

1.31 Latch offset dominated DNL under mismatch
----------------------------------------------
Cause: the StrongARM's offset found by the dnl bench's own bisection is
4.85 mV sigma at tt, and the fine comparator front end gives 33 mV per LSB,
so each transition carried 0.147 LSB from its latch alone, more than the
core's share (DNL sigma 0.176 LSB). Doubling the input pair's width or
length, or every other device group of the latch, cut it by a quarter at
most, because short-channel mismatch in this kit falls more slowly than
1/sqrt(WL).

Fix: a PMOS preamplifier of gain 2.5 (16/0.5 um pair, 50 uA tail, 9 kohm
loads) between the front end and the latch, so the latch's share falls to
0.057 LSB. Its own pair adds 0.8 mV sigma at the front-end output. The
latch common mode moves from 0.28 to 0.22 V, which speeds the PMOS-input
latch.

1.32 Fine comparator input level at ff with high-ohmic resistors
----------------------------------------------------------------
Cause: the input level of the fine comparator is set by 10 uA through an
rppd reference, so that it tracks the load resistors. At ff, 1.32 V,
110 C with res wcs (crossed corner fast_rc_slow) it rises to 0.57 V, above
the 0.35 to 0.55 V window that the loop bench checked before it opened the
loop, so the bench gave no phase margin there. The window's upper end had
no physical reason.

Fix: the loop bench bounds the input from above by what it costs the
mirror, at least 0.15 V of Vsd on the mirror stand-in's cascode, and prints
the input level and that Vsd. At fast_rc_slow the input sits at 0.570 V
with 0.442 V on the cascode, and the worst loop has 57.7 degrees of phase
margin (52.3 at slow_rc_fast, 56.1 at fast_low).

1.33 Codes still moving when VALID rose at ss
---------------------------------------------
Cause: at ss, 1.08 V, 0 C, the wake case at code 59 read 63, 62 and 60 in
its first codes with VALID high, and the second wake after a 40 ns
power-down took 52.3 ns. The VBNH line (300 follower sink units on a diode
of four units at 40 uA) came out of the boost 16 mV low and relaxed with
about 13 ns, and VRP and the follower outputs moved with it. The bench
also took the last code of a run that ended 48 ns after PD fell as the
settled one, which at slow was one code off at code 4.

Fix: the VBNH diode has 16 units at 160 uA, so the line is within 1 mV of
its final value 40 ns after PD falls. Each wake case runs 75 or 80 ns past
PD falling, and its last three codes must agree before the last is taken
as settled. `signoff sim signoff/lepfold.toml wake --corner slow` on commit
b302a40 gives 42.3 to 42.6 ns for PD falling before an
edge and 47.3 ns for PD falling 150 ps after one, the second wake included.
Stronger diodes for VBPT (4x) or for VCN and VCP (2x and 4x) were tried in
the code-59 case and moved no code earlier, because at 45 ns the code is
still 3 LSB high with the folder and mirror cascode lines 20 to 30 mV off.

1.34 Power-down leakage, third attempt
--------------------------------------
Cause: after 1.9 and 1.25 the power-down current was still 23.96 uA at ff,
1.32 V, 110 C. A meter in each block's supply (pd_split bench at fast,
commit 6fe12fc with the cells of 0bcf1d3) shows that fi_core drew 10.9 uA,
not the 3.3 uA of 1.25. Most of it left through the mirror outputs into the
fine comparator inputs, which the load resistors and the common-gate devices
held near ground. The other blocks drew 4.0 uA (bias_gen), 3.0 uA (latches),
2.2 uA (sample-and-holds), 0.2 uA (ladder) and 3.1 uA of VDDD (encoder 2.7
uA). In this kit a short NMOS leaks least and a long PMOS leaks least (4.4
nA/um at 0.13 um against 30 nA/um at 0.5 um for NMOS, 9.5 against 0.9 nA/um
for PMOS, leakage bench at fast), so a longer channel helps only on PMOS.

Fix, in part: the fine comparator's input load is switched at its low end
and DRIVE is held at OUT instead of VSSA, so in power-down the input floats
up to about 1.3 V and the mirror outputs see no drain voltage. The
preamplifier and coarse comparator loads are switched and pulled up at their
low ends, so the latch inputs rest at VDDA and each latch's input pair
stacks on its tail. Each switch's resistance is taken out of its load
resistor, so gain and common mode are unchanged at tt. In bias_gen the IBIAS
diodes and every NMOS on VBI share one source switch, which floats above the
grounded gates in power-down, the PMOS line buffers' mirror device moves
onto the foot switch, and three off PMOS of the power-down and boost logic
get 0.18 um channels. The current falls to 12.78 uA (pd and pd_split benches
at fast, commit 6fe12fc), of which fi_core draws 3.9 uA, the
sample-and-holds 2.2 uA, bias_gen 1.6 uA, the latches 1.2 uA and VDDD 3.07
uA. On the same cells the wake time (37.6 ns at tt), the loop margins (53.6
to 56.4 degrees at tt, slow and fast) and the DNL at tt (0.144 LSB) are
unchanged.

Not fixed: three shares lie outside the cells that can change and add up to
more than the 5 uA limit. The encoder's kit cells take 2.7 uA and the clock
generator 0.34 uA of VDDD. In fi_core the 40 quad-cell tails (3,200 um of
0.5 um PMOS, up to 2.9 uA) and the mirror inputs leak into folder sinks held
off only by a grounded VBNS. Each follower has its gate on the discharged
hold node and its source on a 150 um sink, so its 18 um of 0.3 um NMOS leaks
about 0.55 uA. Best figure with the hold nodes at 0 V: 12.78 uA.

The pd bench started the hold nodes at 0 V. After a long power-down at
110 C the open switches leak them towards the inputs and the followers turn
on against their off sinks. Started at a full-scale input instead, the
bench read 23.3 uA (commit 5323269). A 0.5/0.13 um NMOS on each hold node,
switched by PDA, now holds it at VSSA in power-down, and the pd bench starts
the hold nodes at the full-scale input, the worst case. It reads 17.8 uA
(pd and pd_split benches at fast, commit f8d7f02): fi_core 5.3 uA, bias_gen
3.8 uA, the coarse comparators 3.0 uA, the latches 1.2 uA, the ladder 0.7
uA, the sample-and-holds 0.2 uA and VDDD 3.1 uA. The larger shares of
fi_core, bias_gen and the coarse comparators than in the run with the hold
nodes at 0 V were not traced further.

1.35 Step residual at the strobe, fourth attempt
------------------------------------------------
Cause: the lag of 1.29 after a full-scale step, which put the staircase's
codes after a large jump 3 LSB towards the previous sample at slow. The
trial of 1.29 cut it, but its 70 uA preamplifier tails took the power over
14 mW.

Tried, on branch settle2 (commits 67b00e9 to e001c8a, whose cell and
bench changes are undone where this note was added): the track pulse starts from GCLK, as in that trial, and the preamplifier has
its 10/0.25 um pair, but on the present 50 uA tail and 8.8 kohm loads, so
the latch common mode stays at 0.22 V. At 25 uA the small pair is nearer
weak inversion and keeps its gain. A DC sweep of the preamplifier alone at
an input level of 0.3 V, in an ngspice deck outside the benches, gives
2.62, 2.94 and 2.15 at tt, ss and ff, against 2.54, 2.86 and 2.06 for the
16/0.5 um pair, so a 0.3 um length (2.49, 2.79 and 2.05) was not needed.

With the trial's ramp resistor (rppd 0.5/7.5 um) the track pulse lasts
1.3 ns at ss and 0.61 ns at ff, and the function row is met at every
corner. At ff, however, the held level then ends 3.99 mV off its replica
in the sample_hold bench, against 0.51 mV with the clock generator of
commit 373975f and the 1.2 mV that the trial kept to. The follower output
is still moving when the switch opens, and its gate-source capacitance
carries that into the hold node. With 10, 11.5, 12 and 13 um of ramp
resistor the error at ff is 1.68, 0.89, 0.70 and 0.41 mV (ngspice on a copy
of the 7.5 um run's sample_hold deck with only the resistor changed).
With 12 um the pulse lasts 1.65 ns at ss and 0.85 ns at ff (commit
078478d).

The figures below come from `signoff sim signoff/lepfold.toml BENCH
--corner C --samples 0` (with `-j 4` for staircase and wake) on the commit
named in each row, with fi_core extracted. The step and staircase benches
needed the operating-point settings of 2.24. The loop and dnl benches hold
no clock generator, so their figures stand for both ramp resistors. The
power bench ran with the 7.5 um resistor only.

==========================================  =======  =======  =======  =================
Figure                                      tt       slow     fast     Commit
==========================================  =======  =======  =======  =================
staircase code_error_max_lsb, 7.5 um        1        1        1        269ff48
step_residual_max_lsb, 7.5 um               0.61     3.43     0.73     269ff48, 5191a25
sample_hold step_error_max_mv, 7.5 um                         3.99     269ff48
power power_mw, 7.5 um                      13.569                     67b00e9
loop phase_margin_deg                                54.4              269ff48
dnl dnl_max_lsb                             0.149                      269ff48
staircase code_error_max_lsb, 12 um         1        1                 e001c8a
step_residual_max_lsb, 12 um                         3.70              e001c8a
sample_hold step_error_max_mv, 12 um                          0.70     e001c8a
wake wake_ns, 12 um                                  none              e001c8a
==========================================  =======  =======  =======  =================

The step figure at slow with 7.5 um comes from commit 5191a25, the others
of that row from 269ff48. With 12 um the staircase at fast, the step bench
at tt and fast, the sample_hold bench at tt and slow and the power bench
were not run.

Not fixed: with the 12 um resistor the wake bench at slow gave no figure.
The case at code 4 with PD falling after an edge read 4 from 47 ns on but 3
at its last strobe, 77 ns after PD fell, so its last three codes disagreed.
The code-59 cases read 59 from 47 ns on and 60 from 68 and 72 ns, and the
case at code 4 with PD falling before an edge gave 42.6 ns. The codes near
both ends thus still drift outwards 70 ns after the wake, against 47.6 ns
for the wake row in the clean-clone run of 298ce50. The wake bench was not
run with the 7.5 um resistor, so the cause (the shorter track, the smaller
pair, or both) is not known. A row that had a figure lost it, so the
converter keeps the cells and benches of 373975f, and the function row
still reads 3 LSB at slow.

1.36 Quarter-scale replicas held below the signal path
------------------------------------------------------
Cause: with every device of a reference replica at a quarter of the signal
path's width (commit 3a7dcd2), the replicas held 2.47 mV (VRP) and 1.28 mV
(VRN) below the signal side at the same input at slow, 1.94 and 0.61 mV at
tt, and -0.53 and +0.57 mV at fast (sample_hold bench of commit 41ccfa5 on
the cell of 3a7dcd2). Two effects add. A replica device of one narrow
finger is not a quarter of a wider finger, because threshold and junctions
depend on finger width: at ss, four fingers of 0.5 um carry 27 % less than
one finger of 2 um in an op of the kit model. And as the switch opens, the
bootstrap pulls the bottom plate of its capacitor from the input through
XMLIFT while the switch channel pushes charge into it, so the input of the
signal path, four times a replica's current through the same 50 ohm, dips
by 11 mV at ss against 2.4 mV at a replica. The devices held at 0.15 um
(a quarter would be 0.125 um) and the perimeter of the smaller MIM
capacitors moved the difference by less than 0.01 and 0.2 mV.

Tried, in ngspice decks outside the benches with a signal side and a
replica at the same DC input and resistive loads: every signal device in
four fingers of the replica's width (ng=4) left the replica 4.7 mV below
at slow, because the kit's junctions do not scale with ng as with separate
devices (4.0 fF at the source of one four-finger device against 4.9 fF for
four single fingers). Four separate copies of the replica as the signal
path matched exactly with 200 ohm in front of the replica, but gave +0.7
and +1.1 mV at slow and +3.7 and +4.9 mV at fast with 50 ohm. With the
bootstrap fed from the ideal source, the switch charge alone still gave
1.5 and 1.9 mV at fast.

Fix (commit b89c20f): every device of the sample-and-hold is drawn as
slices of one size, m=4 in the signal path and m=1 in a replica, and the
kit's mismatch takes the area of all four. A replica's input passes 158 ohm
of rppd, so that with the 50 ohm of a reference it sees four times the
50 ohm and the 2 ohm strap that drive the signal path (2.30). The switch
slice is 3.5 um (14 um in all, against 10 um in two fingers before),
because at 2.5 um the narrow fingers acquired more slowly (full-scale step
error 2.98 mV at tt and 11.5 mV at fast against 2.58 and 10.2 mV with the
old cell, recovery from a rail included). The sample_hold bench on commit
cc4aaf3 (`signoff sim signoff/lepfold.toml sample_hold --corner C
--samples 0`) gives:

==========================================  =======  =======  =======
Figure                                      tt       slow     fast
==========================================  =======  =======  =======
replica_offset_max_mv, hold nodes           0.175    0.179    0.241
output_offset_max_mv, follower outputs      0.546    0.481    0.980
step_error_max_mv, full-scale steps         2.375    0.937    5.637
step_error_mv_p_from_rail                   -2.073   0.098    -10.068
boost_min_v                                 0.900    0.828    0.927
follower_current_ua_signal_p_high           755.9    655.5    843.7
follower_current_ua_signal_p_low            577.9    466.9    668.2
follower_current_ua_replica_p               188.4    163.4    209.8
follower_current_ua_replica_n               144.0    116.1    167.0
==========================================  =======  =======  =======

The old cell in the same bench gave full-scale step errors, recovery from
a rail included, of 2.58, 0.89 and 10.24 mV, against 2.38, 0.94 and 10.07
mV with the new one. With a reference of 0 ohm instead of 50 ohm the
replicas hold 0.44 to 0.64 mV above the signal path at tt and 1.14 to 1.52
mV at fast (deck outside the benches, 150 ohm and 2.5 um slices), so the
match holds only for a reference source near 50 ohm.

1.37 Acquisition after full-scale steps at fast
-----------------------------------------------
Cause: the held level after a full-scale step overshoots its settled value
by 4.2 mV on a rising side and 5.6 mV on a falling side at fast, against
the 2 mV of the hold rule, and by 2.4 mV at tt (sample_hold bench, commit
cc4aaf3). A side that falls from VDDA to 0.7 V holds 10.1 mV low at fast.
The follower output is still moving into its load when the 0.6 ns track
pulse ends, and its gate-source capacitance carries that into the hold
node, as in 1.35. The figures are larger than those of the earlier bench
(3.99 mV at fast on commit 269ff48) because the bench now loads the
followers with the level-shift strings as current sources, the five coarse
and range comparators and the wires of the top, and compares each side with
itself rather than with a replica.

Not fixed. The figure rests on 0.4 pF for the folder gates on each
follower output, which the extracted core was not used to check.

1.38 Ladder taps at the strobe
------------------------------
Cause: at each strobe the ladder taps are still off their settled values by
up to 5.9 mV (T8) at tt, 5.8 mV at slow and 6.4 mV at fast, and VRP and VRN
by up to 2.0, 2.2 and 2.4 mV, over full-scale steps at both ends of the
range. While the input sits at a rail the taps are up to 10.8, 9.2 and 14.7
mV off (sample_hold bench, commit cc4aaf3). The latch reset at the fall of
PHIL pulls the taps down by up to 49 mV through the coarse and range
comparators, and they overshoot by about 9 mV and settle with a time
constant near 1.5 ns, so about 5 mV is left 2.5 ns later (waveforms of the
bench deck at tt). The replicas themselves settle to about 1.2 mV.

Not fixed. The coarse decisions are corrected by the fine code, so the
figure was not weighed against a limit.

1.39 Step residual at the strobe, present cells
-----------------------------------------------
Cause: as in 1.29 and 1.35, the latch inputs still lag after a full-scale
step. With steps of exactly 0.8 V, up to 0.17 V beyond the far end of the
range, the step bench on commit cd88154 with the cells of b89c20f gives a
largest residual of 2.31 LSB at slow (path 6, falling), between 1.17 and
2.20 LSB on rising steps and 1.24 and 2.31 LSB on falling steps (`signoff
sim signoff/lepfold.toml step --corner slow --samples 0`, fi_core
extracted), against the 0.1 LSB of design-review R5.

Not fixed. The bench's operating point at slow converged with the settings
of 2.24 (IBIAS from a PMOS mirror, gmin falling twofold), which were added
before a run without them.

1.40 Fine comparator input unregulated at 120 uA
-------------------------------------------------
Cause: the loop bench held a mirror stand-in of half a unit at 70 uA. With
the mirror output units of fi_core at 120 uA a side (loop bench of commit
969d465), the front-end output rose to about 0.5 V, so the shunt device kept
only 48, 62 and 53 mV between drain and source at tt, slow and fast, and
DRIVE rose to 1.06 V at tt and slow, where its VBP source leaves
saturation. The bench stops on its operating-point check at every corner.
With that check and the crossing check taken out of the deck that signoff
wrote, ngspice gives a DC loop gain at 120 uA of -0.3 dB at tt, -10.2 dB at
slow and 10.9 dB at fast, against 25.2, 36.0 and 22.0 dB at 20 uA. This is
also why the front end clipped above 100 uA (1.12).

At ss the 4/1 um VBP sources need 0.21 V of Vds, so DRIVE and VB must stay
below 0.87 V, and with VB there the input can not rise much above 0.56 V.
The shunt needs its drain above the load and about 0.45 V of Vgs, so at
120 uA the top of the load must stay near 0.42 V, where the old load sat
at 0.50 V. On the old load, wider and longer shunts, a 16 um common-gate
device, a higher level reference and 5 or 15 uA of common-gate current were
tried in ngspice decks outside the benches. Only a 96/0.5 um shunt with a
5 uA source reached 20 dB at slow (20.2 and 21.0 dB). Its DRIVE node then
slews at half the current, the unity-gain frequency at 20 uA fell from 185
to 250 MHz to about 70 MHz, and the front-end output took up to 8.5 ns to
settle to 2 % of a 50 uA step ending at 70 uA, against 5.8 ns before. With
10 or 15 uA no variant on the old load reached 16 dB at slow.

Fix, in part (commit c578930): a 3.3 kohm load (rppd 2/23 um with its
switch), a 40/0.5 um shunt, a 16/0.5 um common-gate device and replica, a
65 kohm level reference and a 24 fF Miller capacitor. The currents are as
before, so the front end draws no more power. The loop figures below come
from `signoff sim signoff/lepfold.toml loop --corner C --samples 0` on
commit c578930.

=====================================  ======  ======  ======
Comparator loop                        tt      slow    fast
=====================================  ======  ======  ======
DC loop gain at 20 uA, dB              24.6    25.8    22.4
DC loop gain at 120 uA, dB             38.1    22.3    33.9
phase margin at 20 uA, degrees         86.3    85.7    85.8
phase margin at 120 uA, degrees        55.9    61.0    60.3
unity gain at 20 uA, MHz               122     119     118
unity gain at 120 uA, MHz              225     178     203
input at 20 uA, V                      0.393   0.450   0.307
input at 120 uA, V                     0.630   0.560   0.644
mirror cascode Vsd at 120 uA, V        0.332   0.330   0.372
=====================================  ======  ======  ======

At 20 uA the common-gate device is in triode and the input follows DRIVE,
so it sits lower than at 120 uA. The bench's fixed lower bound of 0.35 V on
the input is replaced by a 0.1 V bound on the shunt's drain-source voltage
(0.12 V at slow and 120 uA). In a transient of one front end fed by the
mirror units (ngspice deck outside the benches), the output settles to 2 %
of a 50 uA step ending at 70 uA within 2.1 to 4.9 ns over the three
corners, against 3.0 to 5.8 ns before. Only the up step at tt is slower,
4.2 ns against 3.8 ns.

Not fixed: the transresistance at 70 uA falls from 3.75, 3.90 and 3.60
kohm to 3.09, 3.29 and 2.98 kohm at tt, slow and fast (operating points at
65 and 75 uA in an ngspice deck outside the benches), 17 % less, so the
front end gives about 27 mV per LSB instead of 33. The latch and
preamplifier offsets (2.45 mV at the front-end output, 1.29) then cost
0.090 LSB a transition instead of 0.074. Without mismatch the DNL is
unchanged: `signoff sim signoff/lepfold.toml dnl --corner tt --samples 0`
gives 0.1475 LSB with no missing code on c578930, and the nominal run of
the command below 0.1466 LSB on commit 3a7dcd2. Under mismatch it is not:
`signoff sim signoff/lepfold.toml dnl --corner tt --samples 10 -j 1` gives
the dnl_max_lsb figures below. Sample 2 on
c578930 and samples 3 and 5 on 3a7dcd2 lost their operating point (2.22).

======  =======  =======
Sample  3a7dcd2  c578930
======  =======  =======
1       0.286    0.287
2       0.547    none
3       none     0.557
4       0.623    0.694
5       none     0.699
6       0.607    0.639
7       0.567    0.635
8       0.409    0.428
9       0.456    0.506
10      0.458    0.502
======  =======  =======

On the seven samples measured on both, c578930 adds 0.00 to 0.07 LSB, and
its worst sample reaches 0.699 LSB against the limit of 0.7. The lower load
is therefore not safe on its own. The gain would have to come back ahead of
the latch, for example with about a fifth more gain in the preamplifier.

Fix of the gain (commit da75773): the preamplifier loads are 7.7 kohm
instead of 6.4 kohm, which gives back the fifth and raises the latch
common mode from 0.22 to 0.27 V, below the 0.32 V that the coarse
comparators already give the same latch. The ten mismatch samples of the
dnl bench with it are those of the clean-clone run in README section 1.

1.41 Lines relaxing after the wake boost at ss
----------------------------------------------
Cause: with the quarter-scale replicas, the track pulse from the gated
clock and the 70 uA preamplifier (commit 3a7dcd2), the wake bench at slow
gave 47.6 ns, and a sweep of PD's fall over one cycle in eight steps at
code 59 gave 36.4 to 48.9 ns (wake decks of `signoff sim
signoff/lepfold.toml wake --corner slow` with only the fall time changed).
In every phase the codes read 60 when VALID rose, then 58 or 59 between 41
and 46 ns after PD fell, then 60 again. Saving the lines and their replica
diodes showed why. The boost ended about 19 ns after PD fell with VBPT
still 40 to 70 mV below its replica, after an overshoot of its buffer, and
on its own diode of 0.8 tails (40 uA on about 20 pF) it came back with a
time constant near 20 ns. VBNS, whose diode copies five tails from VBPT,
followed it, and VCP sat up to 39 mV above its replica until 38 ns and
relaxed with about 13 ns on its 40 uA diode. At code 4 the folders carried
no signal at all until about 27 ns after PD fell, because the sinks lagged
the tails and the folded cascodes were cut off.

Tried: a boost one and a half times longer (47 kohm ramp resistor). The
dip at code 59 was gone in the three worst phases, but at code 4 the
folders stayed without signal until the buffers let go, and the wake took
52.6 ns (commit 34aa9c5, reverted). A VBPT diode of 3.2 tails alone took
the worst phase at code 59 from 48.9 to 38.9 ns and left code 4 at 47.6 ns.

Fix: the VBPT diode carries 3.2 tails (160 uA), the VBNS diode 5/8 of a
sink with its buffer doubled to 12 units, the VCP diode 160 uA and the
VBP diode four units, 0.41 mA in all (power bench, bias_gen 1.15 mA
against 0.74 mA). Every line is then within 1 mV of its final value 37 to
42 ns after PD falls at slow, except VBP, which creeps by 1.4 mV more, and
the wake cases at slow give 37.3 to 47.6 ns (`signoff sim
signoff/lepfold.toml wake --corner slow --samples 0`, commit df9c4df).

Not fixed: at code 4 the output still steps between 3, 4 and 5, holding
each for two or three cycles, between 42 and 75 ns after PD falls at
slow, while every saved line and the latch inputs just before each strobe
stand still (path 4 at +9 to +11 mV, the others beyond 95 mV). Bit 3 of
the fine code would have to fall for a code of 3, so the latches or the
encoder's sampling of them are suspected, but the cause was not found. The
wake figure at slow is 47.6 ns with it.

1.42 Function at fast with the shortest track pulse
---------------------------------------------------
Cause: with the track pulse from the gated clock and a 7.5 um ramp
resistor, the pulse lasted 0.6 ns at ff, and a full-scale step left 5.6 mV
on the hold node (1.37). With the present cells the staircase at fast read
2 LSB off at step 6, code 12 after the overload level of +0.45 V, in the
direction of the step (`signoff sim signoff/lepfold.toml staircase --corner
fast --samples 0`, commit df9c4df), while slow met the row (1 LSB).

Fix: a 10 um ramp resistor, which gives track pulses of 1.51, 1.02 and 0.77
ns at ss, tt and ff (clock_dev bench of the crossed configuration at the
locked corners). The full-scale step leaves 2.18 mV at fast (sample_hold
bench), and the staircase reads 1 LSB at fast and at slow (commit df9c4df
with only the resistor and the gmin setting changed, before the comparator
front end of 1.40 and the preamplifier loads of da75773). At ss the operating point of
the staircase then failed in all four runs with the default gmin steps and
converged with steps of 2 (.option gminfactor=2), as in 2.24.

1.43 Regressions of the clean-clone run of c29cdeb
--------------------------------------------------
Cause: the clean-clone run of commit c29cdeb, the first on the present
cells, met the wake, loop, dnl, function_typical, model_agreement, encoder
and flow rows, but five rows lost their figure or their limit. The
staircase read 2 LSB at slow (code 60 read 58 right after the overload
level of −0.52 V), against 1 LSB on commit df9c4df with the 10 um ramp
resistor, before the fine comparator front end of 1.40 and the 7.7 kohm
preamplifier loads, which slow the chain at the strobe. In the dnl bench
under mismatch, sample 9 lost its operating point at the start of the
sweep (2.22), while nine samples gave 0.298 to 0.631 LSB. The power deck
lost its operating point at tt, although the same deck gave 13.43 mW on
commit df9c4df. The model bench stopped at slow on the strobes of its step
deck with the shorter track pulse, and at fast its DC deck printed no pair
gm/Id.

Tried: the power deck with 1 Tohm at every node and gmin steps of 2, as the
staircase has, lost the same operating point. With its operating point
from a held-source transient (optran) it gives 13.41 mW (commit 9e25b31),
and the deck keeps that.

Not fixed: the function, dnl_mismatch, missing_codes_mismatch and enob
rows stand on the pending list with these figures. The
comparator front end was kept, because without it the fine comparator input
is not regulated at 120 uA a side at slow (1.40).

1.44 End codes at slow devices, 1.08 V and 110 C
------------------------------------------------
Cause: no locked corner puts slow devices at 110 C, where the folders' end
cells have the widest linear range. At that corner (slow_hot of the crossed
configuration, with the slow corner's passives) the dnl bench puts
transitions 1 to 12 1.38 to 1.70 LSB above their ideal levels and
transitions 52 to 63 as far below (inl 1.71 LSB, DNL 0.31 LSB, no missing
code, extracted core, cells of commit 5658ddc). The end staircase of
function_ends reads the held samples of codes 1 to 12 up to 2 LSB low and
of codes 51 to 62 up to 2 LSB high. At 21 of the 24 codes the first sample
after the jump lies 3 to 4 LSB from the held one towards the level before
the jump, and it reads within 2 LSB only because the two errors have
opposite signs (commit 04f731f). The step bench gives residuals of up to 6.92 LSB at the latch
inputs at slow_hot and 4.86 LSB at slow. A transient of its first step on
the schematic core at slow leaves the follower outputs within 3.6 mV, the
folder nodes within 1.4 mV and the mirror gates within 4.7 mV of their
settled levels at the deciding strobe, while the fine comparator input
overshoots by 100 mV and the latch inputs are still 151 mV (about 1.8 LSB)
away, so the step residual is in the fine comparator.

The folders bench (schematic core) gives the end crossings below, in LSB
towards the middle, with the string correction of note 1.28 in place. Its
runs are `signoff sim signoff/lepfold.toml folders --corner C --samples 0
--schematic`, and the crossed configuration for slow_hot.

============================================ ======== ======== ======== ========
Core                                         tt       slow     fast     slow_hot
============================================ ======== ======== ======== ========
present cells, cell 0                        0.33     0.77     0.46     1.67
present cells, cells 4 to 12                 -0.01    0.31     0.19     1.38
                                             to 0.07  to 0.52  to 0.32  to 1.46
trial 3, cell 0                              0.19     0.66     0.01     1.20
trial 3, largest crossing of any cell        0.20     0.66     0.34     1.20
trial 4, shift of cell 0                     -1.05    -1.38    -1.99    -2.59
============================================ ======== ======== ======== ========

Tried, trials 1 to 5 on the schematic core with the folders bench at the
four corners. None was kept, so none was drawn beyond trial 3.

1. A half cell (one pair of a quad cell and its tail) 16 LSB beyond each end
   of each folder, on taps 9 to 12 of strings extended to twelve units. In
   folders 1 to 3 both half cells add their current to the side that the
   held cell fed, so they replaced it, and an off load cell kept the drain
   load; folder 0's sinks rose to 370 uA. The end crossings came within
   0.62 LSB, but cell 16 moved to 0.44, 0.68, 0.31 and 1.10 LSB. The half
   cells conduct through VSN and VSP, whose tails sit about 0.17 V higher
   than the held cell's tails on VRN, so the pair carried 2.5 uA less than
   the held cell at tt (tail output resistance) and shifted the crossings
   of folders 1 to 3 by 0.33 LSB, alternately. Folder 0's half cells feed
   opposite sides through opposite inputs, so their difference grew with
   the input, 2.7 uA at 0.36 V. The twelve-unit string's top source ran out
   of headroom at slow_hot (160 of 183 uA).
2. Folder 0's neighbours as quad cells with the saturated drain on VSSA, so
   only the residue reaches the folder (0.2 mA more), and half-cell tails
   2.2 % wider. Cell 0 moved by 0.03 LSB at tt and 0.38 LSB at slow_hot;
   the figures at slow and fast of this trial were not read.
3. Taps 9 to 12 on units four times longer that carry two of the eight
   string currents from a source of their own, so the main source keeps
   its headroom, and half-cell tails 3.2 % wider. The spread of the end
   crossings over the corners fell only from 1.34 to 1.20 LSB. The nine
   fingers of the half-cell tail failed DRC rule V1.c1 at the strap, while
   LVS matched.
4. Full quad cells at both ends of every folder, the held cells of folders
   1 to 3 reversed and every sink at 420 uA, 0.8 mA more in all (about
   14.4 mW). Cell 0 moved by nearly the whole pull at tt, slow and slow_hot,
   so the missing neighbour is the main cause, but the interior crossings
   moved by up to 1.65 LSB through the tails' output resistance, and the
   power is over its limit.
5. Tails of 320/2 um instead of 80/0.5 um, about four times the output
   resistance: the end crossings at slow_hot stayed at 1.48 to 1.72 LSB, so
   the tails' output resistance does not set the end pull.
6. For the step residual, the fine comparator input with twice the DRIVE
   current, and with half the Miller capacitor, each on the step deck at
   slow on the schematic core: both lost the deck's operating point
   (timestep too small at PHIL) and gave no figure, so neither was taken
   further.

Not fixed: the cells are unchanged, and function_ends stays on the pending
list at 2 LSB. A neighbour that gives back the whole residue needs about
0.5 to 0.8 mA, which the power row does not leave, and its saturated
current must reach the folder without a difference that follows the input.
With the end error removed, the first sample after each jump would read 3
to 4 LSB off, so the row also needs the fine comparator to settle.

1.45 Fine comparator output lagging the mirror current
-------------------------------------------------------
Cause: after a full-scale step the front-end output followed the mirror
current about 1 ns late. The shunt device is a source follower onto the
load, so its gate DRIVE must follow the whole output swing plus its own
Vgs, and the 40/0.5 um shunt put most of the capacitance on that node. In
the step deck's first 115 ns at slow on the schematic core (commit
c1f5ff3, ngspice on a copy of the deck that signoff wrote, with 0 V sources
in series with the comparator inputs), the currents into the comparator
nearest balance were 4.5 and 2.2 uA from their settled values at the
deciding strobe after the rising and the falling step, 15 and 7 mV through
the load, while its differential front-end output was 43 and 48 mV off. Those currents, replayed into one comparator alone,
reproduced the deck's front-end error within 1 mV, and an ideal resistive
transresistance fed with them left 15 to 22 mV, which is the core's own
share.

Tried, in that replay (errors of the comparator nearest balance after the
rising and the falling step, and of a second comparator after the falling
step, against the settled value at the same phase of the clock, which
gives 49 and 54 mV for the deck's 43 and 48; 49, 54 and 38 mV with the
cells of c1f5ff3): 20, 40 and 80 uA instead
of 10 uA on DRIVE gave 40, 39 and 31 mV, 35, 34 and 29 mV, and 42, 42 and
34 mV, because the common-gate current also flows through the load and
lifts DRIVE towards VDDA, by 0.10 V at 40 uA and 0.23 V at 80 uA; half the
Miller capacitor or none moved the three by 7 mV at most; shunts of
10/0.13 and 20/0.13 um gave 21 to 27 mV, but at ss, 1.08 V, 0 C and 120 uA
their DRIVE reached VDDA and the loop gain fell to 2 to 7 dB (operating
point of one input in a deck outside the benches, 50 fF on the input). A
20/0.25 um shunt, a quarter of the gate area, on a 3.0 kohm load gave 31,
26 and 22 mV with DRIVE 0.10 V under VDDA at that point, against 0.13 V
before, and a phase margin of 60.9 degrees or more at the six corners of
that deck (ss at 0 and 110 C and 1.08 V, ss at 0 C and 1.32 V, tt, ff at 0
and 110 C and 1.32 V), at 20, 70 and 120 uA.

Fix (commit a2f31b7): the 20/0.25 um shunt, a 3.0 kohm load instead of 3.3
kohm, and 8.5 kohm preamplifier loads instead of 7.7 kohm, which give back
the transresistance; the preamplifier gain is 3.05 at tt, 3.40 at slow
and 2.53 at fast (DC sweep of the preamplifier alone, outside the benches),
and the latch common mode is 0.27 to 0.30 V instead of about 0.27 V.
No current changed. The step deck's gmin and source stepping fail at
slow, and the transient fallback that starts from their failed state ran
into NaN with the new load lengths, so the step bench now takes its
operating point from a transient from zero (optran), as the dnl and power
benches do; on the old cells it gives the same 4.86 LSB as before. The
figures below come from `signoff sim signoff/lepfold.toml BENCH --corner C
--samples 0` (and the crossed configuration for slow_hot) on the cells of
commit a2f31b7, fi_core extracted; the rows marked before
come from the clean-clone run of c29cdeb (staircase), commit 04f731f
(staircase_ends), commit 5658ddc (step) and the schematic deck of c1f5ff3
(front end).

=========================================  ======  ======  ======  ========
Figure                                     tt      slow    fast    slow_hot
=========================================  ======  ======  ======  ========
staircase code_error_max_lsb, before       1       2       1
staircase code_error_max_lsb               1       1       1
staircase_ends held, first after a jump                            2, 1
staircase_ends before                                              2, 2
step_residual_max_lsb, before                      4.86            6.92
step_residual_max_lsb                              3.51            5.34
front end, schematic deck, mV, before              43, 48
front end, schematic deck, mV                      24, 20
=========================================  ======  ======  ======  ========

The comparator loops of the loop bench (schematic) at 20 and 120 uA give
phase margins of 92.1 and 57.1 degrees at tt, 86.8 and 67.7 at slow and
92.8 and 59.2 at fast, unity gain at 120 uA of 356, 287 and 337 MHz
against 225, 178 and 203 MHz before, and a DC loop gain at 120 uA of 37.0,
18.1 and 35.6 dB against 38.1, 22.3 and 33.9 dB. The worst loop of the row
is still the ladder's boost loop at tt, 48.97 degrees. The other rows
hold: dnl 0.149, 0.141 and 0.234 LSB at tt, slow and fast, and under
the ten mismatch samples at tt 0.297 to 0.631 LSB with no missing code,
where sample 9 of the clean-clone run of c29cdeb had lost its operating
point (all ten now give a figure); wake 42.6, 42.3 and 42.6 ns; power
13.407 mW at tt; model_agreement 0.084 LSB at tt, with the ENOB of the
worst draw at 4.90 bit against 4.80. At slow_hot the dnl bench gives the
same 0.307 LSB DNL and 1.707 LSB INL as before, so the held end codes are
unchanged.

Not fixed: the step residual at the latch inputs is still 3.51 LSB at slow
against the 0.1 LSB of design-review R5, and most of what is left at the
front end is the core's own settling. The held end codes at slow_hot
still read 2 LSB off (1.44).

1.46 DNL spread under mismatch at tt
------------------------------------
Cause: the issue on DNL under fixed-seed mismatch gave two of eight draws
of its own deck at 0.748 and 0.734 LSB, against the 0.7 LSB of the dnl row,
and named the folder sinks and the mirror input units, which move every
crossing of one folder together. The project's dnl bench on seeds 1 to 30
(rows dnl_mismatch_wide and missing_codes_mismatch_wide of the crossed
configuration) did not reproduce it on the cells of commit a2f31b7: 0.297
to 0.631 LSB, mean 0.520 LSB, no missing code. Samples 12 and 20 found no
operating point with the fixture's leak at 1 Tohm (2.35); their figures,
0.554 and 0.529 LSB, come from a run with 1 Gohm, the other 28 from the
run with 1 Tohm. That mean leaves little room for draws beyond the
thirty.

The shares were taken apart on the schematic core with bias_gen, the
ladder and the sixteen fine comparators (no latches), in ngspice decks
outside the project that switch the kit's mismatch off (mm_ok = 0) on all
devices but one group, seeds 1 to 30 at tt, each against the same seed with
every group off. Figures are rms over the draws that converged (26 to 30):

===========================================  ==============  ===============
Group                                        DNL change rms  shift rms
===========================================  ==============  ===============
all groups                                   0.218           0.351
mirror output devices (8/0.13 um units)      0.133           0.096
preamplifier pair (10/0.25 um)               0.111           0.081
folder sinks with their resistors            0.084           0.204
comparator input stage                       0.054           0.038
quad-cell pairs                              0.050           0.113
quad-cell tails                              0.034           0.075
mirror output resistors                      0.034           0.023
mirror input units                           0.030           0.080
===========================================  ==============  ===============

The sinks are the largest share of the transition shifts (INL), as the
issue found, but a folder offset reaches adjacent transitions through the
interpolation weights at about a quarter of its size, so in DNL the mirror
output devices and the preamplifier pair come first, the sinks third and
the mirror inputs last.

Tried, on the same decks (mean and largest DNL of the 19 seeds that
converged in every trial), and the step bench at slow on the extracted core
(`signoff sim signoff/lepfold.toml step --corner slow --samples 0`, worst
residual at the latch inputs):

==================================================  ============  =========
Trial                                               DNL mean/max  step slow
==================================================  ============  =========
cells of a2f31b7                                    0.512/0.678   3.51
C: sinks 160/1 um, 8/4.4 um rppd (four-fold area)   0.506/0.668   2.22
A: preamplifier pair 20/0.25 um                     0.474/0.641   3.58
B: mirror unit resistors 5.8 kohm (100 mV)          0.467/0.655   4.12
A and B                                             0.420/0.569
A, B and C                                          0.405/0.507   4.60
A with a 40/0.25 um pair, and C                     0.446/0.630   4.34
A, B at 4.3 kohm (75 mV), and C                     0.426/0.563   3.86
A and C                                             0.465/0.646   3.11
==================================================  ============  =========

A, B and C read 2 LSB in the staircase at slow, against 1 LSB. The larger
mirror resistors slow the mirror input node and at ss, 1.08 V, 0 C leave
the mirror devices 76 mV into triode at the ends of the range, against
12 mV. A and C kept the staircase at slow at 1 LSB, but the sinks at 1 um
lose less current to their low Vds than at 0.5 um, so each mirror input
rose from 59 to 73 uA at tt and the power bench read 14.067 mW at tt; and
the wake at slow read 47.3 ns, because a second wake after a short
power-down at code 59 waited for VBNS (line settled at 47.3 ns) with the
diode that had held 4 pF now holding 16 pF. The step figure of A and C
above is at the higher mirror current.

Fix (commit 1cc2cea): A and C, with the VBNS line made for the larger
sinks. The folder sinks are 160/1 um on 8/4.4 um rppd (design review Q5),
the preamplifier pair 20/0.25 um, the VBNS buffer slews 3.2 mA instead of
2.4 mA and the main diode runs at 5/4 of a sink instead of 5/8, twice the
gm (design review Q2; with 2.4 times, 42.3 ns), and the diode's mirror share
is 49 uA instead of 70 uA, which puts each mirror input back at about
60 uA at tt (59 uA before). The model bench's mismatch table takes the new
sink and pair sizes and the 2/20.5 um front-end load of commit a2f31b7,
which it had missed. The figures below come from `signoff sim
signoff/lepfold.toml BENCH --corner C --samples 0` (the crossed
configuration for slow_hot and for the thirty samples) on these cells, fi_core extracted.

=======================================================  ===========  ===========
Figure                                                   a2f31b7      1cc2cea
=======================================================  ===========  ===========
dnl under seeds 1 to 30 at tt, largest, LSB              0.631        0.596
dnl under seeds 1 to 30 at tt, mean, LSB                 0.520        0.484
step_residual_max_lsb at slow                            3.51         3.81
staircase code_error_max_lsb at slow                     1            1
wake_ns at slow                                          42.6         42.6
power_mw at tt                                           13.407       13.682
idd_pd_ua at fast                                        16.48        16.92
staircase_ends at slow_hot, held and first after a jump  2, 1         2, 2
sink margin at slow, op_slow bench, mV                   76.3         78.5
preamplifier gain at tt, slow, fast                      3.1/3.4/2.7  4.0/4.3/3.3
=======================================================  ===========  ===========

On the cells of 1cc2cea, with the fixture's leak at 10 Gohm, samples 11,
12, 14 and 16 of the thirty found no operating point (2.35), so the
figures of that column are over the other 26; over the same 26 seeds the cells of a2f31b7 gave 0.515 LSB mean and
0.63 LSB at the largest. With the dnl bench's pivot threshold (2.35), on
commit cb44e58 (the same cells), all thirty give 0.595 LSB at the largest
and 0.483 LSB mean. The preamplifier gain is taken at the balance of
fine comparator 0 in the DC fixture (decks outside the benches), and the
op_slow bench ran on the schematic core. The function_ends row at slow_hot still reads 2 LSB; its first
sample after a jump now reads 2 LSB as well.

1.47 Wake of the low end codes at ss, 1.08 V, 110 C
---------------------------------------------------
Cause: the row wake_ends of the crossed configuration (wake bench at
slow_hot, DC inputs at the centres of codes 3 and 4, PD falling 2.1 ns
after a rising CLK edge; `signoff sim signoff/crossed/crossed.toml
wake_ends --corner slow_hot --samples 0`, cells of commit 1bec624) read
55.35 ns for both codes. After VALID rose, code 3 read 0, 0, 2, 3, 2, 2
and settled at 1, and code 4 read 0, 0, 3, 4, 3, 3 and settled at 2, so a
code 2 LSB above the settled one came out 50 ns after PD fell. The low end
codes settle 2 LSB low at this corner (1.44), and read while the bias
lines still move they lie up to 2 LSB higher. The same decks with more
nodes saved showed, 35 ns after PD fell, VCN 31 mV low, VBS 9 mV low and
VBNS 10 mV high, with the boost over at 19.7 ns. The VCN diode ran at
40 uA on 7 kohm, so the line's conductance was about 1/R (0.14 mS), and
after each push from the cascode gates it came back with about 5 ns; VBS
came back on the ladder amplifier's 80 uA tail.

Tried, on copies of the case decks with the cells edited (decks outside
the benches). Wake in ns at slow_hot, PD 2.1 ns after an edge, and for
code 3 at slow (ss, 1.08 V, 0 C), where the cells of 1bec624 gave 50.35:

==========================================================  ======  ======  ===========
Trial                                                       code 3  code 4  code 3 slow
==========================================================  ======  ======  ===========
cells of 1bec624                                            55.35   55.35   50.35
VCN buffer of 8 units instead of 2                          55.35           50.35
VCN diode 80 uA on half the resistance, 8-unit buffer       55.35           45.35
VCN diode 160 uA on 1.75 kohm, buffer kept (A)              35.35   55.35   45.35
boost one-shot 1.25 times longer (75 um ramp resistor)      35.35
A and the longer boost                                      35.35   60.35
A and a ladder amplifier tail of 120 uA                             45.35
A and a ladder amplifier tail of 160 uA (B)                 35.35   45.35
B without the VCN buffer and its replica (fix)              35.35   45.35   40.35
fix with a 6/2 um ladder mirror instead of 4/2 um (D)       35.35   40.35   40.35
fix with an 8/2 um ladder mirror                            none    45.35
==========================================================  ======  ======  ===========

"None": code 3 still stepped between 1 and 2 at the end of the case, so
the bench would give no settled code. B and D met the row and were run on
every row of signoff/lepfold.toml (`signoff run` in copies of the tree):

=============================================  ===================  ===================  ===================
Row, figure                                    B                    D                    fix
=============================================  ===================  ===================  ===================
dnl at tt, slow, fast, LSB                     0.156/0.145/0.264    0.146/0.140/0.227    0.156/0.145/0.264
dnl, ten samples at tt, LSB                    0.429 to 0.596       0.393 to 0.543 (1)   0.381 to 0.617
dnl, thirty samples at tt, LSB                 not run              0.361 to 0.652 (2)   0.339 to 0.666
missing codes, every sample and corner         0                    0                    0
function at tt, slow, fast, LSB                1/1/1                1/1/1                1/1/1
wake at tt, slow, fast, ns                     37.6/47.6/40.57      37.6/42.6/37.6       37.6/47.6/40.57
wake_ends at slow_hot, ns                      45.35                40.35                45.35
power at tt, mW                                13.865               13.812               13.815
pd_current at fast, uA                         16.98                16.98                16.91
loop at tt, slow, fast, deg                    48.47/54.11/48.68    47.25/52.98/46.92    48.47/54.11/48.68
model_agreement at tt, LSB                     0.085                0.086                0.085
ENOB at tt, fast, bit                          4.95/4.87            4.95/4.77            4.94/4.87
function_ends at slow_hot, LSB                 not run              2                    2
dnl at slow_hot, INL at slow_hot, LSB          not run              0.300, 1.571         0.320, 1.921
=============================================  ===================  ===================  ===================

(1) Sample 5 found no operating point. (2) 25 of the thirty: sample 5 had
no operating point, and the run was stopped before samples 27 to 30 ended. The
encoder and flow rows read the same in the three runs (0 failures, no
violations). The runs of B and D were made at commits 95ef7e3 and 28fb150
with the cells changed as described (B with the VCN buffer, replica and
loop-bench loop of commit 1bec624 kept); the fix's is the run of commit 95ef7e3
that README section 1 quotes. Removing the VCN buffer and replica removes
devices from the netlist, and each mismatch seed then draws other values:
B, which keeps them, gave the ten seeds of CI within about 0.01 LSB of
their figures on the cells of commit 1cc2cea, while the fix's differ by up
to 0.24 LSB seed by seed.

B was dropped for the fix, which does the same without the VCN buffer and
its 40 uA replica. D was dropped because code 4 at slow_hot with PD
0.35 ns after an edge woke in 52.1 ns (codes 0, 1, 4, 3, 3, 2, settled at
2): its mirror held VBS 1.2 mV lower, and the early codes rose a code.

Fix (commit 95ef7e3, with 91e5a0c reverting D): the VCN diode runs at
160 uA on 1.75 kohm, the same density and drop, so the line's conductance
is four times higher, and the line has no buffer or replica; the ladder
amplifier's tail is 160 uA. The loop bench loses the VCN buffer loop. On
the same decks the fix gives 36.35 to 39.1 ns for code 3 and 43.1 to
47.1 ns for code 4 at slow_hot with PD at 0.35, 1.1, 3.35 and 4.35 ns
after an edge, and 39.1 to 48.1 ns for code 3 at slow with PD at 0.35,
1.6, 2.1, 3.35 and 4.35 ns. For code 4 at slow_hot the first codes after
VALID still read 0, 2 LSB below the settled code, while the folders carry
no signal yet, and that sets its wake now. The bench holds code 4 with PD
0.35 ns after an edge as a third case, and the row reads 47.1 ns. The tail raises VBS by 0.6 mV
at slow and 1.6 mV at slow_hot, so codes 4 and 59 of the CI wake bench
settle a code outwards at slow, and their early codes lie 2 LSB from the
settled ones: the wake row reads 47.6 ns at slow, against 42.6 ns. At
slow_hot the dnl bench gives an INL of 1.921 LSB against 1.702, and the
row function_ends still reads 2 LSB.

The 160 uA tail left the end codes at fast 2 LSB off, and it went back to
80 uA (1.48).

1.48 End codes at fast after the ladder amplifier's tail went to 160 uA
-----------------------------------------------------------------------
Cause: the staircase now holds +374.0 and -374.0 mV (the top of code 61
and the bottom of code 2) for three samples each, after a jump of about
0.76 V. On the cells of commit 761bacd it read 63, 63, 63 and 1, 0, 0 there
at fast, 2 LSB against 1 (`signoff sim signoff/lepfold.toml staircase
--corner fast --samples 0`, in a copy of the tree). The end transitions lie
inwards because the codes are narrow (table below, dnl bench without
mismatch, the crossed configuration for slow_hot). Part of it is the
ladder amplifier's offset. In an op of the dnl fixture (decks outside the
benches), the copy's end X sat 3.4, 6.9 and 7.1 mV below VRP at tt, slow
and slow_hot and 0.46 mV above it at fast, of a span of about 0.32 V at
the ladder: the amplifier's NMOS mirror diode runs at a Vgs that differs
from VBS, the Vds of its output device, by an amount that changes with the
corner and the tail current. With the 80 uA tail of commit 1bec624, X sat
3.8 mV above VRP at fast, 1.2 % more string current, which had kept the
row at fast. The same ops, X - VRP in mV:

====================================  ======  ======  ========  ======
Amplifier                             tt      slow    slow_hot  fast
====================================  ======  ======  ========  ======
tail 80 uA, 4/2 um mirror (1bec624)   -1.75   -6.14   -5.73     +3.79
tail 160 uA, 4/2 um mirror (761bacd)  -3.41   -6.95   -7.11     +0.46
tail 160 uA, 8/2 um mirror            +1.17   -4.80   -2.99     +8.57
tail 160 uA, 16/2 um mirror           +6.67   -2.00   +1.71     +17.6
====================================  ======  ======  ========  ======

A wider mirror moves the offset by a different amount at each corner, and
the 8/2 um mirror had left code 3 at slow_hot without a settled code
(1.47). A shorter copy of the ladder raises the pass unit's current, and
with it the strings' and the add-back's, by a ratio of resistors that is
the same at every corner. Tried, with the 160 uA tail:

- A: the copy's last segment with one whole and three half units, 62.5
  units against 64 (2.4 % more current). The staircase read 1 LSB at fast
  (2, 1, 1 and 62, 62, 62 at the held levels) and wake_ends 45.35, 45.35
  and 47.1 ns at slow_hot, settled codes 2, 3 and 3 (1 LSB low instead of
  2). `signoff run signoff/lepfold.toml` on A, with the VCN buffer and
  replica of commit 1bec624 also back in bias_gen (a trial on the DNL
  draws, stopped in its fault runs): dnl 0.158/0.119/0.212 LSB, ten
  mismatch samples 0.403 to 0.608 LSB, no missing code, staircase 2/2/1
  LSB at tt/slow/fast, wake 37.6/47.3/40.57 ns, power 13.865 mW,
  power-down current 16.98 uA, loop 49.02/54.74/49.06 degrees, model
  agreement 0.086 LSB, ENOB 4.93 and 4.73 bit at tt and fast.
- B: three whole units and one half unit, 63.5 units (0.8 %). Staircase
  1/2/1 LSB at tt/slow/fast (fast: 1, 1, 1 and 62, 62, 62 at the held
  levels). Run on the staircase only: it missed the function row at slow.

Every miss at tt and slow was the first sample after a jump, which lags
towards the level before: at slow with B, -276.9 mV (code 9) read 11
after +356.3 mV, code 9's centre read 11 after +0.6 V, and -389.4 mV
(code 0) read 2 after +393.8 mV; with A, code 57 read 55 after a jump of
0.65 V up at tt. The held samples read within 1 LSB. The narrow codes had
hidden part of that lag, which stands on the pending list
(step_settling), so any widening large enough for fast breaks slow.

====================================  ===========================  ===========================
Figure, tt / slow / fast / slow_hot    copy of 64 units (761bacd)   62.5 units (A)
====================================  ===========================  ===========================
mean code width, LSB                  0.984/0.973/0.970/0.938      1.009/0.998/0.998/0.967
transitions 1 and 63 inwards, LSB     0.51/0.83/0.94/1.92          -0.27/0.06/0.07/1.02
inl_max_lsb                           0.509/0.834/0.940/1.921      0.454/0.190/0.237/1.089
dnl_max_lsb                           0.156/0.145/0.264/0.320      0.158/0.119/0.212/0.269
====================================  ===========================  ===========================

Fix (commit 13b534d): the ladder amplifier's tail is back at 80 uA, the
amplifier of commit 1bec624, which widens the codes by about 1.2 % at fast
and by 0.25 % at slow. The function row counts for more than the wake of
the low end codes at ss, 1.08 V, 110 C, which is missed again. On the
cells of that commit (`signoff run signoff/lepfold.toml` in a copy of the
tree, and `signoff sim signoff/crossed/crossed.toml BENCH --corner
slow_hot --samples 0`): the staircase reads 1 LSB at tt, slow and fast,
with 2, 1, 1 and 61, 62, 62 at the held levels at tt, 3, 1, 1 and 61, 62,
62 at slow and 1, 1, 1 and 62, 62, 62 at fast; dnl 0.149/0.142/0.237 LSB
(INL 0.305/0.734/0.481 LSB); wake_ends 35.35, 55.35 and 57.1 ns, settled
codes 1, 2 and 2; at slow_hot dnl 0.308 LSB with INL 1.709 LSB; wake
42.3/42.6/42.6 ns, power 13.787 mW, power-down current 16.87 uA, loop
48.97/54.56/49.06 degrees, ENOB 4.80 bit at fast. The model bench at tt
did not finish within its 60-minute limit in that run, on a machine
loaded with other runs, so model_agreement and ENOB at tt were not
measured on these cells. The 63.5-unit trial (B) was run on the staircase
alone, not on every row.

2. Benches and tools
====================

2.1 DNL bench took 11 minutes
-----------------------------
Cause: fourteen bisection rounds of 10 ns each, every one with a new
operating point, on about 1000 transistors with the default sparse solver.

Fix: the KLU solver, one strobe a round and ten rounds. The bench takes
2.8 minutes at tt.

2.2 False latch offsets of up to 18 mV
--------------------------------------
Cause: the bisection ran with most front ends far from balance, where their
two outputs have unequal impedance and the latch's kickback reads as an
offset.

Fix: the bench first injects currents that balance every comparator input.
The offsets found without mismatch are now below 0.6 mV.

2.3 Staircase run time
----------------------
Cause: with gear integration and reltol 1e-4 the whole converter advanced
about 8 ps a step, and 442 ns would have taken 40 minutes.

Fix: trapezoidal integration at the default tolerances with KLU, about
three times faster.

2.4 Offsets written by wrdata were lost
---------------------------------------
Cause: wrdata of a vector in the const plot wrote one line.

Fix: the deck echoes each offset and the post script reads them from the
run log.

2.5 Range rule aliased beyond full scale
----------------------------------------
Cause: taking the range comparators as coarse levels -1 and 4 under the
parity rule gave wrong codes between 0.7 and 0.8 V beyond either end, where
the folders keep folding.

Fix: an asserted range bit forces 0 or 63, and a fold estimate below 0 or
above 3 is clamped to 0 or 63.

2.6 d_cosim bit order
---------------------
Cause: the Icarus shim hands the bracket lists over most significant bit
first, so the clock landed on range_hi and the first run read all zeros.

Fix: the lists are written most significant bit first.

2.7 Gate netlist from Yosys
---------------------------
Cause: write_spice kept Liberty pin order, gave the cells no supply pins,
left out the .subckt line of the top and wrote alias nets as 0 V sources.

Fix: the netlist is read again over stubs made from the kit's SPICE file,
an awk step adds VDDD and VSSD, the top attribute is unset and internal
names are hidden before writing.

2.8 Operating point failed at the slow corner
---------------------------------------------
Cause: the hold capacitors have no DC path while their switches are open,
and with PD low at the start the operating point found no solution at ss.

Fix: the benches that start the whole converter give the four hold nodes an
initial condition (.ic) at their input levels.

2.9 The Icarus shim can not go back in time
-------------------------------------------
Cause: ngspice rejected a long step after an event had reached Icarus, and
the shim stopped with a time reversal error (wake bench at the slow corner).

Fix: the wake bench holds the step to 20 ps, as the staircase bench does.

2.10 Two d_cosim instances in one deck
--------------------------------------
Cause: the second Icarus instance loaded no image (0 inputs, 0 outputs), so
a wake bench with one converter at each end could not run.

Fix: one converter wakes twice, at each end in turn.

2.11 Loop bench without its cell
--------------------------------
Cause: the sign-off tool adds a cell's file only when the deck uses the
cell by name, and the loop bench used only the two private parts of
fine_comparator, which were then unknown.

Fix: the bench's side N is a whole fine_comparator, which brings the file.

2.12 d_cosim image path
-----------------------
Cause: $ROOT is put into the deck's own text only, not into included files,
so a model card with the image path inside an included subcircuit could not
find the image.

Fix: each deck that runs the encoder defines the model encoder_rtl itself.

2.13 d_cosim over several transient runs
----------------------------------------
Cause: a second tran in the same ngspice process re-creates the d_cosim
instance, which then loads no image (7 outputs against 0) and hangs, so the
wake cases could not each start from their own operating point in one deck.

Fix: the wake bench is a command that writes one deck for each case and runs
one ngspice process after another.

2.14 DNL bench operating point at the IBIAS pin
-----------------------------------------------
Cause: with the pin diode's gate reached through a transmission gate, the
dnl bench's repeated operating points at tt stopped with "timestep too
small, trouble with node ibias". That bench drives the pin from an ideal
20 uA source, so the pin has no path of its own while the gate is not yet
solved.

Fix: the DC fixture feeds IBIAS from a PMOS mirror on the bench's supply,
as the pd and wake benches do, and gives every node 1 Tohm to ground
(.option rshunt), which carries gmin stepping past the floating tail nodes
of the cells that are off.


2.15 Steps landed inside the track pulse at slow
------------------------------------------------
Cause: the track pulse ends about 2.9 ns after the clock edge at ss,
1.08 V, 0 C, but the staircase and sample-and-hold stimuli changed the
input 2.5 ns after it, so one sample saw two levels.

Fix: the stimuli change the input 3.6 ns (staircase) and 3.8 ns
(sample_hold) after the edge. The hold at slow
is then only about 2.2 ns, against the 2.8 ns that the timing plan allows.

2.16 Step bench run time
------------------------
Cause: the time step given to tran also sets the largest step, and 10 ps
over 293 ns of the whole converter ran for over 20 minutes.

Fix: the largest step is 25 ps and the post script reads the raw time
points.

2.17 Staircase over its CPU budget
----------------------------------
Cause: with 84 conversions (the 64 code centres, twelve levels at 0.15 and
0.85 of a code after jumps of more than half the range, and the eight
levels beyond full scale) the whole converter needs 482.5 ns, which took
21.8 CPU-minutes at slow and 25.6 at tt on a loaded machine. Over the first
120 ns at tt a largest step of 80 ps ran no faster than 20 ps, because the
steps are set by the clock and latch edges, not by the limit. Not fixed: the warm-up was cut from
twelve to eight cycles, and the run is still over 15 minutes.

2.18 Bisection round without an operating point
-----------------------------------------------
Cause: in one of the ten mismatch samples at tt (sample 10) on Magic's
netlist of the core, the initial operating point of one of the ten
bisection transients failed ("timestep too small, trouble with node
phil"), and signoff voids a run with any ngspice error, so the run gave no
figure. On the project's merged extraction the same fixture's operating
points fail gmin and source stepping in more samples.

Fix, in part: the ten rounds are one transient that pauses while each
strobe is high, takes the decisions and resumes with the new search values
(stop and resume), and the first search values go in at a pause before the
first strobe, so the transient starts from the circuit of the operating
point already solved. The nominal run at tt gives 0.144 LSB, as before
(commit e6bc460).

Not fixed: with 1 Tohm at every node (the fixture's rshunt), samples 1, 5,
7 and 8 of ten still lost an operating point (commit e6bc460). With 1 Gohm,
nine samples were measured, 0.30 to 0.60 LSB with no missing code, but
sample 2 and the nominal run lost theirs (commit 5eed4f7, reverted). The
trouble sits at the input's midpoint, where the bisection starts (2.22).

2.19 Time reversal in the Icarus shim at slow
---------------------------------------------
Cause: in the clean-clone run of commit 8738a4a, every wake case at the
slow corner printed "time reversal in Icarus Shim VPI" lines, and the bench
took any error line as a failure, so the wake row had no figure there. The
step is held to 20 ps (note 2.9), but at slow ngspice still rejects a step
of about 10 ps just after an input of the encoder has crossed, once a cycle,
0.37 ns after the rising clock edge. The runs themselves complete.

Fix: the benches that run the encoder in d_cosim (benches/cosim.py) count
these lines and print the number and the longest step back for each run.
A step back of up to 20 ps only moves the time at which the encoder sees an
input, and a wrong capture would show in the codes that the benches judge.
Any longer step back, and any other error line, still fails the run. At
slow the wake cases gave 9 to 12 steps back of at most 9.1 ps each.

2.20 Staircase stopped by the run limit on the extracted core
-------------------------------------------------------------
Cause: with fi_core extracted (1,378 devices against 399) the staircase
needs more than 30 CPU-minutes a corner, against its budget of 15. A
development run reached 29.5 CPU-minutes without finishing, and in the
clean-clone run of commit 8738a4a, sharing the machine with up to 17 other
simulations, signoff stopped every corner at its 30-minute limit on a run
after about 22 CPU-minutes. The function rows had no figure.

Fix: the staircase is a command bench (benches/staircase_post.py) that
splits the 84 steps into four runs of 21, which go side by side. Each run
has its own eight warm-up cycles, the last of which holds the step before
its first one, so every level near a code edge still follows its jump of
more than half the range. A run covers 170 ns instead of 482.5 ns. At tt
the four runs took 18 minutes of wall time on a machine loaded with eleven
other simulations, and gave a code error of 1 LSB
(`signoff sim signoff/lepfold.toml staircase --corner tt --samples 0`).

2.21 Staircase operating point on the merged extraction
-------------------------------------------------------
Cause: in the clean-clone run of commit d2c10f3 the staircase's operating
point, with PD low, failed gmin and source stepping at tt and slow, on the
same floating nodes of the off line buffers as the DC fixture of 2.14, so
the function rows had no figure there.

Fix: the staircase deck gives every node 1 Tohm to ground, as the DC
fixture does, and its operating point converges by dynamic gmin stepping at
tt and slow.

2.22 Operating point at the input's midpoint
--------------------------------------------
Cause: on the merged extraction of the core the DC fixture's operating
point at the input's midpoint failed gmin and source stepping in four of
ten mismatch samples at tt (2.18), and ngspice's transient fallback then
started from the failed state and stopped with the timestep too small. Which
samples failed moved with any change to the deck: with the balancing
currents from sources behind 100 kohm, sample 2 failed instead of samples
1, 5, 7 and 8. Three things were found in sample 2. The same operating
point converges at the bottom of the range (-0.46 V). A transient from
zero with the sources held (optran with no stepping) converges at the
midpoint. And the hold latches, which the old operating point left at their
metastable point (0.58 V on both outputs, 2 mA of crowbar current), then
settle into a state.

Fix: the balancing currents come from voltage sources behind 100 kohm. The
two operating points that the bisection reads are the last points of dc
sweeps from -0.46 V to the midpoint, each point starting from the one
before. The bisection transient takes its own operating point from a 2 us
transient from zero. The deck stops with an error when a sweep or the
transient is short. A transient that started at -0.46 V and ramped to the
midpoint was tried first and left offsets of up to 5 mV still settling at
the strobes. The nominal figures are as before (0.1438, 0.1332 and 0.2549
LSB at tt, slow and fast), and all ten samples at tt give a figure, 0.30
to 0.60 LSB with no missing code (`signoff sim signoff/lepfold.toml dnl
--corner tt,slow,fast --samples 10`, working tree on commit 373975f).

Not fixed: the same run also drew the ten samples at slow, which no row
asks for. Eight gave figures up to 0.685 LSB (sample 5), and samples 1 and
9 lost the operating point at -0.46 V, where the sweeps start. Clamping
each hold latch's OUTP to ground through 5 kohm during the dc analyses was
tried, and sample 9 at slow still failed, so the clamps were not kept. The
trouble then sits at the preamplifier's load switch node (a singular matrix
there while the r3_cmc resistor warns of its internal voltage), which
points to Newton steps that throw the resistor far out of range.

2.23 Staircase stopped by sign-off's time-out
---------------------------------------------
Cause: in the clean-clone run of commit 0a82831 the machine also carried
three other simulation jobs, and the staircase's four runs at tt, which take
about 23 minutes on a quiet machine, had not finished after the default 30
minutes of sign-off's time-out, so the two function rows had no figure.

Fix: the staircase bench is given the 60 minutes that the dnl, wake and
power benches already have.

2.24 Step and staircase operating points at slow
-------------------------------------------------
Cause: on the merged extraction the step bench's operating point at slow
failed with "timestep too small, trouble with node ibias", with the track
pulse of 1.35 and also in an op of the same deck with the cells of commit
373975f. The bench drives IBIAS from an ideal source and has no leak on
the floating nodes of the off tails. With the track pulse from GCLK and the
small preamplifier pair together, the staircase's dynamic gmin stepping at
slow ran into NaN in all four runs, and every later method failed from
there, although either change alone converged. With gmin divided by 3 a
step the 7.5 um ramp resistor of 1.35 converged and the 12 um one did not.

Tried, with the cells of 1.35: the step bench feeds IBIAS from the
staircase's PMOS mirror and gives every node 1 Tohm to ground (commit
5191a25), and both benches divide gmin by 2 a step instead of 10 (.option
gminfactor, commit e001c8a). Every operating point of 1.35 then converged.
The step bench with the cells of 373975f, the mirror and the leak (before
the gmin setting) still failed at slow.

Not fixed: the settings left with the cells of 1.35, because they were not
run on the cells of 373975f, whose staircase converges with the default.
As in 3.8, these benches have little margin here, and a small change to the
netlist can move a failure.

2.25 Step bench operating point
-------------------------------
Cause: the step bench, which runs the whole analog converter, had no path
to ground on the floating nodes of the off line buffers, and on commit
0a82831 its operating point failed at tt ("timestep too small" with trouble
at node ibias), so it gave no figure.

Fix: the deck gives every node 1 Tohm to ground, as the staircase deck and
the DC fixture do (2.21). The model's own step deck carries the same line
and reaches its operating point at tt, slow and fast.

2.26 Noise analysis under KLU and at a transition
-------------------------------------------------
Cause: .noise fails under the KLU solver that the configuration selects for
every deck. With the sparse solver the analysis then stopped with "Too many
iterations without convergence", because its operating point, with the
input at transition 4, failed every stepping method, as the midpoint does
in 2.22.

Fix: the model's DC deck sets .option sparse, and the noise analysis takes
its operating point from a 2 us transient from zero with the sources held
(optran with no stepping), which costs about 50 s of the deck's 100 s.

2.27 Step residuals far from a crossing
---------------------------------------
Cause: the model refers each latch input at the strobe back to the input
through the DC transfer of the same path. For outputs whose step target lay
near a fold peak of their transfer, the first cut read shares of the step of
-0.04 to +0.04, against 0.02 to 0.04 near a crossing, and the spread of
these shares gave a delay spread of 40 ps rms at tt and an ENOB of 5.22
without mismatch.

Fix: a path's residual is read only at targets where its DC slope is at
least half its steepest, as the step bench does, so each share is taken
where the latch decides. The share still grows with the distance of the
target from the crossing (0.027 to 0.069 over six outputs of one step at
slow), so each path keeps, in each direction, the step whose target lies
nearest to one of its own crossings. The delay spread at tt is then 13.9 ps
rms, and 44.2 ps at slow, where part of it is this distance effect rather
than the paths themselves (commit 685cdb5).

2.28 Step deck operating point with the planted mirror fault
------------------------------------------------------------
Cause: with the interpolation_unit fault planted (tests/faults), the model's
step deck lost its operating point at tt. Gmin and source stepping failed
with a singular matrix at the load switch node of a fine comparator
(xadc.xf9.xinp.low), and the transient fallback stopped with the timestep
too small, so the bench gave no figure at all rather than a moved one.

Fix: when the ordinary operating point of the step deck fails, model_post.py
reruns the deck with its operating point from a 2 us transient from zero
(optran with no stepping), keeps the first log as first_run.log, and prints
step_operating_point_from_transient = 1. That operating point converged with
the fault planted. It leaves the hold nodes near 0 V instead of their
initial levels, and the six warm-up cycles charge them. The unfaulted deck
converges in the ordinary way at all three corners.

2.29 Sine comparison sampled at the end of the track pulse
----------------------------------------------------------
Cause: the first run of make model-sine (commit df9f45e) gave the model each
sample at the time its track pulse fell through half the supply, 2.93 ns
after the clock edge at slow. 28 of the 32 codes differed from the
transistors' by up to 5 LSB, with the sign alternating from sample to
sample and the size following the slope of the sine, which is the mark of
a timing offset. Shifting every sample time by -300 ps brought the largest
difference to 2 LSB, because the switch opens before its pulse falls
through half the supply and the hold capacitors lag the input while they
track. The model carries only the share of the previous step, since a
uniform delay costs no SNDR.

Fix: the sine deck also writes the held differential level of the hold
capacitors, and model_sine.py takes the mean delay from each held level back
to the time at which the sine had that level, over the samples on the steep
part of the sine. The model's samples are taken at the end of the track
pulse less that delay, and the difference at the end of the track pulse is
printed as well.

Not fixed: on commit 52492f0 the hold capacitors show an aperture delay of
158.5 ps, and 22 of the 32 codes still differ, by up to 3 LSB, against the
aim of 1 LSB. The differences keep the alternating sign, so about another
150 ps of uniform delay, or a larger share of the previous step at slow
than the full-scale steps give, is still missing from the model's samples.

2.30 Conditionals and subcircuit multipliers in the cell netlists
-----------------------------------------------------------------
Cause: a first slice-based sample-and-hold chose four slices or one with an
.if block on scale. The netlist that sign-off writes from a cell moved the
.if, .else and .endif lines ahead of the instances they held, so both
branches were instantiated and ngspice stopped with "device already
exists". The next version multiplied one slice subcircuit with m={4*scale}.
ngspice passed m to the kit's MOS, which take m, but not to cap_cmim when
the slice was defined ahead of the sample-and-hold, as the sign-off netlist
orders them, so the signal path kept the capacitors of one slice and its
switch gate reached only 1.45 V at tt.

Fix: each device and capacitor of the sample-and-hold carries m={slices}
itself, and the input resistor's width and length follow scale, so that
one netlist serves the signal path and the replicas.

2.31 sample_hold bench stopped at its first time point
------------------------------------------------------
Cause: with the ladder, the comparators and bias_gen in the deck, the
transient stopped at its first time point ("timestep too small", trouble
with node ibref) after the operating point had converged, with gear
integration and with the default alike.

Fix: the maximum step is 25 ps, as in the other benches of the whole
converter. The bench takes 1.5 minutes at tt.

2.32 Static figures read while the follower outputs moved
----------------------------------------------------------
Cause: the first sample_hold bench read follower currents and replica
offsets 1.3 ns before a clock edge, which is 1.1 ns after the latch reset.
The follower outputs were still recovering from the reset kick through the
coarse comparators, and about 15 uA flowed into each signal output through
the comparators' gate capacitance, so the signal followers read 1.4 % below
four times the replicas and the outputs 1.5 to 1.9 mV apart at tt.

Fix: the clock stops twice for 11 ns, and the static figures and the
settled taps are read at the end of each gap. The followers then carry 4.0
times a replica's current within 0.6 % and the outputs agree within 0.55 mV
at tt.

2.33 Power averaged over half a period of the input
---------------------------------------------------
Cause: the power bench averaged over 50 ns of a 9.4 MHz sine, less than
half a period, so the codes below about 24 were never visited, and it
printed only the two supply currents.

Fix: a 12.5 MHz full-scale sine, one period in 16 clock cycles, is averaged
over exactly that period after six cycles. The deck holds the top with a
meter in each block's supply as pd_split.py writes it, and a test keeps the
two alike. It prints each block's current and checks that VDDA gives only
the bench's 20 uA of IBIAS outside the meters. On commit 2476b05 it reads
12.98 mW at tt (`signoff sim signoff/lepfold.toml power --corner tt
--samples 0`, 10 minutes).

2.34 Loop probes driven together
--------------------------------
Cause: with the real mirror units, the comparator loop and the mirror input
loop of each mirror current share one circuit, and every loop shares the
bias lines. Driven together in shared AC runs, as the bench drove every
probe before, the probes moved the mirror and VCP margins by up to 1.1
degrees against probes driven one at a time (ngspice on the loop deck of the working tree on
commit 3a7dcd2).

Fix: each probe is driven on its own, in a voltage run and a current run.
Each of the 26 AC runs solves its operating point again, which took about
10 s with dynamic gmin stepping, so the deck skips gmin stepping and source
stepping solves it in under 2 s. On commit c578930 the bench took 76, 90
and 55 s of wall time at tt, slow and fast, beside one other simulation.

2.35 No operating point in some of thirty mismatch samples
----------------------------------------------------------
Cause: on the cells of commit a2f31b7 the dnl bench found no operating
point at the bottom of the range in samples 12 and 20 of seeds 1 to 30 at
tt. Gmin and source stepping failed, the matrix went singular at the low
end of one preamplifier load (fine comparator 9, whose switch and pull-up
leave that node a weak path to the rails while the power-down lines are
stepped), and the transient fallback stopped with the timestep too small.
A 10 us transient from zero before the first sweep alone did not help, nor
did a larger gmin; with the fixture's leak at 1 Gohm both samples
converged, but the nominal runs of the dnl and folders benches at slow then
found no operating point, as a 1 Gohm leak had done before (README,
section 1.3 of commit a65e431). With 100 Gohm sample 12 and the nominal run
at slow both failed. Which samples fail moved with the leak: on the cells
of commit 1cc2cea, with 10 Gohm, samples 11, 12, 14 and 16 failed and the
planted fault interpolation_weights lost its operating point at slow in
the clean-clone run of d5a1dee, so the faults check failed; with 1 Tohm
(commit 3378259) samples 18, 19, 23 and 27 failed, two at the first sweep
and two at the balanced one.

Tried: a transient fallback with the supplies ramped over 1 us gave samples
their first operating points, but the input sweep then started from a state
with every preamplifier output equal (all 62 codes missing). With the
default pivot threshold an op alone failed at the bottom of the range in
samples 18 and 19, at the top in 24 and at the midpoint in 12 and 15, so
every sample had an operating point at one end at least. A sweep that
restarts from the top of the range where the bottom fails was run on the
thirty samples with the cells of commit 3378259: signoff voids a run with
any ngspice error, so the failed first attempt voided the four, and in them
the bisection after it found every latch offset at the 40 mV end of its
search, so the state after a failed operating point is not clean. A
transient from zero without stepping gave the four samples their operating
point in an op analysis but not as the first point of a dc sweep. None of
the three was kept.

Fix: the relative pivot threshold of the dnl bench is 1e-5 instead of
ngspice's 1e-3, with the fixture's leak at 1 Tohm. On commit cb44e58 all
thirty samples converge and give 0.349 to 0.595 LSB, mean 0.483 LSB, no
missing code; the 26 that converged before give the same figures to four
digits, and samples 18, 19, 23 and 27 give 0.474, 0.439, 0.364 and 0.422
LSB, as with the 10 Gohm leak. In single runs the nominal dnl at slow and
fast gave 0.1414 and 0.2365 LSB, as before, and the planted fault
interpolation_weights 1.21, 1.09 and 1.22 LSB with 16 missing codes at tt,
slow and fast. The clean-clone run of e7d8bab gave the nominal and
ten-sample figures of that of 3378259 to three digits (0.149, 0.141 and
0.236 LSB; 0.422 to 0.587 LSB) and caught the three faults.

3. Layout
=========

3.1 Buried layer notches at the well ties
-----------------------------------------
Cause: the DRC deck grows its own nBuLay inside every NWell, 1 um in from the
edge, and ors it with the nBuLay that the ntap1 PCell draws. Ties placed near
a well edge left notches narrower than 1 um between the two (NBL.a, 240
places).

Fix: each well reaches 1 um beyond its group of devices and its ties sit 2 um
above the row's foot, so the ties' nBuLay lies wholly inside the generated
one.

3.2 Vias off the drawing grid
-----------------------------
Cause: gate vias were spread evenly along the gate strap and devices were
centred in their columns, which put many vias off the 5 nm grid.

Fix: every drawn shape and every PCell origin is snapped to the grid.

3.3 Via4 past the end of a supply track
---------------------------------------
Cause: the supply columns carry three Via4 side by side, and where a column
stood at a track's end the outer via overhung the Metal4 end (V4.c1).

Fix: a supply track reaches 0.4 um past each of its columns.

3.4 Wire loads of the first floorplan
-------------------------------------
Cause: the first floorplan stacked each folder with its own mirrors and
joined every net that spans rows through one spine left of the block. The
crossover outputs 13 to 15 then ran the whole height, and the extracted fine
outputs carried 100 to 190 fF against the 30 to 60 fF of the second one.

Fix: the mirrors sit in two bands that face each other across one output
channel, the second band running backwards, and each net that spans rows
gets its Metal5 column near the middle of its own risers.

3.5 Extracted core slows the dnl bench
--------------------------------------
Cause: Magic extracts every finger as a device of its own and keeps the
shorted dummies, so the extracted core holds 1378 devices against the 399
of the schematic after merging. The dnl bench at tt took 8.6 CPU-minutes on
the first floorplan's extraction and 6.9 on the current one, against 2.5 on
the schematic. A trial netlist of the first floorplan with the parallel
fingers merged and the dummies left out took 4.4 minutes, and removing the
202 floating resistor-body nodes as well saved nothing more.

Fix: `make layout` extracts the core with Magic again (capacitance only) and
merges the result into build/pex/fi_core.spice, which both sign-off
configurations name as the extracted fi_core. The fingers of each device
become one device with m, the 120 shorted dummies are dropped, and the 202
resistor strips and 3919 capacitors are kept, so the netlist holds 266
transistors and the same 6206 fF of wiring as signoff's extraction. Magic's
own merge was not used, because it gives a merged device one finger's
junction area times M, while Magic puts the whole area of a diffusion net on
one finger, and 32 nets came out up to 50% off.

Run side by side with `signoff sim signoff/lepfold.toml dnl --samples 0` on
the loaded machine, the dnl bench gave the same figures on both netlists and
took 36 to 39% less CPU time on the merged one: 373 against 581 CPU-seconds
at tt (commit 6cf34a3, 0.1434 LSB) and 379 against 620 at slow (commit
8d22284, 0.1323 LSB). `signoff run signoff/core.toml -j 2` on commit 8d22284
passed in 720 s, with dnl of 0.1434, 0.1323 and 0.2612 LSB at tt, slow and
fast. The figure at fast was 0.2537 on the same circuit with the capacitors
in another order, so the bench's own spread there is near 0.01 LSB. The
whole-converter benches and CI were not timed again.

3.6 Schematic fault no longer reaches the dnl bench
---------------------------------------------------
Cause: the planted fault interpolation_weights patches cells/fi_core.spice,
whose context held the wire-load capacitor CG that is now removed, so the
patch no longer applies. Even where it applies, every bench simulates the
netlist extracted from the unchanged layout, and kind models runs no LVS, so
the dnl bench would not move.

Fix: the same slip is planted in the layout script (the fault entry of
signoff/lepfold.toml), whose extracted core carries it into the dnl bench.

Since the benches simulate the project's own extraction, signoff checks
that netlist against the schematic, and the layout-script fault failed that
check in the clean-clone run of commit d2c10f3 ("not an extraction of this
cell"), which is an error and not a failing dnl row. A slip in the layout
alone is what the LVS fault of core.toml covers. The fault is a patch to
the mirror in cells/fi_core.spice again, and the layout script draws the
mirror from that netlist, so the drawn and extracted core carry the slip.

3.7 Wiring capacitance of the own extraction
--------------------------------------------
Cause: the first extraction script set Magic's options one by one
(capacitance and coupling only). Magic 8.3.629 then leaves out its
distributed fringe halo, which only "extract do all" turns on, and the
coupling of two crossing wires grows with the halo. A Metal4 track crossing
a Metal3 riser coupled by 40 fF at the kit's 8 um halo instead of 0.05 fF,
and the core carried 1002 pF of wiring instead of 6.2 pF.

Fix: the script starts from "extract do all" and turns off length and
lumped resistance. Every net's total then agrees with signoff's
extraction to 0.1 fF.

3.8 Lost operating points on the merged core
--------------------------------------------
Cause: the dnl bench lost operating points on three forms of the merged
netlist, although all have the same DC solution as Magic's. With the fingers
merged into w and ng, the input sweep at slow failed to start. With the
resistor strips of each mirror unit merged by m, one bisection round at tt
(round 6) and one at slow (round 9) had no result. With the strips kept and
the capacitors sorted, so that every extraction gives the same netlist,
round 1 at slow had no result. Gmin and source stepping failed and the
transient fallback stopped with the timestep too small, in the latches or at
the mirror source nodes next to merged strips. The fingers merged into w and
ng also simulate 6 fF (17%) less gate capacitance on a four-finger 10 um
PMOS, because the kit model divides the outer gate fringe by ng.

Fix: the fingers take m, the resistor strips are kept one by one, and the
347 couplings that Magic prints as 0f are left out, as in signoff's
extraction. Every round and sweep then converges at the three corners,
although dynamic gmin stepping still fails twice at slow and once at fast,
which it did not at slow on Magic's netlist. As in note 2.18 the bench has
little margin here, so a small change to the netlist can move a failure.

3.9 Planted layout faults built side by side
--------------------------------------------
Cause: in the clean-clone run of commit 155ab15 the build of the planted
fault interpolation_weights failed in the kit's PCell library, which could
not find /tmp/bondpad_code_pre.py. The library writes each preprocessed
module into the temporary folder under a fixed name and removes it after
loading, and the planted faults build their layouts side by side, so one
KLayout run removed the file that the other was loading.

Fix: every KLayout run of the layout targets gets a temporary folder of its
own (TMPDIR from mktemp). Three layout builds started together then all
passed.

4. Encoder flow
===============

4.1 Worst slack of each corner
------------------------------
Cause: with CORNERS = slow fast the stock final report (6_finish.rpt) gives
the worst setup slack over both corners only, and no worst hold slack.

Fix: a hook after the final report (POST_FINAL_REPORT_TCL,
flow/corner_slack.tcl) writes the worst setup and hold slack of each corner
from the same extracted session to 6_finish_corners.rpt, which
scripts/encoder_flow.py reads.

4.2 Empty routing report of a clean route
-----------------------------------------
Cause: detailed routing leaves 5_route_drc.rpt empty when no violation is
left, so the file can not tell a clean route from a report cut short.

Fix: the count is read from the route step's metric
detailedroute__route__drc_errors (5_2_route.json). A missing file or key
fails the bench.
