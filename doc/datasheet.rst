cacstart-harvester datasheet
============================

cacstart-harvester is an inductorless cold-start charge pump for a self-powered sensor-node chip on IHP SG13G2. It runs from a thermoelectric generator (TEG) at 300 to 400 mV, charges a 20 pF storage node from 0 V and raises READY once the node is high enough for the node's main boost converter to bias itself and take over. Every device is a sg13_lv transistor or a kit capacitor. No inductor, reference voltage or clock is needed from outside.

A five-stage stacked-inverter ring oscillator runs in subthreshold from the TEG and clocks a cross-coupled non-overlapping phase generator and two tapered drivers. The drivers apply the phases to a four-stage cross-coupled Dickson pump with eight 1 pF MIM transfer capacitors. A detector supplied by the storage node compares a tap at 2/9 of VOUT with the PTAT voltage n Ut ln K of a long NMOS pair. When VOUT passes the rising threshold READY rises, stops the ring and forces both phases low. The converter bias then discharges the node until READY falls at the falling threshold, so the pump runs in hysteretic bursts below the 1.2 V rating of sg13_lv devices.

Block diagram
-------------

::

   TEG           VIN  +------------------------- cs_chain ------------------------------+
   0.3-0.4 V ---/\/\--+-> cs_core: cs_ring -> cs_phase -> cs_driver x2 --PH1,PH2--> cs_pump --+--> VOUT
   10 ohm             |          ^ STOP        ^ STOP                                        |    20 pF storage
                      +----------|-------------|---------------------------------------------+    0.5 nA bias
                                 +-------------+--------------- READY <--- cs_detect <-------+

Signal interface
----------------

.. list-table::
   :header-rows: 1

   * - Signal
     - Direction
     - Domain
     - Description
   * - VIN
     - input
     - 0.3 to 0.4 V
     - TEG input, supplies the core and the pump's first stage
   * - VOUT
     - inout
     - 0 to 1.2 V
     - storage node, pump output and detector supply
   * - READY
     - output
     - VOUT
     - high from the rising threshold until VOUT falls below the falling threshold, then low; it stops the ring while high
   * - VSS
     - ground
     -
     - substrate and return

Operating modes
---------------

Cold start
   With VIN applied and every node at 0 V, the ring starts within a few of its periods and the pump charges VOUT. The detector holds READY low from VOUT = 0 V, so READY cannot stall the ring on the way up. READY rises when VOUT passes the rising threshold, after the detector's delay at VOUT's slope.

Hold bursts
   With READY high the ring is stopped and both phases are low. VOUT droops on the converter bias and the detector's own supply until READY falls at the falling threshold, and the ring restarts. The pump therefore charges in bursts between the two thresholds. The rise level carries the detector's delay at the pump's slope and climbs over the first cycles after start-up, so the burst window is wider than the hysteresis in the table.

Input removed
   With VIN at 0 V the ring stops, and the stored charge serves the load through the pump's reverse leakage only.

Overvoltage
   There is no clamp. VOUT stays below the 1.2 V rating because the detector stops the pump, with an overshoot above the rising threshold set by the detector's delay at the pump's slope. The peak at 400 mV input is judged at every corner.

Key parameters
--------------

Figures are from ``signoff run signoff/coldstart.toml`` at commit 5a7dfeb (spec/values.csv of that run), and the clean-clone CI run at 3b2ca82 gave the same values.csv. "Transistors" means the core (ring, phase generator and drivers) extracted from its layout with its wiring capacitance and the pump and detector as schematics, since they are not drawn. "Model" means the real-number model with parameters from block runs at the same corner. The corners are tt (tt, 27 C, typical passives), ss_cold (ss, 0 C, wcs passives) and ff_hot (ff, 70 C, bcs passives). The load is 20 pF of cap_cmim and 0.5 nA. Min and max are the extremes over the three corners, typ is tt.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 7 32

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Conditions and source
   * - Input voltage
     - 0.3
     -
     - 0.4
     - V
     - operating range, 0 to 70 C
   * - Start-up, 0 V to READY
     - 0.266
     - 0.674
     - 5.33
     - ms
     - 300 mV, model (specification: at most 30 ms at every corner)
   * - Start-up, 0 V to READY
     - 0.292
     - 0.725
     - 5.67
     - ms
     - 300 mV, from the input edge, transistors (startup bench)
   * - Start-up, 0 V to READY at 250 mV
     -
     - 2.38
     - not met
     - ms
     - model at tt; the stretch limit of 30 ms is missed at ss_cold (178.8 ms, model) and at ff_hot, where READY does not rise on transistors (see Start-up against input and load)
   * - Model against transistors, 0.5 V preset to READY
     - 2.86
     -
     - 8.46
     - %
     - tt 2.86, ss_cold 3.36, ff_hot 8.46 at 300, 300 and 400 mV (specification: at most 15 %)
   * - Net pump current at 0.9 V
     - 2.37
     - 19.1
     - 26.1
     - nA
     - 300 mV, load and detector included, transistors (specification: at least 1.5 nA)
   * - Ring frequency
     - 14.2
     - 95.0
     - 478.6
     - kHz
     - 300 mV at tt and ss_cold, 400 mV at ff_hot, transistors
   * - READY rising threshold
     - 0.676
     - 0.724
     - 0.828
     - V
     - 100 V/s ramp, transistors (specification: 0.75 V +- 0.15 V)
   * - READY rising threshold, mean -/+ 3 sigma
     - 0.655
     -
     - 0.860
     - V
     - 30 mismatch samples at each corner, transistors
   * - Hysteresis, turn at 1.0 V
     - 67.7
     - 78.5
     - 122.6
     - mV
     - 100 V/s ramp, transistors (specification: 40 to 150 mV)
   * - Hysteresis, turn 30 mV above the rise
     - 67.7
     - 91.2
     - not met
     - mV
     - at ss_cold READY does not fall above 0.45 V after this turn (open item)
   * - Non-overlap gap
     - 4.62
     - 7.49
     - 9.16
     - % of period
     - between 50 % crossings of PH1 and PH2 at the pump (at 10 % of VIN the phases overlap), transistors; mean - 3 sigma of 20 samples at least 4.30 % (specification: at least 2 %)
   * - Peak VOUT at 400 mV
     - 0.875
     -
     - 0.932
     - V
     - closed loop from a 0.5 V preset, at the third READY rise, transistors; at tt and ss_cold the peak rises further over the following cycles (specification: at most 1.2 V at ff_hot)
   * - Hold-state input power
     -
     - 7.18
     -
     - nW
     - tt, 27 C, 300 mV, over two hysteresis cycles, transistors (specification: at most 15 nW)
   * - Detector supply, READY low / high
     - 0.067 / 0.077
     - 1.15 / 1.32
     - 28.6 / 32.4
     - nA
     - at mid-hysteresis, lag bench, transistors; 1.73, 0.173 and 37.4 nA at 0.9 V with READY high
   * - Core leakage, STOP high
     -
     - 4.58
     -
     - nA
     - tt, 300 mV, transistors
   * - Area of the drawn core
     -
     - 1760
     -
     - um2
     - 84.41 by 20.85 um; the pump's eight capacitors take about 5,300 um2 more

Start-up against input and load
-------------------------------

.. image:: startup_sweep.png

``make sweep`` runs the model bench at each corner for an input of 250, 300, 350 and 400 mV, then the model for a load of 0.5, 1, 2 and 5 nA, and writes doc/startup_sweep.csv and the plot above. Both name the commit that made them. The model takes its pump current at held output levels, its ring period, its detector thresholds, current, capacitance and delay from the block runs of each corner and input, so every point is a model figure.

The sweep at be22518 met 30 ms at every corner at 300 mV and above with loads up to 2 nA. The worst points are where READY never rose within the model's 1000 ms limit: ss_cold at 250 mV with 1 nA and more and at 300 mV with 5 nA, where the pump's net current near the rising threshold (0.63 and 3.2 nA) is below the load, and ff_hot at 250 mV with 1 nA and more, where the pump (27.9 nA at the threshold) barely exceeds the detector's own 27.1 nA. The slowest points that rose are ss_cold at 250 mV and 0.5 nA (178.8 ms) and at 300 mV and 2 nA (10.8 ms). The transistors do not bear out the model's 1.48 ms at ff_hot, 250 mV and 0.5 nA. On them (the startup deck with its input at 250 mV, run outside sign-off) VOUT settles below the rising threshold and READY does not rise, so the stretch row misses at ff_hot as well as at ss_cold. No sign-off bench runs the transistors at 250 mV.

.. list-table:: Start-up from 0 V, model, 0.5 nA load (ms)
   :header-rows: 1

   * - Input
     - tt
     - ss_cold
     - ff_hot
   * - 250 mV
     - 2.38
     - 178.8
     - 1.48 (no READY on transistors)
   * - 300 mV
     - 0.674
     - 5.33
     - 0.266
   * - 350 mV
     - 0.273
     - 1.19
     - 0.141
   * - 400 mV
     - 0.144
     - 0.398
     - 0.0914

Model
-----

model/coldstart.sv steps once per half ring period. While the ring runs, each step adds the pump's charge at the present VOUT, interpolated between the held levels 0.1, 0.3, 0.5, 0.65, 0.75, 0.85, 0.925 and 1.0 V, and takes away the load's and the detector's charge over the storage capacitance plus the detector's own capacitance. READY rises at the crossing of the rising threshold plus the detector's delay at the step's slope, tau0 / (1 + s / s_knee), fitted from ramps at several slopes. The ring stops after the measured stopping delay, and READY falls at the falling threshold. Where READY never rises within 1000 ms the model prints 1000 ms, so a planted fault is caught and not crashed.

.. list-table:: Block parameters at 300 mV, run at 5a7dfeb
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Ring period (us)
     - 10.68
     - 71.71
     - 3.644
   * - Pump current at 0.1 / 0.75 / 1.0 V (nA)
     - 29.7 / 23.6 / 18.9
     - 4.06 / 3.22 / 2.68
     - 107.0 / 78.4 / 52.0
   * - Storage and detector capacitance (pF)
     - 20.01 + 1.77
     - 22.01 + 1.61
     - 18.02 + 3.11
   * - Rising threshold at zero slope, falling threshold (V)
     - 0.719, 0.645
     - 0.661, 0.554
     - 0.835, 0.760
   * - Delay tau0 (us), knee (mV/us)
     - 71.6, 1.36
     - 208.8, 0.32
     - 26.8, 7.7
   * - Stopping delay (us)
     - 0.61
     - 3.97
     - 0.14

In the agreement bench the transistors and the model count from the release of a 0.5 V preset held for 50 ring periods. The model reaches the rising threshold 4 % late at tt, 14 % late at ss_cold and 7.5 % early at ff_hot, and at ss_cold its delay (158 us at 0.104 mV/us) is shorter than the closed loop's (400 us at 0.114 mV/us), where READY rises at 0.699 V against 0.679 V on a clean ramp of the same slope. The two errors at ss_cold partly cancel, so the 3.4 % there is smaller than its parts. The loop's detector delay at ss_cold is longer than a clean ramp gives because of the detector's history (see the open items).

Closed loop
-----------

.. image:: top_tt.png

VOUT and READY at tt and 300 mV over two hysteresis cycles from a 0.5 V preset, transistors (``make main``).

Layout
------

.. image:: cs_core_layout.png

The core is drawn by layout/cs_core.py from the kit's SG13_dev PCells, 84.41 by 20.85 um (1760 um2), clean in DRC and LVS (signoff/cs_core.toml). The pump and the detector are not drawn.

Changes from the original design
--------------------------------

The design started from "Fully Integrated Start-up Circuit for Thermoelectric Energy Harvesting" (180 nm, a ring, a phase generator and a Dickson pump with 1 pF MIM capacitors running free into a 3.7 pF load, Sections II to IV) and "A Thermally Operatable Booster with Internal Startup Circuit without Using External Voltage" (130 nm, a pre-start-up charge pump whose output a hysteretic comparator watches before a start-up boost converter takes over, Sections 2 to 4).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Item
     - Original
     - Here, and why
   * - Process and devices
     - 180 nm CMOS; the booster 130 nm with forward body bias
     - IHP SG13G2 sg13_lv only, rated 1.2 V, with one threshold per device type, so leakage is set by stacking alone
   * - Pump output
     - runs free to its open-circuit voltage
     - hysteretic bursts: a detector stops the ring, because a free-running pump at 400 mV would pass the 1.2 V rating
   * - Detector
     - the booster's hysteretic comparators against an internal reference
     - a PTAT trip n Ut ln K of a long NMOS pair against a 2/9 tap of VOUT, supplied by VOUT, because a trip on one device threshold spreads beyond the 0.6 to 0.9 V window over corners; hysteresis by switching reference units
   * - Ring oscillator
     - five asymmetric stacked-inverter stages, about 5 kHz at 140 mV
     - five stacked stages sized for 14 kHz at ss_cold and 300 mV (95 kHz at tt), since the pump current needed at ss_cold sets the frequency; STOP pulls the fifth stage down only, so a READY that creeps up cannot stall the ring
   * - Phase generator and drivers
     - cross-coupled non-overlapping generator with buffers
     - the same structure with STOP forcing both phases low and drivers tapered for the 0.8 pF edge load, so that their leakage in hold stays under the 15 nW budget
   * - Pump stages
     - cross-coupled Dickson, eight 1 pF MIM capacitors
     - four cross-coupled stages with eight 1 pF cap_cmim; the NMOS pairs of stages 3 and 4 sit in isolated p-wells tied to the stage input, so no box diode is forward-biased from 0 V
   * - Storage
     - 3.7 pF
     - 20 pF with a 0.5 nA converter bias, the main boost converter's needs
   * - Corners
     - typical and process extremes at a fixed input
     - learned at the corners: the detector's delay at ss_cold sets the overshoot at 400 mV, the slope-boosted tails were added for it, and the detector's history is still open

Items not met
-------------

- The hysteresis after a turn 30 mV above the rising threshold (hyst_low) and its mismatch samples print no figure at ss_cold, because READY does not fall above 0.45 V. At sf_cold it is 154.3 mV against at most 150 mV.
- The second rise after a dip (rise_again) is not reached at ss_cold.
- The closed loop's rise level climbs from cycle to cycle at 300 and 400 mV. The drift row, the larger of the third peak's change from the second and the second fall level's change from the first, is 28.4 mV at tt and 44.1 mV at ss_cold at 400 mV, against at most 20 mV.
- The detector's supply at ff_hot is 28.6 nA with READY low, above the aim of 10 nA.
- The stretch row for start-up at 250 mV misses at ss_cold with 178.8 ms on the model, and at ff_hot, where READY does not rise on transistors.

All but the last come from one cause, the detector's single boost node serving both edges, and six recorded attempts at a detector with each edge armed on its own are kept with the design failures.
