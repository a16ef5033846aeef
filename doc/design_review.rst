Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the requirements and the plan, and again after the first cut, after the detector trials and after the drawn core. Each finding has its failing case, its severity, the fix that went into the circuit or the benches, and the run that covers it with its result. A second reading of the plan added R2-1 and R2-2. Results come from the clean-clone ``signoff run`` at commit 66719ba, on the schematic before the core was drawn, except where a row names another run. DR-2, DR-3, DR-8, DR-10 and DR-26 give the clean-clone run at commit c6cd2b6, in which the core is simulated as extracted from its layout and the pump and detector as schematics. The README's results table holds every row of the clean-clone run at commit 2c57fe2, whose benches differ from those of c6cd2b6 only in the step control of the phase and detect benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR-1
     - At ff_hot the pump needs only 5 to 8 ring periods from the 0.5 V preset to READY, and the transistor run holds the input edge, the detector delay and the charging of the pump's inner nodes, which a fixed Thevenin model lacks.
     - blocks a binding row
     - The agree bench is to hold VOUT at 0.5 V for 50 ring periods and count both times from the release, and the model is to step once per half ring period with delays taken from block runs.
     - agree (run at 5a7dfeb, model against the extracted core with schematic pump and detector): 2.86 % at tt, 3.36 % at ss_cold, 8.46 % at ff_hot (limit 15). From 0.5 V the transistors take 0.253, 1.693 and 0.0528 ms; at ff_hot that is about 25 ring periods, not 5 to 8. Holding 30 or 80 periods instead of 50 moved the transistor time by at most 0.6 %, and moving the release by a quarter ring period at ff_hot by 1.6 % (scratch copies).
   * - DR-2
     - From 0 V at ss_cold a READY that follows VOUT upward slows a ring whose pull-up carries a STOP device, and VOUT stalls below 0.5 V.
     - blocks a binding row
     - STOP acts on the ring only through a pull-down. The detector holds READY low from VOUT = 0 V (wide buffer pull-up, 100 fF on READY). The NOR stacks' stop devices are 0.8/0.5 um and STOP is shielded from the clocks and VIN in the layout, so the input edge barely lifts READY.
     - Run at c6cd2b6, extracted core: ring frequency ratio with STOP at 30 mV 0.9999 to 1.0012; startup ready_false 4.6 to 12.4 mV at 300 and 400 mV (limit 30), startup_ready 0.29 to 5.67 ms, met at every corner. The earlier run at 66719ba had READY at 38.9 mV at tt and 400 mV, which its row did not judge (design failures).
   * - DR-3
     - At 400 mV a fast ring and a slow detector overshoot 1.2 V, worst where no locked row looks.
     - likely miss
     - Ring at 20 kHz at ss_cold, capacitive divider across the diode divider, STOP forcing both phases low, slope-boosted tails in the detector.
     - top at 400 mV (run at c6cd2b6, extracted core): peak 0.875 V (tt), 0.887 V (ss_cold), 0.932 V (ff_hot). lag: delay at the closed-loop slope 22.2 us (tt), 75.5 us (ss_cold), 8.4 us (ff_hot).
   * - DR-4
     - A trip on one device threshold spreads beyond the 0.6 to 0.9 V window.
     - likely miss
     - Trip on n Ut ln K of a long NMOS pair (K = 156), pair units of 20 um2, divider diodes of 6 um2.
     - detect: rise 0.676 to 0.828 V over tt, ss_cold and ff_hot, mean plus 3 sigma of 30 samples at most 0.860 V (ff_hot), met. coldstart-skew: 0.667 to 0.826 V at sf and fs, 0 C and 70 C.
   * - DR-5
     - Drivers sized on 4.2 pF leak about 40 nA in hold at tt.
     - likely miss
     - Drivers sized on the 0.8 pF edge load.
     - leak: 4.59 nA at tt (limit 10). top: hold power 7.2 nW at tt and 300 mV (limit 15).
   * - DR-6
     - A ramp through the storage capacitor alone cannot carry the detector's current at ff_hot.
     - likely miss of a bench
     - The detect bench drives VOUT through a resistor with the 20 pF to VSS. The resistor is 100 kOhm rather than 1 MOhm, because the detector draws 27 nA at ff_hot and through 1 MOhm bent the ramp by 9.8 % at tt.
     - detect: slope error at most 4.4 % (ff_hot), limit 10 %.
   * - DR-7
     - Exchanging PH1 and PH2 on one pump stage only relabels its branches, so that planted fault changes nothing.
     - blocks the faults check
     - The pump fault is to be transfer capacitors at a tenth of their side, with the model printing 1000 ms where READY never rises.
     - Planted as tests/faults/pump_capacitor_side.patch, two [[fault]] entries. In a scratch copy with the patch at ff_hot the model printed 1000 ms at 300 and 250 mV. The first run at 5a7dfeb did not catch it on the model, because the block runs' delay fit failed under the weak pump (design failures, "Delay fit failed under the planted pump fault"); the clean-clone run gives the final result.
   * - DR-8
     - A fourth-stage node reaches 1.36 V at ff_hot and 400 mV, above the 1.32 V device limit in the substrate.
     - margin
     - The NMOS pairs of stages 3 and 4 sit in isolated p-wells, each box's n-well on its own p-well.
     - top (run at c6cd2b6, extracted core): largest device voltage 0.937 V (ff_hot), 0.875 V (tt, 400 mV), 0.887 V (ss_cold, 400 mV), limit 1.32 V.
   * - DR-9
     - A transient whose step follows the ring takes hours through the holds.
     - margin
     - Only the measured nodes are saved. The closed-loop benches do cap the step at 0.5 us (DR-27), so the holds do not stride.
     - CPU time per corner is in the README.
   * - R2-1
     - The 1.2 V limit is never checked on a start from 0 V, where the unsupplied detector must wake while VOUT rises fastest.
     - likely miss
     - The startup bench runs from 0 V until READY has risen and fallen, and prints the peak.
     - startup at 400 mV: peak_from_empty 0.82 V (tt), 0.76 V (ss_cold), 0.93 V (ff_hot), limit 1.2 V.
   * - R2-2
     - A trip set by NMOS against PMOS thresholds leaves the window at sf and fs.
     - likely miss
     - The trip rests on n Ut ln K of two NMOS of one type, so it moves with process only through n.
     - coldstart-skew: rise 0.667 to 0.826 V, hysteresis 69 to 92 mV at sf and fs, 0 C and 70 C, met.
   * - DR-10
     - The closed loop stopped with "timestep too small" near 1 ms at tt.
     - blocks every closed-loop row
     - Steps capped at 0.5 us (0.25 us from 0 V), rshunt of 1e15 where the detector is in the deck, box n-wells on their p-wells, gmin of 1e-14 in the closed loop.
     - top (run at c6cd2b6, extracted core): two cycles at tt, ss_cold and ff_hot and at 400 mV at tt and ss_cold. The extracted loop at ss_cold and 400 mV needed gmin at 1e-14, and the startup bench a 0.25 us step limit (design failures).
   * - DR-11
     - The first-cut detector never drove READY.
     - blocks every detector row
     - PTAT detector with a rail-to-rail READY.
     - detect, lag and top rows met at every corner.
   * - DR-12
     - Long against short NMOS put the trip at 0.64 to 1.07 V.
     - blocks the threshold rows
     - Trip on n Ut ln K.
     - As DR-4.
   * - DR-13
     - A starved detector lagged the 100 V/s ramp by 150 to 280 mV at ss_cold.
     - blocks the threshold and peak rows
     - Mirror 1:4 so the reference branch carries a fifth of the tail, long zero-Vgs tails, slope-boosted tails on both edges, inverting stages limited on one leg.
     - lag: at most 17 mV on either edge at every corner (project rows of 20 mV).
   * - DR-14
     - The phase generator stops at READY near 80 mV, so READY must be a logic level.
     - margin
     - Rail-to-rail READY with a regenerative hysteresis switch.
     - top: ready_chatter 0 at every corner.
   * - DR-15
     - The top bench wrote every internal node.
     - blocks CI time
     - A resume only after a stop met before the end (see Design failures, "Top bench wrote every node").
     - top raw files hold 40 vectors.
   * - DR-16
     - The default maximum step is the print step.
     - CI time
     - tmax given in every closed-loop and detector transient.
     - Ring frequency read in the top bench within 0.15 % of the ring bench (tt and ss_cold, with a behavioural stand-in detector).
   * - DR-17
     - A PTAT trip centred at 0.74 V exceeds 0.90 V at ff_hot with mismatch.
     - blocks ready_threshold_mismatch
     - Trip centred at 0.73 V at tt, pair units of 20 um2, units of 1 by 20 um for a low density at ff_hot.
     - detect at ff_hot: mean plus 3 sigma 0.860 V.
   * - DR-18
     - A ratio set by current starves the reference branch.
     - blocks threshold and hysteresis rows
     - K by unit count, 39 units against one, mirror 1:4.
     - As DR-13.
   * - DR-19
     - Switching the bias with READY makes READY chatter.
     - likely miss
     - Constant bias, only 13 reference units switched.
     - top: ready_chatter 0.
   * - DR-20
     - A shunt of 1e12 moves the detector by more than its margin.
     - likely miss
     - rshunt 1e15 wherever the detector is in the deck.
     - top at ss_cold, 300 mV: peak 0.7318 V, first READY rise 1.3017 ms and hold power 1.5396 nW with rshunt 1e15 (signoff run), and 0.7318 V, 1.3014 ms and 1.5392 nW with 1e16 (signoff sim on a copy with the shunt raised). The tenfold check was not run at the other corners or in the detect and lag benches.
   * - DR-21
     - The 400 mV slopes that size the detector's delay were never measured.
     - margin
     - Measured on the pump with VOUT held at 0.75 V: 6.79 (tt), 2.62 (ss_cold) and 12.15 (ff_hot) mV/us. The lag bench uses the first cut's 6.8, 2.6 and 12.1 mV/us, within 0.5 % of these.
     - lag: delay_us at those slopes, as DR-3.
   * - DR-22
     - The falling threshold lags at the cold slow-NMOS corners.
     - blocks hysteresis
     - Falling-slope boost through a common-gate device, mirror 1:4.
     - detect: hysteresis 123 mV at ss_cold (limit 150), 92 mV at sf_cold.
   * - DR-23
     - A detector delay taken at the 400 mV slope misses the agreement row at 300 mV.
     - likely miss
     - The model bench fits the trip level on rising ramps at up to nine slopes from 0.02 to 30 V/ms to rise_v + s tau0 / (1 + s / s_knee), and the model's storage capacitance adds the detector's, measured from ramps near the loop's slope.
     - agree, run at 5a7dfeb: 2.86, 3.36 and 8.46 % at tt, ss_cold and ff_hot. The model's delay is 42.1, 157.7 and 13.3 us against 44.1, 399.8 and 14.7 us in the transistor loop; at ss_cold the loop's longer delay and the model's slower pumping partly cancel.
   * - DR-24
     - About half of the hysteresis was lag at 100 V/s.
     - likely miss
     - Lag printed by the lag bench with project rows of 20 mV.
     - As DR-13.
   * - DR-25
     - ready_cycles counted chatter as cycles.
     - a binding row can pass falsely
     - A cycle counts only after VOUT has fallen 40 mV, uncounted rises are printed as ready_chatter (row of 0), hold power between the first and third counted rises.
     - The measurement tests, on a record with chatter. top: ready_chatter 0.
   * - DR-26
     - A partial READY during start-up passes every row.
     - a stall would pass
     - startup_ready row (30 ms), ready_false read below the rising threshold less 20 mV and judged at 300 and 400 mV.
     - Run at c6cd2b6, extracted core: startup_ready 0.29 to 5.67 ms, ready_false at most 12.4 mV.
   * - DR-27
     - Start-up from 0 V stopped at 41 us at ss_cold in the box's substrate diode.
     - blocks startup rows
     - The cause was the 5 us step limit (see Design failures, "Start-up from 0 V stopped in the isolation box diode"), and the steps are capped at 0.5 us.
     - startup: t_preset 0.11 to 2.72 ms at 300 mV at every corner.
   * - DR-28
     - The falling threshold depends on where VOUT turned, and after a low turn READY does not fall at ss_cold.
     - blocks hysteresis
     - Open: each edge made fast by its own means. Five attempts are recorded in the design failures ("Detector with each edge armed on its own").
     - detect prints hyst_low_mv after a turn 30 mV above the rising threshold, with rows at every corner, under mismatch and at the skewed corners. Run at e81d93e: tt 91.2 mV, ff_hot 67.7 mV, no fall above 0.45 V at ss_cold, sf_cold 154.3 mV; pending.
   * - DR-29
     - The rising boost is not re-armed after a hold, so the rise level climbs, and the top bench stopped before the highest peak.
     - margin on peak rows, hides a drift
     - The top bench runs on to the peak after the third rise and prints each peak, each fall level and drift_mv. The re-armed boost is open (DR-28).
     - top, run at e81d93e: drift 28.4 mV at tt and 44.1 mV at ss_cold at 400 mV (limit 20), pending; peak at 400 mV 0.875 V (tt), 0.887 V (ss_cold).
   * - DR-30
     - The detector's bias is zero-Vgs leakage, 0.067 nA at ss_cold to 28.6 nA at ff_hot.
     - margin, hold power at hot corners
     - Open. A self-biased reference was tried (design failures, attempt 2) and did not land.
     - lag prints the supply with READY low and high, at 0.9 V and in a droop hold. Run at e81d93e: see the README.
   * - DR-31
     - At ss_cold and 300 mV the pump cannot hold a 5 nA load even at 0.5 V.
     - datasheet limit
     - None for the specification's 0.5 nA. The start-up sweep gives the largest load at each corner.
     - Not run. The sweep comes with the model.
   * - DR-32
     - A falling boost armed through the hold draws G x C_b x droop from VOUT, a negative capacitance.
     - blocks hold power
     - Any boost that conducts in hold must keep G x C_b at most 4 pF. No boost was added to the landed detector.
     - lag prints droop_v_per_s with READY high and the 0.5 nA load alone. Run at e81d93e: 143.6 V/s at tt, 26.85 V/s at ss_cold, 2158 V/s at ff_hot. hold_power at tt 7.18 nW.
   * - DR-33
     - Arming a boost at READY's rise steps the tail while the hysteresis switch acts.
     - chatter
     - No arming is landed. ready_chatter is judged at 400 mV at tt and ss_cold, and the detect bench counts extra READY edges.
     - Run at e81d93e: ready_chatter 0 at every corner at 300 and 400 mV, ready_edges 0 in all 93 detect runs.
   * - DR-34
     - A corner-stable DC bias alone leaves the rising drift and cannot replace the rising boost.
     - blocks peak at 400 mV
     - The rising boost stays. In the attempts it was held from below by a follower from VOUT.
     - drift and the peak rows at 400 mV, as DR-29.
   * - DR-35
     - Armed nodes and a reference add current at ss_cold that the pump row already pays for.
     - blocks pump_current
     - Budget of 0.5 nA at ss_cold, 0.9 V, READY high. The reference of attempt 2 alone drew about 0.51 nA there, over the budget.
     - lag prints supply_09_na. Run at e81d93e: 0.173 nA at ss_cold (still falling at the end of its 5 ms hold). pump_current 2.37 nA at ss_cold.
   * - DR-36
     - A self-biased reference may not restart after VOUT dips.
     - READY stuck low, overvoltage
     - The detect ramp dips to 0.3 V and rises again, with a row on rise_again_mv. The reference of attempt 2 restarted only at 0.727 V at ss_cold after a dip to 0.3 V.
     - Run at e81d93e: rise_again 0.002 mV at tt, -0.0001 mV at ff_hot; at ss_cold no second rise before the turn, pending.
   * - DR-37
     - The 250 mV stretch row is judged on the model only, and on transistors at ff_hot VOUT settles below the rising threshold.
     - stretch row
     - None. The documents call it missed.
     - No bench runs transistors at 250 mV.
