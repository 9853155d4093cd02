# sukfe

sukfe is an ECG front-end macro for a wearable patch chip on IHP SG13G2. It takes one electrode pair, amplifies it by 46 dB (40 dB with `gain` low) over 0.5 to 150 Hz, compares the result with a pin-set threshold at every 512 Hz strobe and reports the decision on `qrs`. It runs from 1.08 to 1.32 V at 0 to 70 °C on sg13_lv devices, and is settled 4 ms after `en` rises. Everything except a few always-on gates and two synchroniser flip-flops sits behind a supply header.

Every analog block is a hand-written SPICE subcircuit under spice/, the sequencer is SystemVerilog (rtl/seq.sv), and the whole chain runs in ngspice with the sequencer in Icarus through d_cosim. The low-noise stage is drawn by a KLayout script (layout/lna.py) and signed off with its extracted netlist in signoff/lna.toml. The chain benches still simulate schematics with estimated wire loads, because with the drawn stage the detection rows fail: the stage ramps on femtoampere differences between its summing nodes, which its exactly symmetric schematic does not have (doc/notes/lna.rst). A Verilog-A model of the chain (model/sukfe.va), compiled by OpenVAF, takes its parameters from stage runs at each corner and is compared with the transistor chain by the model bench (doc/notes/model.rst).

## Block diagram

```
 en ──► aon (vdd) ──► seq reset
 vdd ──[hdr]── vdda (switched)      clk32k ──► seq ──► bias_en boost fs_lna fs_bpf fs_pga ready
                 │
                iref ──► bias currents to every block
                                                                thr[3:0] ──► dac ──┐
 elp ──┤Cin├─┐ ┌───────┐ outp ┌───────┐      ┌────────┐ aout   ┌────────────┐      │
             ├─┤  lna  ├──────┤  bpf  ├──────┤  pga   ├───┬────┤    comp    ├──────┘
 eln ──┤Cin├─┘ │ 28 dB │ outn │ 12 dB │      │ 6/0 dB │   │    │ StrongARM  ├──► qrs
               └───────┘      └───────┘      └────────┘  pin   └─────▲──────┘
                                                                strobe (512 Hz)
```

| Block | File | Circuit |
|---|---|---|
| hdr | spice/hdr.spice | PMOS header from vdd to vdda, NMOS clamp that holds vdda at 0 V while powered down |
| aon | spice/aon.spice, spice/por.spice | two kit flip-flops synchronising `en`, clocked only while `en` is high and cleared while `en` is low or while the power-on reset holds, clamps on `qrs` and `ready` |
| iref | spice/iref.spice | beta multiplier with rppd, start-up kick, mirrors to every block |
| pseudores, prbias | spice/pseudores.spice, spice/prbias.spice | series PMOS pseudo-resistor and its gate bias with fast-settle |
| lna | spice/lna.spice, lna_ota.spice, lna_cmfb.spice, layout/lna.py | capacitive-feedback stage, 20 pF inputs, folded cascode with a 6/0.5 µm pair whose wells sit on the summing nodes' common mode, output common mode that follows the summing nodes after release; drawn with a common-centroid capacitor array and mirrored summing-node wiring |
| bpf | spice/bpf.spice, bpf_ota.spice | two-stage Miller bandpass stage referred to vcm |
| pga | spice/pga.spice, pga_ota.spice | two-stage Miller gain stage, 46 or 40 dB |
| dac | spice/dac.spice (from spice/dac_gen.py) | 64-segment rhigh ladder, 16:1 selector, 2 pF hold cap |
| comp | spice/comp.spice | StrongARM latch and NAND set-reset latch that powers up reset |
| seq | rtl/seq.sv | step counter with clock gate; taken through the kit's stock OpenROAD flow by flow/run.sh |
| top | spice/sukfe.spice | the macro and its chain |
| model | model/sukfe.va, python/sukfe/model.py, benches/model/ | behavioural chain of three stages, each a gain, one high-pass and one low-pass pole and a tanh output limit, with its parameters taken from transistor runs of each stage |

The datasheet is doc/datasheet.rst. Design notes and the failures met on the way are in doc/notes/ and doc/failures/, and the review findings with their tests in doc/design_review.rst.

The drawn low-noise stage (574.8 by 261.4 µm, `make layout-png`), with its capacitor array above and its transistors on both sides of one routing channel below:

![low-noise stage layout](doc/lna_layout.png)

## Results

Every analog figure of signoff/sukfe.toml below is from the schematic with estimated wire loads, the lna rows of signoff/lna.toml are from the extracted layout of the low-noise stage, the flow's figures are from seq's routed standard-cell layout, and each comes from the `signoff run` inside the CI run of 2026-12-26 on a fresh clone of commit 5661545 (`bash .ci/run`, which calls `make check`), whose figures equal those of the earlier run on 68c0b29, except where a row names another run; the worst corner is named. Rows that are not met stand in signoff/pending with their reason.

| Row | Limit | Figure | Corner | Source | Met |
|---|---|---|---|---|---|
| detect_typical | at most 0 errors | 0 | tt | schematic | met |
| detect | at most 0 errors | 0 at all three corners | all | schematic | met |
| detect_latency | at most 20 ms | 8.20 ms (6.25 at ff_hot, 7.66 at tt) | ss_cold | schematic | met |
| wake | at most 20 mV | 6.47 mV (4.49 at tt, 3.21 at ss_cold) | ff_hot | schematic | met |
| gain | 45 to 47 dB | 45.52 dB (45.80 greatest) | ff_hot | schematic | met |
| band_low | at most 0.5 Hz | 0.121 Hz (0.012 at tt, 0.003 at ss_cold) | ff_hot | schematic | met |
| band_high | at least 150 Hz | 188 Hz (636 greatest) | ss_cold | schematic | met |
| noise | at most 5 uVrms | 57.8 uVrms (53.5 at tt, 52.7 at ss_cold); out of reach after three recorded attempts | ff_hot | schematic | no |
| cmrr | at least 60 dB, every sample | 66.46 dB, all 30 samples give a figure. Outside CI (`signoff sim signoff/sukfe.toml cmrr --corner tt,ss_cold,ff_hot --samples 30` on commit 1f05ae1's circuit), tt reads at least 67.15 dB, ss_cold 62.91 dB and ff_hot 62.27 dB, every sample met | tt, 30 samples | schematic | met at tt |
| supply_active | at most 4.2 uA | 1.21 uA, with clk32k running through 33 periods of the window | tt | schematic | met |
| supply_sleep | at most 50 nA | 43.58 nA. Outside CI, the sleep bench (`signoff sim benches/blocks/sleep.toml sleep --corner ff_hot`) puts 40.89 nA of it in aon, over aon's 15 nA share (aon-sleep-share), and the power-on reset's own bench reads 1.46 nA | ff_hot | schematic | met |
| pm_lna | at least 55 deg | 97.7 deg | ss_cold | schematic | met |
| pm_lna_cm | at least 55 deg | 89.0 deg | ff_hot | schematic | met |
| pm_bpf | at least 55 deg | 94.4 deg | ss_cold | schematic | met |
| pm_pga | at least 55 deg | 89.1 deg | ff_hot | schematic | met |
| startup | at most 0 failed starts | 0, from eleven held states, six of them with vdda already up; the planted cut of the start-up branch is not caught (startup-branch) | all three | schematic | met |
| lna: pm_lna_cm | at least 55 deg, extracted | 86.5 deg (88.7 at tt, 90.5 at ss_cold); drc, lvs and pex pass and the planted layout fault is caught | ff_hot | extracted layout | met |
| model_gain | at most 0.5 dB | 0.045 dB (0.0005 at tt, 0.008 at ss_cold); the planted chain fault reads about 75 dB and is caught | ff_hot | model against the schematic | met |
| qrs_sensitivity (stretch) | at least 99 % | 58.0 % with 308 false runs a minute on the 0.3 mV record at code 1 (63.3 % and 353 at tt, 70.7 % and 455 at ff_hot); the chain's own noise exceeds one code at aout (qrs-sensitivity) | ss_cold | model with the schematic's noise spectrum | no |
| thd (stretch) | at most 1 % | 0.699 % at 1 mVpp and 10 Hz (0.295 at tt, 0.338 at ss_cold), the distortion of the model's tanh limits | ff_hot | model | met |
| logic_bench | at most 0 failed checks | 0 | none (Icarus) | RTL with the kit's cell models | met |
| logic_reset | at most 0 unknown outputs | 0, from unknown and from all ones | none (Icarus) | RTL with the kit's cell models | met |
| flow_routing | at most 0 violations | 0 | routed by the stock flow | seq's routed layout | met |
| flow_slack_slow | at least 0 ns | 0.257 ns, the removal check of `rst_n` | slow Liberty, 5% derate | seq's routed layout with its extracted SPEF | met |
| flow_slack_fast | at least 0 ns | 0.198 ns, the removal check of `rst_n` | fast Liberty, 5% derate | seq's routed layout with its extracted SPEF | met |

The noise bench prints the input-referred shares by source. At ff_hot the input pair's flicker gives 48.6 uVrms, its gate-current shot noise 18.8, the pseudo-resistors 4.1, the poly resistors under 0.01 and the rest 24.6 uVrms. The ac, noise and cmrr benches linearise 10.5 ms (cmrr 5.5 ms) after the low-noise release and print where: the summing nodes at 0.471, 0.584 and 0.340 V and the low-noise tail 518, 230 and 836 mV from vdda at tt, ss_cold and ff_hot. Where the chain settles after seconds at ss_cold is not known (lna-dc-chain). The low-noise stage's operating point, its behaviour over mismatch, the 4 s wake-up and the three noise attempts are in doc/notes/lna.rst.

The detection record at tt, drawn by `make curves` from the detection run of that CI run (schematic); gain, input noise and the wake-up at each corner are in the datasheet:

![detection at tt](doc/detect_tt.png)


The project's own rows on the power-on reset, with vdd ramped from 0.3 V while `en` is tied high and both aon flip-flops start at 1 (benches por_10us, por_1ms and por_10ms, schematic, every corner):

| Row | Limit | Figure | Corner | Met |
|---|---|---|---|---|
| por_clear_10us, por_clear_1ms, por_clear_10ms | at most 0 flip-flops at 1 when the reset lets go | 0 on every ramp; the reset lets go at 0.43 to 0.51 V at ff_hot, 0.70 to 0.76 V at tt and 0.92 to 0.98 V at ss_cold | all three | met |
| por_sequence_10us | 3.78 to 3.97 ms from release to `ready` | 3.905 ms (3.877 at tt, 3.879 at ff_hot) | ss_cold | met |
| por_start_1ms, por_start_10ms | seq out of reset and in its bias step 12 clock periods after clk32k starts | 1 on both ramps | all three | met |

The power-on reset draws 1.46 nA at ff_hot and 0.054 nA at tt once released (its own bench, benches/blocks/por.toml, outside CI); its design and the runs with mismatch are in doc/notes/por.rst. The logic benches are described in doc/notes/logic.rst and the flow in doc/notes/flow.rst.

## Use

`signoff` is a required tool: it is installed on the machine and is the project's sign-off. The kit must be in `$PDK_ROOT/ihp-sg13g2`.

```
make demo       # detection record at tt, plot in doc/detect_tt.png
make curves RUNS=build/signoff/sukfe/spec   # datasheet curves from a signoff run's folder
make check      # builds everything, runs the Python tests, then signoff run on signoff/sukfe.toml and signoff/lna.toml
make logic      # the sequencer's Icarus benches alone
make crossings  # shortest bench of each block at the crossing corners, by hand; figures in doc/crossings.rst
make trace      # ngspice preload that reports far-off Newton iterates and the first nan (doc/failures/simulator-nan.rst)
make layout     # draws the low-noise stage into build/gds/lna.gds; make layout-png renders doc/lna_layout.png
make extracted  # extracts it and names the netlist after the schematic for the chain benches (python/sukfe/extracted.py)
make wiring     # summing-node capacitances of the extracted stage and their mirror match (layout/wiring.py)
signoff sim signoff/sukfe.toml model --corner tt   # the model against the transistor chain at 10 Hz
```

`make check` ends with the verdict of the last `signoff run`, and stops at the first configuration whose verdict is SIGNOFF FAIL. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row not yet met with its figure and reason, and every part not yet built.

## Run times

The CI run of 2026-12-26 (`bash .ci/run` on a fresh clone of commit 5661545 with an empty HOME) took 1452 s wall (24 min 12 s) and 7,922 s user CPU on the 8-core machine, almost all of it in the two `signoff run` calls, which run up to eight one-thread runs at once. ngspice's batch log prints no CPU time, so the table gives the wall time of each bench's run at tt inside that run, from the times of its deck and log files, with the other runs sharing the machine, beside the same figure from the CI run of 7f26ca9, before the model and the start-up pull-up. The run of 68c0b29, before the model's records, took 1552 s wall and 8,777 s CPU on a more heavily loaded machine. How the long transients spend their time, and the settings chosen against a tighter run, are in doc/notes/run-time.rst.

| Bench | Runs at tt | Wall time at tt, 5661545 | Wall time at tt, 7f26ca9 | Budget at tt |
|---|---|---|---|---|
| detect | 1 | 1175 s | 1356 s | 500 s |
| wake | 1 | 368 s | 416 s | 150 s |
| ac | 1 | 37 s | 37 s | 30 s |
| noise | 1 | 30 s | 33 s | 30 s |
| cmrr | 30 mismatch samples | 293 s in all | 332 s in all | 300 s |
| supply | 1 | 415 s | 501 s | 120 s |
| loops | 1 | 200 s | 173 s | 60 s |
| startup | 1 | 10 s | 5 s | 10 s |
| model | 1 | 110 s (108.0 s of CPU by its own count, 105.2 and 101.9 s at ss_cold and ff_hot) | not built | 200 s |
| por_10us, por_1ms, por_10ms | 1 each | 55 s, 11 s, 51 s | 67 s, 14 s, 62 s | |
| faults (startup at three corners for two iref faults, model at three corners for the chain fault, and logic, patched) | 10 | 235 s in all | 10 s in all, without the model | |
| lna_loop (signoff/lna.toml, extracted layout) | 1 | 28 s for the three corners | 23 s at tt alone | |
| drc, lvs, pex of the low-noise layout (signoff/lna.toml) | 1 each | 7 s, 2 s, 2 s | 7 s, 2 s, 2 s | |

The startup bench doubled because each copy's start-up pull-up is a stack of thirty devices (doc/notes/iref.rst). The whole CI is over its 7,200 s of CPU while within its 30 minutes, which stands in signoff/pending as ci-budget. The chain benches simulate the low-noise schematic, so the drawn stage adds only the lna configuration's runs; the CI run of 1748e00, with the drawn stage in every chain bench, took 1391 s wall and 8,079 s CPU (doc/notes/lna.rst).

## Runs outside CI

| What | Command | Figure | Source |
|---|---|---|---|
| low-noise stage at its dc point | `signoff sim benches/blocks/lna.toml lna_op --corner tt,ss_cold,ff_hot` and `signoff sim benches/blocks/crossings.toml lna_op --corner ss_cold_bcs,ff_hot_1v08,ff_hot_wcs` | tail 527, 266, 862, 266, 622 and 862 mV from vdda; least saturation margin 49, 53, 24, 53, 24 and 24 mV (commit 1f05ae1) | schematic |
| cmrr at every corner | `signoff sim signoff/sukfe.toml cmrr --corner tt,ss_cold,ff_hot --samples 30` | least 67.15, 62.91 and 62.27 dB, all 90 samples met (commit 1f05ae1) | schematic |
| low-noise stage over mismatch | `signoff sim benches/blocks/lna_mismatch.toml lna_op --corner ff_hot --samples 30` | lower corner 0.087 to 0.386 Hz, 19 of 30 above 0.1 Hz; ΔI sigma 35 fA (lna-mismatch, commit 1f05ae1) | schematic |
| wake-up followed to 4 s at ff_hot | `signoff sim benches/blocks/wake_long.toml wake_long --corner ff_hot`, then with `--samples 6` | nominal 6.48 mV from 4 ms to 4 s; six samples 304 to 503 mV against 20 mV (lna-mismatch, commit 388bb29) | schematic |
| gain switched while awake | `signoff sim benches/blocks/gain_switch.toml gain_switch --corner tt,ss_cold` | aout within 4.59 mV (tt) and 3.68 mV (ss_cold) of vcm from 4 to 50 ms after each switch, against 20 mV (commit cc0f192); the earlier tie of the switched half to vss read 563.6 mV at tt | schematic |
| detection with the gain switched on the first R peak | `signoff sim benches/blocks/gain_switch.toml detect_switch detect_code2 --corner tt` | 1 error with threshold code 3 kept (the second R-wave, 47.3 mV at 40 dB, under the code's 56 mV, commit cc0f192); 0 errors with the code moved to 2 at the switch (commit 5e24a89) | schematic |
| low-noise layout, summing-node wiring | `make wiring` | capacitance to nets that do not follow the common mode 161.83 and 161.85 fF on sump and sumn, to the own and the other feedback port within 0.07 fF, mirrored pairs within 2.4 fF (the inputs) | extracted layout |
| current reference from its held states | the decks of `signoff sim signoff/sukfe.toml startup` run by ngspice alone with a crossing measure added, and on a copy with the start-up branch cut | 25 nA reached 0.16 to 0.27 us after release from zero current with `bias_en` already high, and 0.020 to 0.027 us from the disable switches' rails, at every corner and crossing; the cut copy needs 22.5, 250.5 and 2.9 us from zero current and 30.4, 374.9 and 3.2 us from the rails at tt, ss_cold and ff_hot, inside the 488 us judged (startup-branch, doc/notes/iref.rst) | schematic |
| chain drift over the ECG record, drawn stage | `signoff sim benches/blocks/drift.toml drift --corner tt`, and copies at ss_cold | low-noise output difference +7.4 mV and aout +59 mV from 0.4 to 0.5 s at tt; +14.2 mV at ss_cold, where the schematic reads −0.02 mV and three of its mismatch samples +47.5 to +60.5 mV (lna-layout, lna-mismatch) | low-noise stage extracted |
| cmrr with the drawn low-noise stage | the cmrr command above with lna listed as a drawn cell in signoff/sukfe.toml (commit 87872fc) | least 66.92, 62.85 and 62.11 dB, all 90 samples met | low-noise stage extracted |
| low-noise stage over mismatch, drawn | `signoff sim benches/blocks/lna_mismatch_drawn.toml lna_op --corner ff_hot --samples 30` | the plain op lands on the stage's upper dc solution in every sample (summing nodes at 0.661 V); lower corner 0.196 to 6.03 Hz, ΔI sigma 26 fA (lna-mismatch, commit e4a1455, and the same on the rearranged capacitor array) | extracted layout |
| start-up with the branch cut | `signoff run signoff/sukfe.toml --only faults`, and copies of the startup deck with a 25 nA crossing measure | the cut reference still starts, 28, 366 and 2.7 us after bias_en at tt, ss_cold and ff_hot against 488 us allowed, so the fault iref_startup_cut is not caught (startup-branch) | schematic |

Each row names the commit whose circuit it ran, where that differs from the CI run's.
