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
| aon | spice/aon.spice | two kit flip-flops synchronising `en`, clocked only while `en` is high, clamps on `qrs` and `ready` |
| iref | spice/iref.spice | beta multiplier with rppd, start-up kick, mirrors to every block |
| pseudores, prbias | spice/pseudores.spice, spice/prbias.spice | series PMOS pseudo-resistor and its gate bias with fast-settle |
| lna | spice/lna.spice, lna_ota.spice, lna_cmfb.spice | capacitive-feedback stage, 20 pF inputs, folded cascode with a 4/0.5 µm pair, output common mode that follows the summing nodes after release |
| bpf | spice/bpf.spice, bpf_ota.spice | two-stage Miller bandpass stage referred to vcm |
| pga | spice/pga.spice, pga_ota.spice | two-stage Miller gain stage, 46 or 40 dB |
| dac | spice/dac.spice (from spice/dac_gen.py) | 64-segment rhigh ladder, 16:1 selector, 2 pF hold cap |
| comp | spice/comp.spice | StrongARM latch and NAND set-reset latch that powers up reset |
| seq | rtl/seq.sv | step counter with clock gate |
| top | spice/sukfe.spice | the macro and its chain |

Design notes and the failures met on the way are in doc/notes/ and doc/failures/, and the review findings with their tests in doc/design_review.rst.

## Results

Every figure below is from the schematic with estimated wire loads, never from a layout, and comes from the `signoff run` inside the CI run of 2026-12-25 (`bash .ci/run` on a fresh clone of commit 438bb77, which calls `make check`), except where a row names another run; the worst corner is named. Rows that are not met stand in signoff/pending with their reason.

| Row | Limit | Figure | Corner | Source | Met |
|---|---|---|---|---|---|
| detect_typical | at most 0 errors | 0 | tt | schematic | met |
| detect | at most 0 errors | 0 at all three corners | all | schematic | met |
| detect_latency | at most 20 ms | 8.20 ms (6.25 at ff_hot, 7.66 at tt) | ss_cold | schematic | met |
| wake | at most 20 mV | 6.76 mV (4.56 at tt, 3.17 at ss_cold) | ff_hot | schematic | met |
| gain | 45 to 47 dB | 45.61 dB (45.81 greatest) | ff_hot | schematic | met |
| band_low | at most 0.5 Hz | 0.067 Hz (0.009 at tt, 0.002 at ss_cold) | ff_hot | schematic | met |
| band_high | at least 150 Hz | 187 Hz (628 greatest) | ss_cold | schematic | met |
| noise | at most 5 uVrms | 66.7 uVrms (62.4 at tt and at ss_cold) | ff_hot | schematic | no |
| cmrr | at least 60 dB, every sample | 66.32 dB, all 30 samples give a figure. Outside CI (`signoff sim signoff/sukfe.toml cmrr --corner ss_cold,ff_hot --samples 30`), all 30 samples at ff_hot read at least 69.05 dB, and at ss_cold all 30 give a figure but 27 are below 60 dB, the least 37.77 dB (cmrr-ss-cold) | tt, 30 samples | schematic | met at tt |
| supply_active | at most 4.2 uA | 1.18 uA, with clk32k running through 33 periods of the window | tt | schematic | met |
| supply_sleep | at most 50 nA | 37.98 nA; the sleep bench puts 35.58 nA of it in aon, over aon's 15 nA share (aon-sleep-share) | ff_hot | schematic | met |
| pm_lna | at least 55 deg | 97.6 deg | ss_cold | schematic | met |
| pm_lna_cm | at least 55 deg | 88.5 deg | ff_hot | schematic | met |
| pm_bpf | at least 55 deg | 94.4 deg | ss_cold | schematic | met |
| pm_pga | at least 55 deg | 88.7 deg | ff_hot | schematic | met |
| startup | at most 0 failed starts | 0 | all three | schematic | met |
| lna: pm_lna_cm | at least 55 deg, extracted | 89.2 deg on the schematic; the stage is not drawn yet | ff_hot | schematic | no |
| model_gain | at most 0.5 dB | not measured: no model yet |  |  | not measured |
| qrs_sensitivity (stretch) | at least 99 % | not measured: no model yet |  |  | not measured |
| thd (stretch) | at most 1 % | not measured: no model yet |  |  | not measured |
| logic_bench | at most 0 failed checks | not measured: no logic bench yet |  |  | not measured |
| logic_reset | at most 0 unknown outputs | not measured: no reset test yet |  |  | not measured |
| flow_routing | at most 0 violations | not measured: no flow yet |  |  | not measured |
| flow_slack_slow | at least 0 ns | not measured: no flow yet |  |  | not measured |
| flow_slack_fast | at least 0 ns | not measured: no flow yet |  |  | not measured |

The noise bench prints the input-referred shares by source. At ff_hot the input pair's flicker gives 58.9 uVrms, its gate-current shot noise 19.2, the pseudo-resistors 4.1 and the poly resistors under 0.01 uVrms. The low-noise stage's operating point, its behaviour over mismatch and the three noise attempts are in doc/notes/lna.rst.

The detection record at tt (`make demo`, from `signoff sim signoff/sukfe.toml detect --corner tt`, schematic) was made with the first build and has not been drawn again:

![detection at tt](doc/detect_tt.png)


## Use

`signoff` is a required tool: it is installed on the machine and is the project's sign-off. The kit must be in `$PDK_ROOT/ihp-sg13g2`.

```
make demo       # detection record at tt, plot in doc/detect_tt.png
make check      # builds everything, runs the Python tests, then signoff run on signoff/sukfe.toml and signoff/lna.toml
make crossings  # shortest bench of each block at the crossing corners, by hand; figures in doc/crossings.rst
make trace      # ngspice preload that reports far-off Newton iterates and the first nan (doc/failures/simulator-nan.rst)
```

`make check` ends with the verdict of the last `signoff run`, and stops at the first configuration whose verdict is SIGNOFF FAIL. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row not yet met with its figure and reason, and every part not yet built.

## Run times

The CI run of 2026-12-25 (`bash .ci/run` on a fresh clone of commit 438bb77 with an empty HOME) took 1432 s wall (23 min 52 s) and 7,326 s user CPU on the 8-core machine, almost all of it in the two `signoff run` calls, which run up to eight one-thread ngspice runs at once. ngspice's batch log prints no CPU time, so the table gives the wall time of each bench's ngspice run at tt inside that CI run, from the times of its deck and log files, with the other runs sharing the machine. How the long transients spend their time, and the settings chosen against a tighter run, are in doc/notes/run-time.rst.

| Bench | Runs at tt | ngspice wall time at tt in the CI run | Budget at tt |
|---|---|---|---|
| detect | 1 | 1402 s (1354 s at ss_cold, 1362 s at ff_hot) | 500 s |
| wake | 1 | 392 s | 150 s |
| ac | 1 | 33 s | 30 s |
| noise | 1 | 35 s | 30 s |
| cmrr | 30 mismatch samples | 540 s in all | 300 s |
| supply | 1 | 486 s | 120 s |
| loops | 1 | 92 s | 60 s |
| startup | 1 | 3 s | 10 s |
| faults (startup at three corners, patched) | 3 | 5 s in all | |
| lna_loop (signoff/lna.toml) | 1 | 19 s for its three corners | |

The whole CI is within its 30 minutes but 126 s over its 7,200 s of CPU, since the clock edges gained the breakpoints that keep the Newton iterates near the solution at ss_cold (doc/failures/simulator-nan.rst). The detection, wake, cmrr and supply benches are over their own budgets, and ac, noise and loops are over theirs while sharing the machine; that stands in signoff/pending as ci-budget.
