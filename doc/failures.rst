Design failures
===============

Each failure met while designing is kept here with its symptom, its cause and its fix. Figures are from the schematic, run with ``signoff sim`` or with a scratch copy of the named bench.

Start-up from 0 V stopped in the isolation box diode
----------------------------------------------------

Symptom
   The chain with STOP at VSS, started from 0 V at ss_cold and 300 mV, stopped with "timestep too small" at 41 us naming the n-well to substrate diode of the stage-3 isolation box. The closed loop at tt stopped near 1 ms in the same box.

Cause
   The 5 us step limit that ``.tran 5u`` sets, not the box. With that limit the start-up stopped with the box n-wells on VOUT (18 us), on their own p-wells (89 us) and with both boxes removed (45 us), each time naming another device. A 2 us limit still stopped (46 us). Limits of 1, 0.5 and 0.25 us all reached VOUT = 0.5 V at 2.56 ms.

Fix
   The closed-loop and start-up benches cap the step at 0.5 us. The box n-wells are tied to their own p-wells, which moved no figure (pump net current at tt 25.906 nA before, 25.908 nA after).

Ring bench too long at ff_hot
-----------------------------

Symptom
   The ring bench ran for more than 8 CPU minutes at ff_hot and was stopped.

Cause
   A fixed 600 us transient holds about 3,300 periods at the 548 kHz that the ring reaches at ff_hot.

Fix
   The bench doubles a short probe run until both rings have made 12 rises after the input edge, then measures 10 periods from that record.

Phase bench stopped at ss_cold
------------------------------

Symptom
   "timestep too small" 40 to 90 us into every probe run at ss_cold.

Cause
   The step limit followed the length of the run, about 2 us at 20 kHz, and the first driver edges did not converge after such long steps.

Fix
   The probe runs take a step of a thousandth of their length and the final run a step limit of a hundredth of a ring period. tt and ff_hot give the same gaps as before (6.46 % and 4.26 %).

Pump bench ran for more than 15 minutes at ss_cold
--------------------------------------------------

Symptom
   The pump bench at ss_cold ran past 15 minutes with no error.

Cause
   Every probe run after the first stopped with "timestep too small" (the step limit above). ngspice's control loop carries on after a failed run, so no ring rise was ever counted, the probes doubled to 25.6 ms and the final run was set to 2.07 s.

Fix
   The probes take a step of a thousandth of their length, the final run has a step limit of a hundredth of a ring period, and a failed probe writes no record, so the post step fails at once. Halving the step limit three times moved net_na at tt by at most 1.3 %.

Top bench wrote every node
--------------------------

Symptom
   The top bench wrote 49 MB of raw data per simulated ms, every internal node included.

Cause
   ``delete all`` removes the save list together with the stops, and a ``resume`` after the run has ended starts a new run. A resume after a pause with the saves deleted still wrote 19 vectors, while a resume after the end wrote 296.

Fix
   The control block resumes only after a stop that was met before the end time, and bounds a run in which READY never rises by a point count. The raw file now holds the listed nodes only (under 1.3 MB per ms).

First-cut detector never trips
------------------------------

Symptom
   In the detect bench at tt, READY stayed low while VOUT was ramped to 1.0 V.

Cause
   The first cut compared a tap at half of VOUT against a stack of four short NMOS devices. A short NMOS of 2.5 um2 already carries more than the zero-Vgs current of a long NMOS, so a long-against-short leg trips at 60 mV of VOUT at every corner.

Fix
   The detector was replaced by the PTAT comparator (one long NMOS unit on a 2/9 tap against 39 units on VSS, mirror 1:4).

READY never fell at ss_cold
---------------------------

Symptom
   With a 1:13 mirror and a zero-Vgs tail of 2 um by 2 um, the detect bench at ss_cold saw READY rise at 0.731 V but not fall by 0.4 V on the 100 V/s falling ramp.

Cause
   The reference branch carried a fourteenth of a 14 pA tail, about 1 pA, so the comparator's output node recovered too slowly to follow the ramp. Raising the reference share to a fifth (mirror 1:4, 39 units) with a tail of long zero-Vgs devices moved the fall to 0.415 V.

Fix
   That change, and a falling-slope boost (next note). With the later changes the fall at ss_cold is 0.553 V (hysteresis 123 mV, falling lag 17 mV).

Falling-slope boost carried no current
--------------------------------------

Symptom
   A second 1 pF capacitor from VOUT into a PMOS diode left the fall at ss_cold unchanged.

Cause
   The diode's node followed VOUT, so the capacitor saw no voltage change. In a deck with that capacitor alone on a 100 V/s fall the source current was 3e-14 A.

Fix
   The rising-boost capacitor's node drives a common-gate NMOS while VOUT falls, and its current is taken by the PMOS diode and mirrored into the tails. The fall at ss_cold moved from 0.431 V to 0.521 V.

Detector drew 1.85 nA at tt
---------------------------

Symptom
   With VOUT held at 0.68 V at tt the detector drew 1.85 nA, above the 1.5 nA budget.

Cause
   The boost diodes rest at 0 V, so their 2 um long mirrors carried their zero-Vgs current (about 150 pA per um) into the tail at all times. A deck that sensed each device on VOUT showed the mirror outputs carrying 1.0 nA where the pair needs 0.4 nA.

Fix
   Boost diodes and their copies are 0.13 um long. The detector then drew 0.95 nA in the same deck, and with the later boost changes the lag bench reads 1.15 nA with READY low and 1.32 nA with READY high.

READY rose to 38 mV at power-up
-------------------------------

Symptom
   In the detect bench at tt, READY reached 38 mV with VOUT at 0.08 V.

Cause
   The buffer's pull-up (0.5 um) left its output 60 mV below VOUT, so the output PMOS conducted while the limited pull-down was off.

Fix
   A 2 um pull-up on the buffer and a 0.5 um long output pull-down. READY then stayed under 4 mV at tt, ss_cold and ff_hot in the same bench.

READY kicked by the input edge
------------------------------

Symptom
   At the start of the startup bench at tt, READY rose to 98 mV within 12 us while VOUT was 3 mV, and the bench's stop was met at once.

Cause
   The input edge couples onto READY through the stop gates of the core while the detector has no supply to hold it. A 100 fF capacitor from READY to VSS cut the kick to 24.8 mV in the same run.

Fix
   The capacitor stays in the detector, and the bench's stops are armed only once VOUT has passed 0.3 V.

Detect bench stopped at the regenerative edges
----------------------------------------------

Symptom
   "timestep too small" at the rising threshold in 29 of 30 mismatch samples at tt with a 10 us step limit, and at the falling threshold at tt with 2 us.

Cause
   The hysteresis switch closes a regenerative loop, and long steps do not converge across it. With 2 us the first sample completed, and with 1 us the falling edge at tt did too.

Fix
   The detect and lag benches cap the step at 0.5 us, because 1 us still stopped some mismatch samples at the falling edge at ff_hot.

Closed loop stopped at ss_cold with 400 mV input
------------------------------------------------

Symptom
   The top bench at ss_cold and 400 mV stopped with "timestep too small" at 11 ms in the stage-3 box diode, while READY fell at 0.15 V/ms.

Cause
   READY's pull-down was limited by a zero-Vgs device that carries 16 pA at ss_cold, too little for the 100 fF on READY, so the ring restarted against a READY at mid-level. With the limit biased from the tap the same run completed (peak 0.964 V, two cycles).

Fix
   The output stage's limit took its gate from the tap. That run completed, but once the detector's wire loads and a stronger boost were added the stop came back at 8.9 ms, and biasing the two inner stage limits from the tap as well stopped the loop at every corner, so only the output stage's limit keeps its gate on the tap and the row stayed open. On the extracted core the same run stopped at 25.2 us, just after the input edge, with the pump nodes between 0.02 and 0.69 V and the ring's first clock edge under way. In scratch copies of the top bench at ss_cold and 400 mV, ``.option gmin=1e-14``, ``chgtol=1e-16`` and ``method=trap`` each carried the first 30 us, while ``itl4=100``, ``abstol=1e-14``, ``maxord=2`` and ``vntol=1e-7`` did not. With gmin at 1e-14 the whole run completed with two cycles and a peak of 0.887 V in 6.6 minutes (chgtol took 8.2 minutes), and tt and ff_hot gave the same cycles and peaks within 0.3 mV. The top bench sets gmin to 1e-14.

Falling threshold at ss_cold depends on where the ramp turns
------------------------------------------------------------

Symptom
   At ss_cold the falling threshold of the 100 V/s ramp moves with the ramp's shape while the rising threshold stays at 0.6763 V. In scratch copies of the detect bench (schematic, ``signoff sim`` at ss_cold) a turn at 1.0 V held 0.5 ms gave 0.5536 V (122.7 mV of hysteresis, the bench as committed), a turn at 1.0 V held 2.5 ms gave 0.5617 V (114.7 mV), a turn at 0.95 V gave 0.5264 V (150.0 mV) and a turn at 0.9 V gave 0.4847 V (191.7 mV). The lag bench's 10 V/s segment after a hold at mid-hysteresis reads 0.5706 V. At tt and ff_hot the 0.95 V turn moved the falling threshold by less than 0.2 mV.

Cause
   The rising and falling boosts share one bias node. While VOUT rises at 100 V/s the rising boost's diode holds that node at +0.26 V, and once VOUT turns down the node must be pulled about 0.46 V lower, to -0.2 V, before the common-gate device of the falling boost conducts. Until then the comparator falls on its DC tail alone. In the waveforms the falling edge came 0.1 to 0.4 ms after the node passed -0.19 V in both the 0.9 V and the 1.0 V turn. A diagnostic current source in a scratch copy that took the node to -0.2 V within 0.3 ms of the 0.9 V turn moved the falling threshold from 0.4847 V to 0.5667 V (109.7 mV), close to the 10 V/s figure, so the boost's dead band is the cause. The divider is not: the tap stayed at 0.221 to 0.224 of VOUT in both turns.

Fix
   Open. A falling boost that conducts from the turn needs its own node whose rest level does not depend on the rising current. The hysteresis row is read on the committed ramp and is met, and the open item stays in the pending list with these figures.

READY above 30 mV at power-up with 400 mV input
-----------------------------------------------

Symptom
   Before its first rise READY reached 38.9 mV at tt and 31.9 mV at ss_cold with 400 mV input on the schematic (startup bench, runs of the clean-clone sign-off that the ready_false row did not judge, since it looked at each corner's own input only). On the extracted core it reached 35.5 mV at tt and 300 mV, 54.8 mV at tt and 400 mV and 37.8 mV at ff_hot.

Cause
   The input edge couples onto READY, which nothing drives while VOUT is near 0 V, mostly through the gates of the two STOP-gated PMOS of the phase generator's NOR stacks (1.6/1 um, source on VIN). The extraction added STOP's wiring capacitance to VIN (2.46 fF), clk (2.41 fF) and clkb (2.34 fF). With those two devices drawn at 0.8/0.5 um in a scratch copy, READY's highest level at tt and 400 mV fell from 38.98 to 13.82 mV on the schematic.

Fix
   The two stop devices are 0.8/0.5 um, the same w/l and drive in a quarter of the gate area. The STOP track is shielded from the clock tracks and the VIN rail in the layout. The ready_false row is judged at 300 and 400 mV at every corner. On the redrawn, extracted core (``signoff sim`` of the startup bench) READY's highest level before its rise is 7.7 and 12.4 mV at tt, 7.5 and 10.8 mV at ss_cold and 4.6 and 8.7 mV at ff_hot, at 300 and 400 mV. STOP's extracted coupling is 0.47 fF to VIN, 0.14 fF to clk and 0.06 fF to clkb, and 18.6 fF to VSS.

Leak bench stopped at 0 C and 300 mV
------------------------------------

Symptom
   At the crossings ss at 0 C and 300 mV, fs at 0 C and 300 mV and ss at 0 C with bcs capacitors the leak bench stopped with "timestep too small" within 50 us in the stage-3 box diode, and then printed ``core_leak_na = -0`` from a measure that had not run.

Cause
   The bench had no step limit, so the 10 us default applied, the case of the first start-up failure above. With a 0.5 us limit the same bench completed at ss_cold (0.278 nA).

   On the extracted core, with 0.5 us, the crossings still stopped twice: ss at 0 C and 300 mV with bcs capacitors at the stop edge (300.5 us), and ff at 70 C and 400 mV at the input edge (2.6 us). In scratch copies gmin at 1e-14 carried the first (0.276 nA) but not the second, and gmin at 1e-14 with a 0.25 us limit, or with ``method=trap``, carried the second (185.46 nA both), while ``chgtol=1e-16`` ran past five minutes.

Fix
   The leak bench caps the step at 0.25 us, sets gmin to 1e-14 and prints its figure only when the run has reached its end. At tt it reads 4.577 nA with gmin at 1e-14 and 4.577 nA in the clean-clone run without it.

Start-up from 0 V stopped again on the extracted core
-----------------------------------------------------

Symptom
   With the first drawn core the startup bench at ss_cold and 400 mV stopped with "timestep too small" at 27.9 us, naming the stage-3 box diode, while the schematic had completed. The pump nodes stood between -8 mV and 0.24 V at the stop, so no junction was forward-biased. The redrawn core stopped the same way at 25.2 us.

Cause
   The 0.5 us step limit. In scratch copies of the first drawn core, limits of 0.4 and 0.25 us completed the same run with peaks of 0.746412 and 0.746423 V and READY at 0.4338 ms in both. With the redrawn core 0.25 us completed it (peak 0.74662 V, READY at 0.4323 ms).

Fix
   The startup bench caps the step at 0.25 us. On the first drawn core its run at ss_cold and 400 mV took 189 s against 167 s with 0.4 us.

Detect bench stopped with a 2 us step limit
-------------------------------------------

Symptom
   With the step limit of the detect bench raised from 0.5 to 2 us, to shorten its 93 runs in CI, mismatch sample 2 at ff_hot and sample 14 at tt stopped with "timestep too small" at READY's falling edge (9.32 and 10.50 ms), naming VOUT; 4 of 30 samples at ff_hot and 1 of 30 at tt gave no value (``signoff sim`` of the detect bench on the schematic, 30 samples at each corner). With 1 us the nominal run completed, but an earlier trial had lost mismatch samples at ff_hot with 1 us as well.

Cause
   Not traced beyond the timestep control: in copies of the two stopped runs, the truncation-error tolerance trtol at 1 in place of ngspice's default 7, with the same 2 us limit, let both finish (0.825342 V rise and 69.95 mV hysteresis at ff_hot sample 2, against 0.825367 V and 69.88 mV with 0.5 us), while maxord=2 and gmin=1e-14 did not.

Fix
   The detect bench sets trtol to 1 with a 2 us limit. All 93 runs finished, and the nominal figures moved by at most 0.1 mV from those with 0.5 us (rise 0.828053, 0.676348 and 0.723549 V, hysteresis 67.68, 122.59 and 78.51 mV at ff_hot, ss_cold and tt); the mismatch figures are 0.8602, 0.6548 and 0.7005 V. A run takes about 11 s against 34 s.

Detector with each edge armed on its own
----------------------------------------

Symptom
   The detector misses the rows that judge its history. At ss_cold READY does not fall above 0.45 V after the detect ramp turns 30 mV above the rising threshold, and in the closed loop at 400 mV the rise level climbs from cycle to cycle (drift 28.4 mV at tt and 44.1 mV at ss_cold). Six attempts at a detector whose edges are each armed on their own were run and none landed. The detector is unchanged.

Cause
   The landed cause is the shared boost node (see "Falling threshold at ss_cold depends on where the ramp turns"). The attempts failed for the reasons below, each shown in scratch copies of the detect bench (schematic detector, 100 V/s with the turns at 1.0 V and 30 mV above the rising threshold, and a 10 V/s ramp for the lag) and of the top bench (extracted core).

   1. Ideal bias currents, as a trial of the principle only. A tail of 360 pA and stage limits of 90 pA at every corner, the rising boost node held from below by an NMOS follower from VOUT on a two-diode replica fed with 20 pA, and the falling boost removed. The history was gone: hysteresis after the 1.0 V and the low turn 123.3 and 118.9 mV at ss_cold, 86.1 and 85.8 mV at tt, 68.4 and 68.4 mV at ff_hot, rise again -1.6 mV at ss_cold. The falling lag at ss_cold was 38 mV, and a tail of 600 pA and 1 nA cut it only to 31.7 and 27.6 mV. The waveforms showed O1 rising about 0.35 V on a current difference that grows from zero. A cascode on the mirror's reference drains did not help (35 mV), while a pull-up into O1 copied from a 0.25 pF slope capacitor (G x C 0.5 pF) did: falling and rising lag 13.7 and 14.4 mV at ss_cold, hysteresis 86.2 and 88.7 mV. With this detector the top bench at 400 mV rose at 0.800, 0.819, 0.805, 0.820 and 0.820 V at tt and at 0.745, 0.751, 0.743, 0.750 and 0.744 V at ss_cold (drift 14 and 8 mV, peaks 0.820 and 0.751 V).
   2. A self-biased reference in place of the ideal currents: a PMOS self-cascode pair over a PTAT pair at a density ratio of 33, closed by an NMOS mirror of 0.3/400 um stacks, giving 0.41, 0.48 and 1.42 nA at 0.9 V at ss_cold, tt and ff_hot for 0.10, 0.12 and 0.39 nA of its own. On its own bench it restarted after a dip to 0.3 V at ss_cold only at 0.727 V, above the rising threshold. In the detector, READY chattered at ff_hot on the 10 V/s ramp (hysteresis 0 to 5 mV) in every variant that kept the 2/1.5 um mirror. The waveforms showed O2 rising while O1 stayed 60 to 90 mV below VOUT, because the PMOS mirror ran at 75 to 80 mV of source-gate voltage on the small tail. The chatter stayed with an ideal 360 pA source in place of the reference's tail output, so the tail's size and not the reference's output was the cause. Mirror devices of 1/3 um instead of 2/1.5 um removed it at 100 V/s (hysteresis 69.8 and 69.9 mV at ff_hot, 101.1 and 102.4 mV at ss_cold, 74.3 and 74.7 mV at tt, rise again -2.4 mV at ss_cold), but the falling lag at ss_cold stayed at 21 to 25 mV, and in 9 of 13 runs at ff_hot (and in all three with gmin at 1e-14) ngspice stopped with "timestep too small" at the rising edge, with O2 and the limit nodes L2 and L3 rising together. The detector drew 3.97 nA at 1.0 V at tt.
   3. No reference: the falling boost on its own 0.25 pF node, armed by a common-gate device on a replica stack fed by a zero-Vgs PMOS (0.3/2, 1/0.5 and 2/0.13 um were tried), the rising node held by a follower on the same stack. tt and ff_hot were free of history (84 to 92 mV and 69 mV at both turns), but at ss_cold the replica carried femto- to picoamperes, both armed nodes fell with VOUT (the falling node from 0.219 to 0.011 V in 2 ms after the low turn), READY did not fall above 0.45 V after the low turn, and the 1.0 V turn gave 121 to 143 mV with a falling lag of 28 to 50 mV.
   4. The landed shared node with only the follower added. The follower holds the node above the falling boost's conduction, so at ss_cold the 1.0 V turn gave 125 and 187 mV of hysteresis (0.3/2 and 1/0.5 um feed) and the rise again moved by +24.8 mV with the weaker feed.
   5. Arming currents taken as a fixed fraction of the zero-Vgs tail (a 1/10 um zero-Vgs NMOS, 11 pA at ss_cold, into a PMOS mirror and a replica stack of two 2/0.13 um diodes), a follower with an unmirrored 1/10 um bleeder on NB, the falling boost on its own 0.22 pF node with its common-gate device on the replica, and an offset sink (4.4/0.13 um, 2.2 times the falling node's diode against a copy of 2) that keeps the standing current out of the tail and of a 1.5 times pull-up into O1. In ``signoff run`` of a scratch copy it met every detect and lag row at the three corners with its nominal figures: hysteresis 91.4, 81.4 and 67.9 mV and after the low turn 91.2, 102.3 and 68.0 mV at tt, ss_cold and ff_hot, rise again -1.35 mV at ss_cold, lags at most 15.1 mV rising (ss_cold) and 19.4 mV falling (tt), and the skewed corners within their rows. Its supply with READY high rose to 1.77 nA at tt and 41.5 nA at ff_hot (1.32 and 32.4 nA landed), and 0.19 nA at 0.9 V at ss_cold. In scratch copies of the top bench at 400 mV the peaks of cycles 2 and 3 were 0.813 and 0.826 V at tt and 0.818 and 0.826 V at ss_cold (drift 13.4 and 7.9 mV). It did not land. Under the 30 mismatch samples at ss_cold the hysteresis after the 1.0 V turn spread from -122.6 to 139.5 mV and after the low turn from 50.9 to 152.7 mV (mean and three sigma 31 to 170 mV). The offset's margin of 10 % is smaller than the current mismatch of its 0.13 um devices estimated from their area (about 25 % sigma), but no run isolated a cause. The same devices at 1 um length, with margins of 2.4 and 2.6, lost the falling edge at ss_cold altogether (no fall above 0.45 V in 29 of 30 samples). Wider 0.13 um devices (4 against 9.6 um, 8 against 19.2 and 20.8 um) kept a sigma of 22 to 31 mV after the low turn and 42 to 49 mV after the 1.0 V turn at ss_cold, so the offset pair alone does not set the spread. A 0.21 pF falling capacitor moved the drift at ss_cold from 8 to 25 mV. Sample 7 at ff_hot stopped with "timestep too small" at the second rise, which a tighter abstol and vntol in a scratch copy of the bench carried through.

   6. Attempt 5 with its mismatch traced. A series gate source of one sigma of VT on one device at a time, at ss_cold with nominal models, moved the hysteresis after the 1.0 V and the low turn by about 21 and 10 mV for each of the two 0.5/0.13 um devices that mirror the falling boost into O1's pull-up (xnbf and xno, 15.3 mV of sigma), and by 6 mV or less for every other device. The tap's 2/9 ratio multiplies their offset on VOUT. Longer devices there leak more at ff_hot, where the kit's reverse short-channel effect gives a 1/1 um NMOS 4.8 nA at zero Vgs against 0.56 nA at 1/0.13 um, and moved the rise at ff_hot to 0.935 V. Every device gated by NBF was therefore made two 0.13 um devices in series at twice the width, and the common-gate device 2 um wide. In 30 samples at ss_cold the hysteresis after the low turn was then 77.2 to 135.5 mV (mean and three sigma 68.4 to 143.8 mV, within its row) and after the 1.0 V turn 67.0 to 131.4 mV. Nominally it gave 92.3, 102.3 and 67.7 mV after the low turn at tt, ss_cold and ff_hot, but its supply with READY high rose to 1.92 nA at tt (limit 1.5 nA), its falling lag at tt was 19.78 mV (limit 20), and one of 30 samples at ff_hot stopped with "timestep too small". The skewed corners, the closed loop and the drift were not run, so it did not land.

Fix
   Open. Attempts 1, 2, 5 and 6 show that arming each edge on its own removes the history at the nominal corners. Attempt 1 needed a bias of about 0.3 to 0.4 nA at ss_cold that also keeps the PMOS mirror above about 0.1 V of source-gate voltage at ff_hot, with a reference that restarts below the rising threshold after a dip. Attempt 6 holds attempt 5's offset under mismatch at ss_cold by stacking the NBF devices, and needs its supply at tt brought back under 1.5 nA and the closed loop run. The rows hyst_low, hyst_low_mismatch, rise_again, drift and hyst_low_skew stay in the pending list with these attempts.

Planted detector fault voided by the low-turn pass
--------------------------------------------------

Symptom
   In the clean-clone CI run at 0c48e54 the faults check failed: with the divider diode drawn as an NMOS, all three detect runs stopped with "turn equals what?", so no row went from pass to fail and the fault counted as not caught.

Cause
   The detect bench sets its low turn from READY's first rise, and under the fault READY never rises. The measure of the first rise failed, the turn was left undefined and ngspice stopped. A scratch copy with the fault applied by hand gave the same stop, and the bench as it was before the low-turn pass reported "the measures found nothing" instead, which the faults check counts as a fail.

Fix
   The first run sets the turn level to 0.97 V before its measure, so a detector that never rises keeps that level and the second run makes the full pass. Both measures are listed in the bench's may_fail. ``signoff run --only faults`` in a scratch copy then caught the fault (PASS faults, 1 of 1), and the clean-clone run at e81d93e passed.

Model stalled below the rising threshold at ff_hot
--------------------------------------------------

Symptom
   The model bench at ff_hot and 300 mV printed startup_ms = 1000: READY never rose, although the pump's net current at 0.75 V was about 50 nA.

Cause
   The detector's supply is taken at the pump's held levels, and the level at 0.85 V lies above the 0.835 V rising threshold. There READY was high and the comparator near balance, and the supply read 76.7 nA against 28.4 nA at 0.75 V. The model interpolated that point as a READY-low current, which just below the threshold equals the pump's net current, so VOUT settled below the threshold. With the same block parameters and the READY-low table held at its last point below the threshold, the model gave 0.266 ms (signoff sim of the model bench at ff_hot).

Fix
   The model's runner holds the READY-low supply table at its last point below the rising threshold, and the model uses the supply measured with READY high once READY has risen. A test with a large supply point above the threshold guards it.

Delay fit failed under the planted pump fault
---------------------------------------------

Symptom
   In ``signoff run`` at 5a7dfeb the faults check failed for the pump fault on the model: at ff_hot the model bench exited with "the delay fit puts the knee at the end of its range", so startup_time gave no value instead of a miss.

Cause
   The detector's delay is fitted over the lowest four ramp slopes and every slope up to twice the loop's slope, which comes from the pump's current. With the pump's capacitors at a tenth of their side only the four lowest slopes (0.02 to 0.3 V/ms) were left, and over them the delay at ff_hot does not fall (trip levels 0.8352, 0.8359, 0.8375 and 0.8420 V), so the knee went to the top of its range and the fit refused it. With the fit accepting a knee at the top, a scratch copy with the fault applied gave 1000 ms at ff_hot at 300 and 250 mV.

Fix
   A knee at the top of its range is taken as a delay that does not fall over the fitted slopes. A knee at the bottom, a delay without a DC part, still fails the run.

Delay fit refused at 350 and 400 mV at tt
-----------------------------------------

Symptom
   ``make sweep`` at 5a7dfeb stopped at tt: the model bench at 350 and 400 mV exited with "the delay fit misses a trip level by 3.15 mV".

Cause
   At the higher inputs the loop's slope is faster, so the fit takes slopes up to 4.7 V/ms, where the form rise_v + s tau0 / (1 + s / s_knee) misses one trip level by 3.15 mV against a tolerance of 3 mV. The fit itself was not at fault. With a tolerance of 5 mV, 1 us of a 40 us delay at that slope, the same runs gave 0.273 and 0.144 ms at 350 and 400 mV (``make sweep`` at be22518).

Fix
   The fit's tolerance is 5 mV, and the residual at each fitted slope is printed in the model bench's log.
