# cacstart-harvester

cacstart-harvester is an inductorless cold-start charge pump for a self-powered sensor-node chip on IHP SG13G2. It runs from a thermoelectric generator (TEG) at 300 to 400 mV, charges a 20 pF storage node from 0 V and raises READY once the node is high enough for the node's main boost converter to bias itself and take over. Every device is a sg13_lv transistor or a kit capacitor, simulated in ngspice.

A five-stage asymmetric stacked-inverter ring oscillator runs in subthreshold from the TEG and clocks a cross-coupled non-overlapping phase generator. Two tapered drivers apply the phases to a four-stage cross-coupled Dickson pump with eight 1 pF cap_cmim transfer capacitors. A detector supplied by the storage node (a MOS-diode divider with a capacitive divider across it, into a current-starved Schmitt inverter) raises READY near 0.75 V. READY stops the ring and forces both phases low, and the converter bias then discharges the node until READY falls again, so the pump runs in hysteretic bursts and keeps the node below the 1.2 V rating of sg13_lv devices.

```
 TEG           VIN  +------------------------- cs_chain ------------------------------+
 0.3-0.4 V ---/\/\--+-> cs_core: cs_ring -> cs_phase -> cs_driver x2 --PH1,PH2--> cs_pump --+--> VOUT
 10 ohm             |          ^ STOP        ^ STOP                                        |    20 pF storage
                    +----------|-------------|---------------------------------------------+    0.5 nA bias
                               +-------------+--------------- READY <--- cs_detect <-------+
```

## Results

Figures are from `signoff sim signoff/coldstart.toml BENCH --corner CORNER` on the schematic. No layout or model exists yet. Rows that are blank have not been measured, and signoff/pending gives the reason for each.

| Figure | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ring frequency (kHz) | ring | 20 to 30 at ss_cold (plan) | 120.4 | 20.3 | 548.4 |
| ring frequency ratio, STOP at 30 mV | ring | at least 0.9 | 1.0004 | 1.0000 | 1.0002 |
| non-overlap gap (%) | phase | at least 2 | 6.46 | 7.15 | 4.26 |
| non-overlap gap, mean - 3 sigma of 20 samples (%) | phase | at least 2 | 4.63 | 2.60 | 3.89 |
| core leakage, STOP high (nA) | leak | at most 10 at tt | 4.59 | | |
| net pump current at 0.9 V (nA) | pump | at least 1.5 | 25.7 | | |
| READY thresholds, hysteresis | detect | 0.6 to 0.9 V, 40 to 150 mV | | | |
| READY cycles, peak, hold power | top | 2 cycles, 1.2 V, 15 nW | | | |
| start-up time | startup | 30 ms | | | |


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
| cs_core | cells/cs_core.spice | ring, phase generator and two drivers with their wire loads |
| cs_pump | cells/cs_pump.spice | four cross-coupled Dickson stages, eight 1 pF cap_cmim |
| cs_detect | cells/cs_detect.spice | MOS-diode and capacitive divider, Schmitt inverter, output inverter |
| cs_chain | cells/cs_chain.spice | core, pump and the phase route loads |
| coldstart | cells/coldstart.spice | chain and detector, READY tied to STOP |

## Set-up and commands

The sign-off command `signoff` is a tool that the project needs. It must be on PATH, with the IHP SG13G2 kit under PDK_ROOT and ngspice. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed is listed in signoff/pending.

On a fresh machine two commands do all the set-up, each installing the Debian and Python packages it uses first:

| Command | What it does |
|---|---|
| `make main` | the whole circuit at the typical corner (bench top), printing its figures and writing doc/top_tt.png with VOUT and READY |
| `make test` | pytest on the measurement package, then `signoff run` whole on every configuration in signoff/ (this is what .ci/run calls) |
| `make bench BENCH=pump CORNER=ss_cold` | one bench at one corner |
| `make savelist` | rewrites benches/stress_nodes.inc, the nodes that the top bench saves for the device-voltage check |

The benches are plain ngspice decks in benches/. Figures that ngspice's meas cannot make (the smaller of two gaps over many periods, counts of READY cycles, averages over whole periods, device voltages) come from the Python package measure/, run as each bench's post step and tested by tests/test_measure.py.

| Bench | Circuit | Figures |
|---|---|---|
| top | coldstart, VOUT preset to 0.5 V, run to the third READY rise | ready_cycles, peak_v, stress_v, t_ready_ms, hold_power_nw |
| startup | coldstart from 0 V on every node, run past the first READY fall | t_preset_ms, t_ready_ms, ready_false_mv, peak_v |
| pump | cs_chain with STOP at VSS, VOUT held at 0.9 V | net_na |
| phase | cs_chain with STOP at VSS, VOUT held at 0.75 V | gap_pct, freq_khz |
| ring | cs_core with STOP at VSS and at 30 mV | freq_khz, freq_ratio_30mv |
| detect | cs_detect, VOUT ramped through 1 MOhm, then at the closed-loop slope | rise_v, fall_v, hyst_mv, delay_us, slope_error_pct, ready_low_mv, supply_na |
| leak | cs_chain with STOP high | core_leak_na |

signoff/coldstart.toml holds every locked row of the specification and the project's own rows at tt, ss_cold and ff_hot. signoff/coldstart_skew.toml holds the detector rows at the skewed corners sf and fs at 0 C and 70 C.

## Continuous integration

.ci/run installs what it uses, runs `make test` and prints signoff/pending. The whole CI run has not been timed yet; the plan expects about 15 minutes and 30 at most.

## Open items

signoff/pending lists every row that is not met yet, with its measured figure and the reason, and every part of the specification that is not built yet: the drawn core, the real-number model with its start-up and agreement benches, the datasheet, the table of crossings of the ranges, and the planted pump and layout faults. doc/design_review.rst holds the review findings with their runs, and doc/failures.rst the design failures met so far.
