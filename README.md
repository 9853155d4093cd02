# sukfe

sukfe is an ECG front-end macro for a wearable patch chip on IHP SG13G2. It takes one electrode pair, amplifies it by 46 dB (40 dB with `gain` low) over 0.5 to 150 Hz, compares the result with a pin-set threshold at every 512 Hz strobe and reports the decision on `qrs`. It runs from 1.08 to 1.32 V at 0 to 70 °C on sg13_lv devices, and is settled 4 ms after `en` rises. Everything except a few always-on gates and two synchroniser flip-flops sits behind a supply header.

Every analog block is a hand-written SPICE subcircuit under spice/, the sequencer is SystemVerilog (rtl/seq.sv), and the whole chain runs in ngspice with the sequencer in Icarus through d_cosim. Nothing is drawn yet, so every figure below comes from schematics with estimated wire loads.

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
| lna | spice/lna.spice, lna_ota.spice, lna_cmfb.spice | capacitive-feedback stage, 20 pF inputs, folded cascode with a 4/0.5 µm pair, output common mode that follows the summing nodes after release |
| bpf | spice/bpf.spice, bpf_ota.spice | two-stage Miller bandpass stage referred to vcm |
| pga | spice/pga.spice, pga_ota.spice | two-stage Miller gain stage, 46 or 40 dB |
| dac | spice/dac.spice (from spice/dac_gen.py) | 64-segment rhigh ladder, 16:1 selector, 2 pF hold cap |
| comp | spice/comp.spice | StrongARM latch and NAND set-reset latch that powers up reset |
| seq | rtl/seq.sv | step counter with clock gate; taken through the kit's stock OpenROAD flow by flow/run.sh |
| top | spice/sukfe.spice | the macro and its chain |

Design notes and the failures met on the way are in doc/notes/ and doc/failures/, and the review findings with their tests in doc/design_review.rst.

## Results

Every analog figure below is from the schematic with estimated wire loads, never from a layout, the flow's figures are from seq's routed standard-cell layout, and each comes from the `signoff run` inside the CI run of 2026-12-25 (`bash .ci/run` on a fresh clone of commit 4c5629e, which calls `make check`), except where a row names another run; the worst corner is named. Rows that are not met stand in signoff/pending with their reason.

| Row | Limit | Figure | Corner | Source | Met |
|---|---|---|---|---|---|
| detect_typical | at most 0 errors | 0 | tt | schematic | met |
| detect | at most 0 errors | 0 at all three corners | all | schematic | met |
| detect_latency | at most 20 ms | 8.20 ms (6.25 at ff_hot, 7.66 at tt) | ss_cold | schematic | met |
| wake | at most 20 mV | 6.75 mV (4.56 at tt, 3.17 at ss_cold) | ff_hot | schematic | met |
| gain | 45 to 47 dB | 45.61 dB (45.81 greatest) | ff_hot | schematic | met |
| band_low | at most 0.5 Hz | 0.067 Hz (0.009 at tt, 0.002 at ss_cold) | ff_hot | schematic | met |
| band_high | at least 150 Hz | 187 Hz (628 greatest) | ss_cold | schematic | met |
| noise | at most 5 uVrms | 66.7 uVrms (62.4 at tt and at ss_cold) | ff_hot | schematic | no |
| cmrr | at least 60 dB, every sample | 66.32 dB, all 30 samples give a figure. Outside CI (`signoff sim signoff/sukfe.toml cmrr --corner ss_cold,ff_hot --samples 30`), all 30 samples at ff_hot read at least 69.05 dB, and at ss_cold all 30 give a figure but 27 are below 60 dB, the least 37.77 dB (cmrr-ss-cold) | tt, 30 samples | schematic | met at tt |
| supply_active | at most 4.2 uA | 1.18 uA, with clk32k running through 33 periods of the window | tt | schematic | met |
| supply_sleep | at most 50 nA | 43.28 nA. Outside CI, the sleep bench (`signoff sim benches/blocks/sleep.toml sleep --corner ff_hot`) puts 40.89 nA of it in aon, over aon's 15 nA share (aon-sleep-share), and the power-on reset's own bench reads 1.46 nA | ff_hot | schematic | met |
| pm_lna | at least 55 deg | 97.6 deg | ss_cold | schematic | met |
| pm_lna_cm | at least 55 deg | 88.5 deg | ff_hot | schematic | met |
| pm_bpf | at least 55 deg | 94.4 deg | ss_cold | schematic | met |
| pm_pga | at least 55 deg | 88.7 deg | ff_hot | schematic | met |
| startup | at most 0 failed starts | 0 | all three | schematic | met |
| lna: pm_lna_cm | at least 55 deg, extracted | 89.2 deg on the schematic; the stage is not drawn yet | ff_hot | schematic | no |
| model_gain | at most 0.5 dB | not measured: no model yet |  |  | not measured |
| qrs_sensitivity (stretch) | at least 99 % | not measured: no model yet |  |  | not measured |
| thd (stretch) | at most 1 % | not measured: no model yet |  |  | not measured |
| logic_bench | at most 0 failed checks | 0 | none (Icarus) | RTL with the kit's cell models | met |
| logic_reset | at most 0 unknown outputs | 0, from unknown and from all ones | none (Icarus) | RTL with the kit's cell models | met |
| flow_routing | at most 0 violations | 0 | routed by the stock flow | seq's routed layout | met |
| flow_slack_slow | at least 0 ns | 0.257 ns, the removal check of `rst_n` | slow Liberty, 5% derate | seq's routed layout with its extracted SPEF | met |
| flow_slack_fast | at least 0 ns | 0.198 ns, the removal check of `rst_n` | fast Liberty, 5% derate | seq's routed layout with its extracted SPEF | met |

The noise bench prints the input-referred shares by source. At ff_hot the input pair's flicker gives 58.9 uVrms, its gate-current shot noise 19.2, the pseudo-resistors 4.1 and the poly resistors under 0.01 uVrms. The low-noise stage's operating point, its behaviour over mismatch and the three noise attempts are in doc/notes/lna.rst.

The detection record at tt (`make demo`, from `signoff sim signoff/sukfe.toml detect --corner tt`, schematic) was made with the first build and has not been drawn again:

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
make check      # builds everything, runs the Python tests, then signoff run on signoff/sukfe.toml and signoff/lna.toml
make logic      # the sequencer's Icarus benches alone
make crossings  # shortest bench of each block at the crossing corners, by hand; figures in doc/crossings.rst
make trace      # ngspice preload that reports far-off Newton iterates and the first nan (doc/failures/simulator-nan.rst)
```

`make check` ends with the verdict of the last `signoff run`, and stops at the first configuration whose verdict is SIGNOFF FAIL. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row not yet met with its figure and reason, and every part not yet built.

## Run times

The CI run of 2026-12-25 (`bash .ci/run` on a fresh clone of commit 4c5629e with an empty HOME) took 1244 s wall (20 min 44 s) and 6,841 s user CPU on the 8-core machine, almost all of it in the two `signoff run` calls, which run up to eight one-thread runs at once. ngspice's batch log prints no CPU time, so the table gives the wall time of each bench's run at tt inside that CI run, from the times of its deck and log files, with the other runs sharing the machine. How the long transients spend their time, and the settings chosen against a tighter run, are in doc/notes/run-time.rst.

| Bench | Runs at tt | Wall time at tt in the CI run | Budget at tt |
|---|---|---|---|
| detect | 1 | 1220 s (1154 s at ss_cold, 1216 s at ff_hot) | 500 s |
| wake | 1 | 341 s | 150 s |
| ac | 1 | 28 s | 30 s |
| noise | 1 | 30 s | 30 s |
| cmrr | 30 mismatch samples | 448 s in all | 300 s |
| supply | 1 | 442 s | 120 s |
| loops | 1 | 73 s | 60 s |
| startup | 1 | 3 s | 10 s |
| por_10us, por_1ms, por_10ms | 1 each | 70 s, 14 s, 63 s | |
| logic (Icarus, no corner) | 1 | about 1 s | |
| flow (OpenROAD, no corner) | 1 | 52 s | |
| faults (startup at three corners and logic, patched) | 4 | 3 s in all | |
| lna_loop (signoff/lna.toml) | 1 | 14 s for its three corners | |

A second CI run, on a fresh clone of 9ed2208 after the logic cells' make rule was merged with seq's, gave the same figures, digit for digit, in 1292 s wall and 7,073 s user CPU. The whole CI is within its 30 minutes and its 7,200 s of CPU on both runs, though the CI run of 438bb77 took 7,326 s with fewer benches, so the CPU figure moves with the machine's load. The detection, wake, cmrr and supply benches are over their own budgets, and loops is over its own while sharing the machine; that stands in signoff/pending as ci-budget.
