Design failures
===============

Each failure met while designing is kept here with its symptom, its cause and its fix. Figures are from the schematic.

Isolated p-well diode forward-biased in the pump
------------------------------------------------

Symptom
   The closed-loop top bench stopped with "Timestep too small" in the p-well to deep n-well diode of the stage-3 isolation box, and the phase bench at ss_cold stopped at the same device.

Cause
   The n-well of each box was tied to the stage output. The stage output dips below the stage input (the p-well) in every non-overlap gap, so the box diode was forward-biased, and the kit's isolbox model is meant for reverse bias only.

Fix
   Not fixed yet. The n-wells of the boxes of stages 3 and 4 now sit on VOUT, but the top bench (from the 0.5 V preset) still stops in the stage-3 box diode at 1.0 ms at tt, and the startup bench (from 0 V, where VOUT lies below the p-wells) at 1.3 ms. A well switch taking the higher of the stage input and VOUT, and upper stages of PMOS only, have not been run in the closed loop.

Ring bench too long at ff_hot
-----------------------------

Symptom
   The ring bench ran for more than 8 CPU minutes at ff_hot and was stopped.

Cause
   A fixed 600 us transient holds about 3,300 periods at the 548 kHz that the ring reaches at ff_hot.

Fix
   The bench doubles a short probe run until both rings have made 12 rises after the input edge, then measures 10 periods from that record. It takes 17 s at ff_hot.

Phase bench stopped at ss_cold
------------------------------

Symptom
   "timestep too small" 40 to 90 us into every probe run at ss_cold.

Cause
   The step limit followed the length of the run, about 2 us at 20 kHz, and the first driver edges did not converge after such long steps.

Fix
   The probe runs take a step of a thousandth of their length and the final run a step limit of a hundredth of a ring period. ss_cold then runs in 37 s, and tt and ff_hot give the same gaps as before (6.46 % and 4.26 %).

First-cut detector never trips
------------------------------

Symptom
   In the detect bench at tt, READY stayed low while VOUT was ramped to 1.0 V, so no threshold, hysteresis or delay was measured.

Cause
   The first cut compared a tap at half of VOUT against a stack of four short NMOS devices, loaded by a PMOS source mirrored from the divider. A scratch sweep of the long-against-short comparator leg showed the same kind of fault in a different form: a short NMOS of 2.5 um2 (20 um by 0.13 um) already carries more than the Vgs = 0 current of a 2 um by 10 um long NMOS with its gate at VSS, so that leg trips at 60 mV of VOUT at every corner. At a 0.75 V supply any inverter that is not current-starved carries hundreds of nA per um at its trip point.

Fix
   Not fixed yet. The detector needs a trip device whose current at the trip matches a starved leg of about 0.1 nA while keeping 2.5 um2 of area, and it stays in the pending list until then.
