Design review
=============

The plan of the cold-start pump was reviewed before any circuit was designed, by reviewers who had only the requirements and the plan and who worked concrete failing cases through it. A second reading of the plan and the specification added two more cases (R2-1 and R2-2). Each finding below has its failing case, its severity, the fix that went into the plan or the circuit, and the run that covers it with that run's result. Results name the bench and the corner and come from the schematic (no layout exists yet).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR-1
     - At ff_hot the pump needs only 5 to 8 ring periods from the 0.5 V preset to READY, and the transistor run holds the input edge, the detector delay and the charging of the pump's inner nodes, which a fixed Thevenin model lacks, so the model's error reaches 30 % at ss_cold and over 100 % at tt and ff_hot.
     - blocks a binding row
     - The agree bench will settle VIN, hold VOUT at 0.5 V through a bench switch for 50 ring periods and count both times from the release. The model will step once per half ring period with the detector and stopping delays taken from block runs.
     - Not built yet. The model and the agree bench come with the model, and model_agreement stands in the pending list until then.
   * - DR-2
     - Start-up from 0 V at ss_cold and 300 mV with the detector's output inverter conducting, so READY follows VOUT; a STOP device in series with a ring pull-up then slows the ring fifty times and VOUT stalls below 0.5 V.
     - blocks a binding row
     - STOP acts on the ring only through a short-channel pull-down on the fifth stage. The detector holds READY at VSS by construction from VOUT = 0 V.
     - ring bench: frequency ratio with STOP at 30 mV is 1.0004 (tt), 1.0000 (ss_cold), 1.0002 (ff_hot), met. ready_false on the startup bench is not measured yet, because that bench stops in the pump's isolation box diode.
   * - DR-3
     - At ss, 0 C and 400 mV a fast ring and a slow starved detector give a peak of 1.15 to 1.31 V, and at ff_hot 1.26 to 1.4 V. The locked peak row looks at ff_hot only.
     - likely miss
     - Ring aimed at 20 to 30 kHz at ss_cold, capacitive divider across the MOS divider, STOP forcing both phases low in the phase generator.
     - Not measured yet: the top and startup benches stop in the pump's isolation box diode and the detector does not trip. The ring meets its target, 20.3 kHz at ss_cold.
   * - DR-4
     - A trip point on one device threshold moves by about 150 mV at ff_hot before mismatch, and mismatch at 1 um2 adds 60 to 70 mV at 3 sigma.
     - likely miss
     - Trip referred to the difference of two thresholds, trip and divider devices of at least 2.5 um2.
     - Not measured yet: the detector first cut does not trip (doc/failures.rst).
   * - DR-5
     - Drivers sized on 4.2 pF leak about 40 nA in hold at tt, so hold power reaches 16.5 nW.
     - likely miss
     - Drivers sized on the 0.8 pF edge load with an on-resistance below a quarter of the pump switch's.
     - leak bench at tt: 4.59 nA against the 10 nA row, met. hold_power is not measured yet.
   * - DR-6
     - Ramping VOUT through the 20 pF storage capacitor injects only 2 nA at 100 V/s, less than the detector draws at ff_hot, so VOUT stalls below the threshold and no threshold is read.
     - likely miss of a bench
     - The detect bench drives VOUT from the ramp through 1 MOhm with the 20 pF to VSS and reads the thresholds on VOUT.
     - The detect bench is built this way, but the detector first cut does not trip, so slope_error_pct is not measured yet.
   * - DR-7
     - Exchanging PH1 and PH2 on one pump stage only relabels its two branches, so the planted pump fault changes nothing.
     - blocks the faults check
     - The pump fault will be transfer capacitors drawn at a tenth of their side (10 fF), which leaves the pump unable to carry the load, and the model will print 1000 ms when READY never rises.
     - Not built yet. The fault comes with the model, and stands in the pending list until then.
   * - DR-8
     - At ff_hot and 400 mV with VOUT at 1.2 V a fourth-stage node reaches 1.36 V, above the 1.32 V device limit for an NMOS in the substrate.
     - margin
     - Stages 3 and 4 put their NMOS pairs in isolated p-wells with the bulk on the stage input, and the top bench prints stress_v.
     - Not measured yet: the top bench stops in the stage-3 isolation box diode (doc/failures.rst).
   * - DR-9
     - A transient whose maximum step follows the ring takes hours through holds of 2 to 6 ms.
     - margin
     - No maximum step in any transient, only the measured nodes saved, and the open-loop benches sized in ring periods.
     - ring bench 17 to 34 s, phase bench 36 to 58 s at every corner. The top bench has not completed a run yet, and CI has not been timed.
   * - R2-1
     - The peak limit is checked only from a 0.5 V preset with the detector already supplied. From 0 V at 400 mV and ff_hot the unsupplied detector must wake up while VOUT passes 0.9 V within a few microseconds, and a 2 us late STOP gives about 1.4 V.
     - likely miss
     - The startup bench runs from 0 V on every node until READY has risen and fallen again, past the first peak, and prints peak_v.
     - Row peak_from_empty (startup.peak_v at most 1.2 V at 400 mV, every corner). Not measured yet: the startup bench stops in the isolation box diode.
   * - R2-2
     - A trip set by NMOS against PMOS threshold cancels at ss and ff but not at sf and fs. A 60 mV NMOS-only shift moves the threshold by about 180 mV at a divider ratio of 2/3, beyond the 150 mV window.
     - likely miss
     - The detector trip is to be set by long against short NMOS channel, with a divider of equal PMOS diodes whose ratio does not depend on the threshold.
     - Rows ready_threshold_skew and hysteresis_skew at sf and fs, 0 C and 70 C, in signoff/coldstart_skew.toml. Not measured yet: the detector first cut does not trip.
