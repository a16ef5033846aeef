Design failures
===============

Each failure met while designing is kept here with its symptom, its cause and its fix. Figures are from the schematic.

Isolation box diode named in "timestep too small"
-------------------------------------------------

Symptom
   The closed-loop top bench stopped with "Timestep too small" near 1 ms at tt naming a diode of the stage-3 isolation box, the phase bench at ss_cold stopped at the same device, and a start-up from 0 V at ss_cold stopped at 41 us naming the box's n-well to substrate diode.

Cause
   Not forward bias of the box. The closed-loop stop came with and without the boxes in earlier trials, and the runs below show the same for the start-up from 0 V: at ss_cold and 300 mV, with ngspice's step limit at 5 us (the tstep of ``.tran 5u``), the run stops with the n-wells on VOUT (18 us, p-well to n-well diode named), with the n-wells on their own p-wells (89 us, n-well to substrate diode named) and with both boxes removed (45 us, node vin named). With a step limit of 0.5 us all three reach VOUT = 0.5 V at 2.559 to 2.560 ms. At ss_cold the open-loop stops come with step limits of 2 us and more and go with 1 us and less (the ring period is 49 us there); ngspice names a different device (or a node) in each run, and in pump bench probes with a step of 2 to 4 us it named the p-well to n-well diode of a box whose two wells are tied together, so the named device is not the cause. The same cause stopped the phase bench (below) and the pump bench probes. The closed-loop stop near 1 ms at tt is not explained by these runs: at tt the open-loop start-up runs through with a 5 us limit, and the top bench was not rerun here.

Fix
   The benches limit the step to about a hundredth of the ring period (phase, pump; the start-up scratch runs use 0.5 us). For the design review the n-well of each box is now tied to its own p-well (the stage input), so the p-well to n-well diode has no voltage across it and the n-well to substrate diode is reverse-biased from 0 V upwards, whatever VOUT does. This moved no figure: pump net current at tt 25.906 nA with the n-wells on VOUT against 25.908 nA on the p-wells (same bench), phase gap at tt 6.450 against 6.448 %, and after the change phase gaps 6.45, 7.15 and 4.26 % and frequencies 120.5, 20.3 and 548.0 kHz at tt, ss_cold and ff_hot, core leakage 4.59 nA at tt. The closed-loop top and startup benches have not been rerun: they hold the detector, which is being redesigned, and their ``.tran 5u`` still sets a 5 us step limit.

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

Pump bench ran for more than 15 minutes at ss_cold
--------------------------------------------------

Symptom
   The pump bench at ss_cold ran past 15 minutes with no error, while the phase bench at 0.75 V took 78 s.

Cause
   The probe runs took a step of a two-hundredth of their length, 2 us and more from the second probe on, and each of those ended in "Timestep too small" between 19 and 139 us (the cause above). ngspice's control loop goes on after a failed run, so the ring never showed four rises, the probes doubled to 25.6 ms, and the period formula, with no rises, gave 25.6 ms, so the final run was set to 2.07 s (80 such periods).

Fix
   The probes take a step of a thousandth of their length and start at 100 us, three rises give the period, the final run has a step limit of a hundredth of a period and lasts from the first rise for 36 periods (the net current settles within 0.5 % in 13 periods after the first rise at every corner), and a failed probe or a short final run writes no record, so the post step fails at once. net_na at 300 mV is 25.91 (tt), 3.53 (ss_cold) and 73.71 (ff_hot) nA, in 57, 62 and 80 s with the three corners run at once. With the step limit at a half, a quarter and an eighth of this the figure is 26.07, 26.25 and 26.18 nA at tt, and at a half and a quarter 3.56 and 3.57 nA at ss_cold, so it reads about 1 to 1.5 % low. No rshunt is used.

Start-up from 0 V stopped at 41 us at ss_cold (DR-27)
------------------------------------------------------

Symptom
   The chain with STOP at VSS, the 20 pF storage capacitor and the 0.5 nA load, started from 0 V on every node, stopped at ss_cold with "Timestep too small" at 41 us naming the stage-3 box's n-well to substrate diode.

Cause
   The 5 us step limit that ``.tran 5u`` sets, as shown under the isolation box above. At ss_cold and 300 mV with that limit, the run stops with the box on VOUT, on its p-well and removed, and with a 1 us (39 us) or 100 us (661 us) generator edge in place of 10 us; with a 0.5 us limit all of these run (2.551 ms to 0.5 V with the 1 us edge, 2.641 ms with the 100 us edge). A start from an operating point in place of uic stops with either limit (130 us at 5 us, 543 us at 0.5 us, node vin named): with VIN at 0 V the ideal 0.5 nA load pulls VOUT to -1.60 V and the stage outputs to -0.13, -0.25 and -0.44 V at the operating point, which forward-biases the n-well to substrate diodes of the boxes. That start is an artefact of the ideal load, not of the circuit, and the start from 0 V on every node (uic) is the case of DR-27. At ss_cold a 2 us limit still stops (46 us), while 1 us, 0.5 us and 0.25 us reach 0.5 V at 2.561, 2.559 and 2.559 ms. At tt the 5 us limit runs through (0.327 ms to 0.5 V, as with 0.5 us).

Fix
   A step limit of 0.5 us (about a hundredth of the ss_cold ring period). From the generator edge at 0 V, without the detector, VOUT reaches 0.5 V at every corner: 0.327 ms (tt), 2.559 ms (ss_cold) and 0.093 ms (ff_hot) at 300 mV, and 0.079, 0.214 and 0.042 ms at 400 mV. The startup bench (benches/startup.sp) still has ``.tran 5u 60m uic`` and needs the same limit (``.tran 5u 60m 0 0.5u uic``) when it is rerun with the new detector.

