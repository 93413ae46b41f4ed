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
| 5  | VREFP and VREFN drive bootstrapped         | medium   | Fixed in the port description: a switched  | sample_hold development bench (about 11 uA   |
|    | samplers, not gate loads.                  |          | load of about 12 uA at 200 MS/s, source    | at tt, 66 ohm for 0.5 mV); staircase and     |
|    |                                            |          | resistance 50 ohm at most. The benches     | wake drive the references through 50 ohm.    |
|    |                                            |          | drive them through 50 ohm.                 |                                              |
+----+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
