========================================
lepfold design review
========================================

1. Findings and their cover
===========================

The plan was reviewed before design work, and a second review of the plan
followed. Each finding below is kept with its failing case, its severity,
the fix that the design carries and the run that covers it. A run marked
"here" has been made on the current schematic; "to come" names the bench or
part that is not built yet.

The table below holds the findings of the first review (R1 to R10).

+-----+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| #   | Failing case                               | Severity | Fix                                        | Covered by                                   |
+=====+============================================+==========+============================================+==============================================+
| R1  | At ss, 1.08 V, 0 C the end cells starved:  | high     | Follower body on the substrate, pairs in   | op_slow at the slow corner, here (README,    |
|     | the stack needed 1.13 V.                   |          | wells tied to their tails, tails sized for | section 1.2): tails +34 mV. Folder and       |
|     |                                            |          | low Vdsat.                                 | follower sinks are still 19 to 49 mV short.  |
+-----+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| R2  | Offsets budgeted in mV while the errors    | high     | Offsets budgeted as currents, mirrors and  | dnl under ten mismatch samples, here at tt.  |
|     | are currents. DNL sigma 0.4 to 0.54 LSB.   |          | sinks degenerated, comparator DC through   |                                              |
|     |                                            |          | resistors.                                 |                                              |
+-----+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| R3  | Folders 1 to 3 with four cells never       | high     | Five cells in every folder, the fifth held | folders bench (crossings against 4f + 16c)   |
|     | crossed zero: 48 of 63 transitions lost.   |          | saturated from the ladder ends.            | and dnl missing_codes, here.                 |
+-----+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| R4  | Beyond full scale the fine code kept       | high     | Range comparators on the ladder ends force | staircase levels at +-0.45, +-0.52, +-0.6 V  |
|     | counting (code 40 at +0.5 V).              |          | code 0 or 63.                              | and both rails, here at tt; encoder bench.   |
+-----+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| R5  | Settling budget of 0.15 ns a node in a     | medium   | DC step to settle in track and hold, spread| Step responses and the model's ENOB, to come.|
|     | 2.35 ns hold was unreachable.              |          | between fine paths under 10 ps rms.        |                                              |
+-----+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| R6  | Bias lines at the off rail in power-down   | high     | Lines kept at their voltage, PMOS lines by | wake bench with bias-line settling, here at  |
|     | took 28 to 104 ns to recover.              |          | 1/16 keep-alive branches.                  | tt; pd bench at the fast corner.             |
+-----+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| R7  | A high-ohmic ladder without add-back was   | medium   | 11.9 kohm ladder, ladder current returned  | wake bench tap error when VALID rises.       |
|     | too slow to wake.                          |          | from a matched copy.                       |                                              |
+-----+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| R8  | CPU budget ignored the encoder netlist,    | medium   | Power at tt only, faults on short benches, | CPU time of each bench in the README.        |
|     | the dnl runs and fault reruns.             |          | solver and step settings chosen for speed. |                                              |
+-----+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| R9  | The follower line of the power table was   | medium   | Power recounted.                           | power bench, here at tt.                     |
|     | counted 54 % low.                          |          |                                            |                                              |
+-----+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| R10 | The switch pedestal moved the end cells'   | high     | References pass through replicas of the    | op_slow gm ratio of cells 0, 4, 60, 64, and  |
|     | crossings by 3 to 4 LSB.                   |          | whole S/H. Each pair now also sees the full| staircase at the slow corner (to come).      |
|     |                                            |          | differential signal, which rejects the     |                                              |
|     |                                            |          | common-mode pedestal.                      |                                              |
+-----+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+

2. Second review
================

The second review worked five cases through the plan by reading. Each case
was checked with the shortest simulation that shows it, and its status is
given in the table below.

+----+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| #  | Failing case                               | Severity | Fix or status                              | Covered by                                   |
+====+============================================+==========+============================================+==============================================+
| 1  | Each pair saw one side of the signal, so   | high     | Fixed in part. Each pair compares VSP with | folders bench: end crossings within 0.7 LSB  |
|    | cells of a folder were 83 mV apart and the |          | VSN shifted by resistive strings (or the   | at tt (README, section 1.1). At 110 C        |
|    | end crossings moved 2.5 LSB inwards.       |          | reverse), 154 mV apart at the pairs. The   | the tails of the pairs' transfer are wider;  |
|    |                                            |          | string current is eight ladder currents,   | the fast corner is listed as open.           |
|    |                                            |          | so the shifts track the reference span.    |                                              |
+----+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| 2  | An input just beyond full scale with an    | high     | Fixed. The range bits force 0 or 63, and a | encoder bench cases at +-0.402 V with the    |
|    | offset range comparator read as the other  |          | fold estimate below 0 or above 3 is        | range bit late, here.                        |
|    | end (63 for -0.402 V).                     |          | clamped to 0 or 63.                        |                                              |
+----+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| 3  | VALID rose on a count and could flag wrong | medium   | Fixed in the measure. wake_ns runs from PD | wake bench at the latest PD phase, with the  |
|    | codes after wake-up.                       |          | falling to VALID rising, extended past any | input at code centres near each end, here:   |
|    |                                            |          | code with VALID high more than 1 LSB off.  | 42.6 ns at tt and slow, 37.6 ns at fast.     |
+----+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| 4  | The power-down figure left out the 20 uA   | high     | Fixed in the measure: idd_pd_ua counts     | pd bench, which now fails with IBIAS in it.  |
|    | that flows into IBIAS.                     |          | IBIAS. Still open in the design: IBIAS is  | The row is on the pending list.              |
|    |                                            |          | 20 uA by the port table.                   |                                              |
+----+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| 5  | VREFP and VREFN drive bootstrapped         | medium   | Fixed in the port description: the         | sample_hold development bench; staircase and |
|    | samplers, not gate loads.                  |          | switched load of a quarter-scale replica   | wake drive the references through 50 ohm.    |
|    |                                            |          | sampler, source resistance 50 ohm at most. |                                              |
|    |                                            |          | The benches drive them through 50 ohm.     |                                              |
+----+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+

3. Review of the power-down change
==================================

The power-down and wake-up of the plan were rebuilt around a cold wake, and
a review of that change reported four faults. The table below keeps each
with its status on the current circuit.

+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| #    | Failing case                             | Severity | Fix or status                              | Covered by                                 |
+======+==========================================+==========+============================================+============================================+
| P1   | A boost diode at the tails' density adds | high     | Built. PD falling starts an rppd-MIM       | wake bench, every case from the power-down |
|      | gate area with its current. VBPT with a  |          | one-shot of about 13 ns at tt. During it   | steady state (README, section 1).          |
|      | 1 mA boost diode is 31 pF and is still   |          | each heavy line (VBPT, VBP, VCP, VBNH,     |                                            |
|      | 0.145 V short after 10 ns at ss, 1.08 V, |          | VBNS) is driven by a one-stage buffer that |                                            |
|      | 0 C.                                     |          | follows a small replica diode at the       |                                            |
|      |                                          |          | line's own density, and the main diodes    |                                            |
|      |                                          |          | hold the lines afterwards. The light line  |                                            |
|      |                                          |          | VCN has no buffer, and its diode carries   |                                            |
|      |                                          |          | 160 uA.                                    |                                            |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| P2   | A boost counter clocked from CLK in      | high     | Built. The boost is timed by the one-shot, | pd bench at fast with CLK running, VDDD    |
|      | power-down toggles about 15 fF at 200    |          | and nothing moves with CLK behind the gate | share printed (README, section 1).         |
|      | MHz, about 4 uA.                         |          | that PD holds in clock_gen.                |                                            |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| P3   | A header on the encoder supply lets its  | medium   | Built. No header. The clock generator and  | pd bench (VDDD share above); wake bench    |
|      | flops power up in arbitrary states, so   |          | the encoder stay powered and held in       | with VALID from the encoder in d_cosim.    |
|      | VALID could rise early.                  |          | reset, and the widest clock drivers have   |                                            |
|      |                                          |          | 0.18 um channels.                          |                                            |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| P4   | A boost diode fed from IBIAS on VBS      | medium   | Built. VBS stays under the ladder loop     | loop bench: ladder loop 52.2, 56.5 and     |
|      | leaves the string current off by the     |          | with no diode from IBIAS. The ladder       | 52.8 degrees at tt, slow and fast with its |
|      | sheet-resistance spread, 0.3 LSB at the  |          | amplifier runs a 320 uA boost tail during  | normal tail, 48.5, 54.1 and 48.7 boosted   |
|      | ends for 1 %.                            |          | the boost and 160 uA after it.             | (signoff run of commit 95ef7e3); wake      |
|      |                                          |          |                                            | bench tap error when VALID rises.          |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+

4. Review of the first converter
================================

The first whole converter was reviewed by running it as a new user would.
The table below keeps its eight findings with the change that answers each
and the run that covers it; row 9 is a later finding at the crossed corner
slow_hot.

+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| #    | Failing case                             | Severity | Fix or status                              | Covered by                                 |
+======+==========================================+==========+============================================+============================================+
| 1    | Wake was measured after a 40 ns power-   | high     | Fixed in the bench and the circuit. The    | wake bench at every corner: 37.6, 47.3 and |
|      | down only. From the power-down steady    |          | wake bench runs each case from the         | 37.6 ns at tt, slow and fast (README,      |
|      | state the first converter took 67.6 ns   |          | operating point with PD high and the hold  | section 1).                                |
|      | at tt.                                   |          | nodes discharged, at both ends of the      |                                            |
|      |                                          |          | range (codes 4 and 59), with PD 150 ps     |                                            |
|      |                                          |          | before and after a rising CLK edge, and    |                                            |
|      |                                          |          | once more after a 40 ns power-down. Each   |                                            |
|      |                                          |          | case runs 75 or 80 ns past PD falling and  |                                            |
|      |                                          |          | its last three codes must agree. At ss the |                                            |
|      |                                          |          | VBNH line settled too slowly, and its      |                                            |
|      |                                          |          | diode now runs at 160 uA (lepfold design   |                                            |
|      |                                          |          | failures, section 1.33).                   |                                            |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| 2    | Power-down current was 38.4 uA at the    | high     | Rebuilt as the cold wake (P1 to P4), then  | pd and pd_split benches at fast (README,   |
|      | fast corner against 5 uA.                |          | three leakage attempts (lepfold design     | sections 1 and 1.5), on the pending list.  |
|      |                                          |          | failures, sections 1.9, 1.25, 1.34) and a  |                                            |
|      |                                          |          | pull-down on each hold node in power-down. |                                            |
|      |                                          |          | Open: 17.8 uA at fast with the hold nodes  |                                            |
|      |                                          |          | started at a full-scale input, the worst   |                                            |
|      |                                          |          | case after a long power-down. The          |                                            |
|      |                                          |          | encoder's kit cells alone take 2.7 uA.     |                                            |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| 3    | The bootstrapped switch stopped boosting | high     | Fixed. A series device gated by PHIT opens | sample_hold bench, 27 track pulses of      |
|      | at the slow corner after three cycles,   |          | the hold-off path during track, so it no   | full-scale and rail steps: worst boost     |
|      | so function read 32 LSB there.           |          | longer fights the start device.            | 0.889, 0.748 and 0.973 V at tt, slow and   |
|      |                                          |          |                                            | fast (README, section 1.1); function row   |
|      |                                          |          |                                            | at slow (README, section 1).               |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| 4    | Settling from one sample to the next was | high     | In part. The staircase runs its 84 steps   | step, folders, staircase and               |
|      | incomplete, and an end crossing at 110 C |          | as four runs side by side, with levels at  | staircase_ends benches (README, sections   |
|      | was off by more than 1 LSB.              |          | 0.15 and 0.85 of a code after large jumps. | 1, 1.1 and 1.2), on the pending list.      |
|      |                                          |          | End cells moved out by the string units,   |                                            |
|      |                                          |          | mirror units and folder cascodes resized.  |                                            |
|      |                                          |          | The fine comparator's shunt has a quarter  |                                            |
|      |                                          |          | of its gate area, so its output follows    |                                            |
|      |                                          |          | the mirror current, and the staircase      |                                            |
|      |                                          |          | reads 1 LSB at tt, slow and fast (lepfold  |                                            |
|      |                                          |          | design failures, section 1.45). Open: the  |                                            |
|      |                                          |          | step residual at the latch inputs (3.51    |                                            |
|      |                                          |          | LSB at slow on the extracted core) and the |                                            |
|      |                                          |          | end codes at ss, 1.08 V and 110 C, 2 LSB   |                                            |
|      |                                          |          | off when held (section 1.44).              |                                            |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| 5    | Folder and follower sinks were 19 to 49  | medium   | In part. The folder sinks gained headroom  | op_slow bench at slow with --schematic:    |
|      | mV into triode at the slow corner.       |          | from the wider cascodes and the removed    | tails +31.1 mV, folder sinks +64.0 mV,     |
|      |                                          |          | switch. Open: the follower sinks, 45.8 mV  | follower sinks -45.8 mV (README, section   |
|      |                                          |          | into triode. Half-density sinks gave -21.4 | 1.1); follower sinks on the pending list.  |
|      |                                          |          | mV but double the load of VBNH, which sets |                                            |
|      |                                          |          | the wake time at slow (lepfold design      |                                            |
|      |                                          |          | failures, section 1.30). The forward well  |                                            |
|      |                                          |          | bias of the plan is the remaining lever.   |                                            |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| 6    | The ladder current-copy loop had no      | medium   | Fixed. The loop bench opens the fine       | loop bench, worst loop (README, section    |
|      | stability bench.                         |          | comparator input loop, the ladder loop     | 1).                                        |
|      |                                          |          | (normal and boosted tail) and every line   |                                            |
|      |                                          |          | buffer.                                    |                                            |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| 7    | Mismatch DNL reached 0.81 and 0.75 LSB.  | high     | Fixed: four-fold folder sinks, doubled     | dnl bench: ten seeds in CI, thirty by make |
|      |                                          |          | preamplifier pair; 0.595 LSB worst of      | mismatch-wide (README, section 1.3).       |
|      |                                          |          | thirty seeds (lepfold design failures,     |                                            |
|      |                                          |          | section 1.46).                             |                                            |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| 8    | The dnl, folders and op_slow benches     | low      | Fixed. The three decks include             | the three benches.                         |
|      | repeated one fixture.                    |          | benches/core_fixture.spice.                |                                            |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| 9    | Codes 3 and 4 woke in 55.35 ns at ss,    | medium   | Open: a 160 uA ladder amplifier tail met   | wake_ends row (README, section 1.2);       |
|      | 1.08 V, 110 C.                           |          | it (47.1 ns) but put the end codes at fast | pending list.                              |
|      |                                          |          | 2 LSB off; back at 80 uA, 57.1 ns (lepfold |                                            |
|      |                                          |          | design failures, sections 1.47, 1.48).     |                                            |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| 10   | With the 160 uA tail, +374.0 and -374.0  | high     | Fixed: tail back at 80 uA; a shorter       | staircase held levels (README, section 1). |
|      | mV read 63 and 0 at fast.                |          | ladder copy left jumps 2 LSB off at slow   |                                            |
|      |                                          |          | (lepfold design failures, section 1.48).   |                                            |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+

5. Review of the settling, matching and leakage change
======================================================

The first complete converter missed the function row at the slow corner,
the ENOB row and the power-down row. The plan was changed (quarter-scale
reference replicas, the track pulse from the gated clock, a faster
preamplifier, four-fold folder sinks, a footer under the sinks, a header
on the encoder's supply and a PD-phase sweep), and a review of that change
reported six faults. The table below keeps each with its status. Part of
Q3 belongs to the model work, and Q1 to the power-down work, which are not
built yet.

+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| #    | Failing case                             | Severity | Fix or status                              | Covered by                                 |
+======+==========================================+==========+============================================+============================================+
| Q1   | The fi_core footer and the encoder       | high     | To come. The power-down current is split   | pd and pd_split benches at fast after a    |
|      | header alone leave 8.7 uA in the bias    |          | by block in the architecture's budget, and | long power-down with a full-scale input,   |
|      | generator, coarse comparators, latches   |          | the rise of the bias generator and coarse  | every pin metered, to come.                |
|      | and ladder, 2.9 times the analog budget. |          | comparators at a full-scale input is to be |                                            |
|      |                                          |          | traced first.                              |                                            |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| Q2   | Four-fold sinks put about 16 pF on VBNS; | high     | Built. VBNS buffer of 3.2 mA slew and a    | wake bench at slow with VBNS settling      |
|      | the present buffer needs 8 ns to slew it |          | main diode at 5/4 of a sink, twice the gm  | printed: 42.6 ns (lepfold design failures, |
|      | and its diode relaxes with 23 ns.        |          | of the 5/8 diode.                          | section 1.46). The PD-phase sweep was not  |
|      |                                          |          |                                            | rerun.                                     |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| Q3   | At 95 MHz every conversion is a step of  | high     | Built in part. The track pulse starts from | step bench at every latch input, both      |
|      | up to the full range, and three nodes of |          | the gated clock, the preamplifier is a     | directions: 2.31 LSB at slow (commit       |
|      | 0.8 ns leave 0.57 LSB at the strobe.     |          | 20/0.25 um pair on 70 uA, and the fine     | cd88154, lepfold design failures, section  |
|      |                                          |          | comparator input is regulated over the     | 1.39), against 0.1 LSB; on the pending     |
|      |                                          |          | mirror's range. The 0.55 ns node budget is | list. Staircase with full-range jumps and  |
|      |                                          |          | not met at the slow corner. The model's    | edge levels: function row (README, section |
|      |                                          |          | end-of-track ramps are to come.            | 1). Model ramps, to come.                  |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| Q4   | A 2 mV hold rule at a 0.6 ns track at ff | high     | In part. Followers at 0.63 mA, a quarter   | sample_hold bench at every corner: 2.18 mV |
|      | needs about 32 % more follower gm than   |          | more gm at the same density, and a track   | at fast with the 10 um ramp resistor       |
|      | the power table held.                    |          | pulse of 0.77 ns at ff (1.51 ns at ss).    | (lepfold design failures, section 1.42),   |
|      |                                          |          | I_T stays at 50 uA. 2.18 mV is left at ff, | 5.6 mV with 0.6 ns; on the pending list.   |
|      |                                          |          | against the 2 mV of the rule.              | Power bench at tt (README, section 1).     |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| Q5   | Four-fold sinks halve sigma only in      | medium   | Built. 160/1 um sinks on 8/4.4 um rppd,    | dnl bench under ten and under thirty       |
|      | theory (1.8 uA likelier than 1.3 uA), so |          | drawn side by side rather than common-     | mismatch samples (README, section 1.3);    |
|      | the worst draw uses 0.40 of the 0.41 LSB |          | centroid (pending). ENOB is still the row  | model ENOB with each source's share.       |
|      | ENOB budget.                             |          | most at risk.                              |                                            |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| Q6   | At a quarter scale the full-scale        | high     | Built. Three ladder currents at VRP, none  | sample_hold bench at every corner: replica |
|      | add-back counts (nine and six) cut both  |          | at VRN. Each replica is one slice of the   | followers 188 and 144 uA at tt, replicas   |
|      | replica followers off.                   |          | signal path's four, behind four times its  | within 0.25 mV of the signal path (lepfold |
|      |                                          |          | source resistance (lepfold design          | design failures, section 1.36); loop       |
|      |                                          |          | failures, section 1.36).                   | bench, ladder loop; power bench replica    |
|      |                                          |          |                                            | currents.                                  |
+------+------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
