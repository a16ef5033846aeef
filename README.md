# cacstart-harvester

cacstart-harvester is an inductorless cold-start charge pump for a self-powered sensor-node chip on IHP SG13G2. It runs from a thermoelectric generator (TEG) at 300 to 400 mV, charges a 20 pF storage node from 0 V and raises READY once the node is high enough for the node's main boost converter to bias itself and take over. Every device is a sg13_lv transistor or a kit capacitor, simulated in ngspice.

A five-stage asymmetric stacked-inverter ring oscillator runs in subthreshold from the TEG and clocks a cross-coupled non-overlapping phase generator. Two tapered drivers apply the phases to a four-stage cross-coupled Dickson pump with eight 1 pF cap_cmim transfer capacitors. A detector supplied by the storage node compares a tap at 2/9 of VOUT, taken from a divider of nine equal PMOS diodes with a capacitive divider across it, against the PTAT voltage n Ut ln K of a long NMOS pair at a density ratio K of 156. READY rises near 0.73 V at tt. It then cuts a third of the reference units, so K falls to 104 and READY falls about 80 mV lower. READY stops the ring and forces both phases low, and the converter bias discharges the node until READY falls again, so the pump runs in hysteretic bursts and keeps the node below the 1.2 V rating of sg13_lv devices.

```
 TEG           VIN  +------------------------- cs_chain ------------------------------+
 0.3-0.4 V ---/\/\--+-> cs_core: cs_ring -> cs_phase -> cs_driver x2 --PH1,PH2--> cs_pump --+--> VOUT
 10 ohm             |          ^ STOP        ^ STOP                                        |    20 pF storage
                    +----------|-------------|---------------------------------------------+    0.5 nA bias
                               +-------------+--------------- READY <--- cs_detect <-------+
```

## Results

Every figure below is from one clean-clone run of .ci/run (`make test`: `signoff run` on signoff/coldstart.toml, signoff/coldstart_skew.toml and signoff/cs_core.toml) at commit 3b2ca82, which ended SIGNOFF OPEN for coldstart and coldstart-skew and SIGNOFF PASS for cs_core. The core (ring, phase generator and drivers) is simulated as extracted from its layout with its wiring capacitance, and the pump and the detector as schematics, because they are not drawn. The detect and lag benches hold no core. Input is 300 mV unless a row says 400 mV, and ff_hot runs at 400 mV except where a row fixes 300 mV.

| Figure | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| READY cycles after the first rise, from a 0.5 V preset | top | at least 2 | 2 | 2 | 2 |
| READY rises that start no cycle | top | 0 | 0 | 0 | 0 |
| peak VOUT, at the third READY rise (V) | top | at most 1.2 | 0.779 | 0.718 | 0.932 |
| peak VOUT at 400 mV, at the third READY rise (V) | top | at most 1.2 | 0.875 | 0.887 | 0.932 |
| largest device voltage, at the third READY rise (V) | top | at most 1.32 | 0.779 | 0.718 | 0.937 |
| largest device voltage at 400 mV, at the third READY rise (V) | top | at most 1.32 | 0.875 | 0.887 | 0.937 |
| hold power, first to third counted READY rise (nW) | top | at most 15 at tt | 7.18 | | |
| VOUT peak of cycles 1, 2, 3 at 400 mV (V) | top | | 0.804, 0.847, 0.875 | 0.791, 0.843, 0.887 | 0.932, 0.907, 0.902 |
| drift, 300 mV (mV) | top | at most 20 | 13.3 | 6.9 | 2.1 |
| drift, 400 mV (mV) | top | at most 20 | 28.4 (pending) | 44.1 (pending) | 4.6 |
| READY rises that start no cycle, 400 mV | top | 0 | 0 | 0 | 0 |
| input edge to VOUT = 0.5 V from 0 V (ms) | startup | at most 30 | 0.438 | 3.89 | 0.128 (300 mV) |
| input edge to READY from 0 V (ms) | startup | at most 30 | 0.725 | 5.67 | 0.292 (300 mV) |
| highest READY before its rise, 300 mV (mV) | startup | at most 30 | 7.65 | 7.52 | 4.65 |
| highest READY before its rise, 400 mV (mV) | startup | at most 30 | 12.4 | 10.8 | 8.73 |
| peak VOUT from 0 V at 400 mV, first READY cycle (V) | startup | at most 1.2 | 0.791 | 0.747 | 0.910 |
| net pump current at 0.9 V, 300 mV (nA) | pump | at least 1.5 | 19.1 | 2.37 | 26.1 |
| non-overlap gap between 50 % crossings of PH1 and PH2 at the pump (%); at 10 % of VIN the phases overlap | phase | at least 2 | 7.49 | 9.16 | 4.62 |
| non-overlap gap, mean - 3 sigma of 20 samples (%) | phase | at least 2 | 6.05 | 6.38 | 4.30 |
| ring frequency ratio, STOP at 30 mV | ring | at least 0.9 | 1.0011 | 0.9999 | 1.0012 |
| READY rising threshold (V) | detect | 0.6 to 0.9 | 0.724 | 0.676 | 0.828 |
| rising threshold, mean -/+ 3 sigma of 30 samples (V) | detect | 0.6 to 0.9 | 0.700 to 0.748 | 0.655 to 0.701 | 0.799 to 0.860 |
| hysteresis (mV) | detect | 40 to 150 | 78.5 | 122.6 | 67.7 |
| hysteresis after a turn 30 mV above the rise (mV) | detect | 40 to 150 | 91.2 | no fall above 0.45 V (pending) | 67.7 |
| same, mean -/+ 3 sigma of 30 samples (mV) | detect | 40 to 150 | 85.5 to 96.6 | 28 samples without a fall, two at 254 and 266 (pending) | 63.4 to 72.2 |
| second rise less the first, after a dip to 0.3 V (mV) | detect | -20 to 20 | 0.002 | no second rise before the turn (pending) | -0.0001 |
| READY edges beyond one rise and fall per pass | detect | 0 | 0 | 0 | 0 |
| ramp slope error near the thresholds (%) | detect | at most 10 | 0.20 | 0.01 | 4.60 |
| lag at 100 V/s, rising and falling (mV) | lag | at most 20 | 10.5, 7.5 | 16.1, 16.9 | 2.7, 2.3 |
| core leakage, STOP high (nA) | leak | at most 10 at tt | 4.58 | | |
| start-up time from 0 V, model (ms) | model | at most 30 | 0.674 | 5.33 | 0.266 |
| start-up time from 0 V at 250 mV, model (ms) | model | stretch, at most 30 | 2.38 | 178.8 (missed) | 1.48 on the model, not borne out by the transistors, on which READY does not rise (missed) |
| model against transistors from a 0.5 V preset (%) | agree | at most 15 | 2.86 | 3.36 | 8.46 (400 mV) |

The top bench stops once VOUT has peaked after the third READY rise, and its peaks and device voltages are read up to there. At tt and ss_cold the rise level is still climbing then, at 300 mV as at 400 mV, so the peak rises further over the following cycles. No bench of the project runs the loop on until the peak settles.

At the skewed corners (coldstart-skew, 300 mV at 0 C and 400 mV at 70 C) the rising threshold is 0.667 (sf_cold), 0.801 (sf_hot), 0.672 (fs_cold) and 0.826 V (fs_hot), the hysteresis 92, 69, 91 and 72 mV, and the hysteresis after the low turn 154.3 (above its 150 mV limit, pending), 76.4, 112.1 and 72.0 mV.

The drawn core (signoff/cs_core.toml, SIGNOFF PASS in the same run) is 84.41 by 20.85 um, 1760 um2, clean in DRC and LVS with the planted layout fault (the stop switch's gate contact left out) caught by LVS. Its ring runs at 95.0 kHz at tt, 14.2 kHz at ss_cold and 478.6 kHz at ff_hot, against 129.0, 23.1 and 565 kHz for the schematic without wire loads (phase bench, `signoff sim --schematic`), because each ring node carries 8 to 12 fF of wiring. doc/cs_core_layout.png shows it.

doc/datasheet.rst is the reference manual of the IP, with its key parameters and their conditions, the start-up sweep of the model and the changes from the original design.

The plot doc/top_tt.png, written by `make main` through measure/plot.py, shows VOUT and READY at tt over two hysteresis cycles.

The lag bench also gives the detector's supply current at mid-hysteresis and at 0.9 V, the droop of the 20 pF node on the 0.5 nA load alone with READY high, the falling lag after a turn 30 mV above the rising threshold (printed only, judged through the hysteresis after that turn) and the delay from the rising threshold to READY at the closed-loop slope at 400 mV, from the same run. The supply at 0.9 V is an upper bound at ss_cold, where it was still falling at the end of its 5 ms hold.

| Corner | Supply, READY low (nA) | Supply, READY high (nA) | Supply at 0.9 V, READY high (nA) | Droop on 0.5 nA, READY high (V/s) | Supply in that droop (nA) | Falling lag after the low turn (mV) | Delay (us) | Slope (mV/us) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.15 | 1.32 | 1.73 | 144 | 2.37 | 20.2 | 22.2 | 5.76 |
| ss_cold | 0.067 | 0.077 | 0.173 | 26.8 | 0.090 | no fall | 75.4 | 2.11 |
| ff_hot | 28.6 | 32.4 | 37.4 | 2158 | 38.5 | 2.3 | 8.4 | 10.82 |

The crossings of the ranges (ss and ff at 0 and 70 C at 300 and 400 mV, sf and fs, and ss with bcs capacitors) are in doc/crossings.rst, from one `make crossings` run at commit 0ff5818 outside CI. Every figure there is within its row's limits. The closest are the pump's 1.895 nA at ss, 0 C and 300 mV with bcs capacitors (at least 1.5), the rising threshold of 0.828 V at ff and 70 C (at most 0.9) and the hysteresis of 130.6 mV at ss, 0 C with bcs capacitors (at most 150). The core's leakage with STOP high, a row held at tt only, reaches 185.5 nA at ff, 70 C and 400 mV.

## Signal interface

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VIN | input | 0.3 to 0.4 V | TEG input, supplies the core and the pump's first stage |
| VOUT | inout | 0 to 1.2 V | storage node, pump output and detector supply |
| READY | output | VOUT | high from the rising threshold until VOUT falls below the falling threshold |
| VSS | ground | | substrate and return |

## Blocks

| Cell | File | Content |
|---|---|---|
| cs_ring | cells/cs_ring.spice | five stacked inverters, STOP as a pull-down on the fifth stage |
| cs_phase | cells/cs_phase.spice | cross-coupled NOR pair with delay inverters, STOP forces both phases low |
| cs_driver | cells/cs_driver.spice | tapered inverter chain for one phase |
| cs_core | cells/cs_core.spice, layout/cs_core.py | ring, phase generator and two drivers, drawn and simulated as extracted |
| cs_pump | cells/cs_pump.spice | four cross-coupled Dickson stages, eight 1 pF cap_cmim |
| cs_detect | cells/cs_detect.spice | PMOS-diode and capacitive divider, PTAT comparator with switched reference units, slope-boosted tails, second stage, buffer and output stage |
| cs_chain | cells/cs_chain.spice | core, pump and the phase route loads |
| coldstart | cells/coldstart.spice | chain and detector, READY tied to STOP |

## Set-up and commands

The sign-off command `signoff` is a tool that the project needs. It must be on PATH, with the IHP SG13G2 kit under PDK_ROOT and ngspice. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed is listed in signoff/pending.

On a fresh machine two commands do all the set-up, each installing the Debian and Python packages it uses first:

| Command | What it does |
|---|---|
| `make main` | the whole circuit once at tt and 300 mV (bench top), printing its figures and writing doc/top_tt.png with VOUT and READY |
| `make test` | pytest on the measurement package, then the layout, then `signoff run` whole on every configuration in signoff/ except the crossings (this is what .ci/run calls) |
| `make bench BENCH=pump CORNER=ss_cold` | one bench at one corner |
| `make layout` | draws cs_core into build/layout/cs_core.gds and writes doc/cs_core_layout.png |
| `make crossings` | the block benches at the crossings of the ranges, into doc/crossings.rst (not part of CI; `JOBS=N` runs N at a time) |
| `make sweep` | the model bench at tt, ss_cold and ff_hot for 250 to 400 mV, then the model for loads of 0.5 to 5 nA, into doc/startup_sweep.csv and doc/startup_sweep.png (not part of CI) |
| `make savelist` | rewrites benches/stress_nodes.inc, the nodes that the top bench saves for the device-voltage check |

The benches are plain ngspice decks in benches/. Figures that ngspice's meas cannot make (the smaller of two gaps over many periods, counts of READY cycles and edges, the peak and fall level of each cycle, averages over whole periods, device voltages) come from the Python package measure/, run as each bench's post step and covered by its pytest tests. Every deck that holds the detector sets rshunt to 1e15, because the closed loop and the detector's regenerative edges stop with "timestep too small" without it, and a lower shunt would move the detector's picoampere reference branch.

| Bench | Circuit | Figures |
|---|---|---|
| top | coldstart, VOUT preset to 0.5 V, run on past the third READY rise until VOUT has peaked | ready_cycles, ready_chatter, peak_v, stress_v, t_ready_ms, hold_power_nw, peak1_v to peak3_v, fall1_v, fall2_v, drift_mv |
| startup | coldstart from 0 V on every node, run past the first READY fall | t_preset_ms, t_ready_ms, ready_false_mv, peak_v |
| pump | cs_chain and cs_detect with STOP at VSS, VOUT held at 0.9 V | net_na |
| phase | cs_chain with STOP at VSS, VOUT held at 0.75 V | gap_pct, freq_khz |
| ring | cs_core with STOP at VSS and at 30 mV | freq_khz, freq_ratio_30mv |
| detect | cs_detect, VOUT ramped through 100 kOhm at 100 V/s up to 1.0 V and down, then a dip to 0.3 V, up again and a turn 30 mV above the first rising threshold, READY loaded by the core's stop gates | rise_v, fall_v, hyst_mv, slope_error_pct, ready_low_mv, hyst_low_mv, rise_again_mv, ready_edges |
| lag | cs_detect, the detect ramp, then 10 V/s segments of 80 mV around each threshold, holds at mid-hysteresis and at 0.9 V, a droop of the 20 pF node on the 0.5 nA load alone with READY high, and a ramp at the closed-loop slope at 400 mV | lag_rise_mv, lag_fall_mv, lag_fall_low_mv, supply_high_na, supply_low_na, supply_09_na, droop_v_per_s, droop_supply_na, delay_us |
| leak | cs_chain with STOP high | core_leak_na |
| model | command: block runs of cs_chain on a staircase of held VOUT levels and of cs_detect on ramps of nine slopes, then the real-number model from 0 V | startup_ms with every block parameter |
| agree | command: the model's block runs and the model from a 0.5 V preset, and coldstart with VOUT held at 0.5 V for 50 ring periods and released | error_pct, t_model_ms, t_transistor_ms, both delays and slopes |

The closed-loop slopes in the lag bench (5.76 mV/us at 27 C, 2.11 at 0 C and 10.82 at 70 C) are the pump's net current, without the detector, into VOUT held at 0.75 V at 400 mV input over 20 pF, measured on the extracted core with a scratch copy of the pump bench (115.2, 42.1 and 216.4 nA at tt, ss_cold and ff_hot). They must be measured again when the ring or the pump changes. Neither has changed since, and the detector has not changed either, so the slopes stand. As a check, the closed loop's own slope over the 50 us before VOUT reaches its level at READY's rise less 20 mV, in the top raws at 400 mV of the run at e81d93e, is 5.4 to 5.6 mV/us at tt, 1.7 at ss_cold and 3.7 at ff_hot, at or below the deck's figures, so the deck's ramps are the faster case.

signoff/coldstart.toml holds every locked row of the specification and the project's own rows at tt, ss_cold and ff_hot, with the planted detector fault (one divider diode drawn as an NMOS) and the planted pump fault (the eight transfer capacitors drawn at a tenth of their side, 10 fF for 1 pF), which must fail startup_time on the model and pump_current on the transistors. signoff/coldstart_skew.toml holds the detector rows at the skewed corners sf and fs at 0 C and 70 C.

## Model

model/coldstart.sv is a real-number SystemVerilog model of the start-up, run in Icarus Verilog by measure/model.py. It steps once per half ring period. While the ring runs, each step adds the pump's charge at the present VOUT, interpolated between its currents at held output levels, and the load's and the detector's currents take their charge over the storage capacitance plus the detector's. READY rises at the crossing of the rising threshold plus the detector's delay at the model's own slope, tau0 / (1 + s / s_knee), the ring stops after the measured stopping delay, and READY falls at the falling threshold. When READY never rises within 1000 ms the model prints 1000 ms. Its parameters come from block runs at the same corner and input in the same bench (measure/blocks.py, benches/model_pump.sp and benches/model_detect.sp), through the header and netlist that signoff gives a command bench, so the core is the extracted one. No run reads another's parameters. doc/datasheet.rst lists them at each corner with the start-up sweep.

## Continuous integration

.ci/run installs what it uses, runs `make test` and prints signoff/pending. A whole run on a clean clone at commit 3b2ca82 took 968 s (16.1 minutes) of wall time on eight cores, within the limit of 30 minutes but not the aim of 20, while a design trial ran two ngspice runs beside it. Its values.csv equals that of `signoff run` at 5a7dfeb in the work tree. The configurations' benches took about 92 CPU-minutes (read from the run folders' file times): phase 22, detect 17, top 12, model 11, agree 11, startup 9, lag 4, pump 2.5, ring 2, the core's ring 1.6, the skew detect 0.7 and leak 0.4. The three planted faults of coldstart took 13.5 CPU-minutes more, so the whole run stays near 110 CPU-minutes, under 150. The earlier clean-clone run at e81d93e, before the model and agree benches, took 634 s.

## Open items

signoff/pending lists every row that is not met yet, with its best figure. The stretch row for start-up at 250 mV misses at ss_cold with 178.8 ms on the model, because the pump's net current at 0.75 V there (0.63 nA) barely exceeds the 0.5 nA load. It misses at ff_hot as well. On transistors (the startup deck with its input at 250 mV, run outside sign-off) READY does not rise at ff_hot and 250 mV, because VOUT settles below the rising threshold, so the model's 1.48 ms there is not borne out. No sign-off bench runs the transistors at 250 mV. A stretch row gates nothing, so it stands in the list under the project's own key.

The detector's history is the open design item. Its single boost node serves both edges, so at ss_cold READY does not fall above 0.45 V when the detect ramp turns 30 mV above the rising threshold, and its rising boost is not re-armed after a hold, so at 300 and 400 mV the closed loop's rise level climbs from cycle to cycle. The rows hyst_low, hyst_low_mismatch, rise_again, drift and hyst_low_skew that judge this are printed and stand in the pending list with their figures. Six attempts at a detector with each edge armed on its own are recorded in the design failures. Two of them removed the history at the nominal corners, but the self-biased reference of one did not restart below the rising threshold after a dip and made the ff_hot edge stop ngspice, and the offset that the other needs did not hold under mismatch at ss_cold, so the landed detector is unchanged. Its bias is still zero-Vgs leakage, above the aim of 10 nA at ff_hot. The design review findings with their runs and the design failures met so far are kept under doc/.
