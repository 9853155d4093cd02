sukfe ECG front end
===================

sukfe is an ECG front-end macro for a wearable patch chip on IHP SG13G2. It amplifies one electrode pair by 46 dB
(40 dB with ``gain`` low) over 0.5 to 150 Hz, compares the result with a pin-set threshold at every 512 Hz strobe
and reports the decision on ``qrs``. It runs from 1.08 to 1.32 V at 0 to 70 °C on sg13_lv devices, draws about
1.2 uA while awake at 1.2 V and 27 °C, and is settled 3.9 ms after ``en`` rises. Everything except two synchroniser
flip-flops, a power-on reset and a few clamp gates sits behind a supply header.

Unless a figure names another run, every figure below comes from the CI run of commit 5661545 (``bash .ci/run`` on a
fresh clone, 2026-12-26), in which ``signoff run signoff/sukfe.toml`` simulated the schematic of every block with
estimated wire loads and ``signoff run signoff/lna.toml`` the extracted layout of the low-noise stage. The
specification judges gain, band and noise with the low-noise stage extracted, and the chain benches do not yet
simulate it, so those rows are schematic figures (see Limitations).

Block diagram
-------------

::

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

The low-noise stage is a fully differential capacitive-feedback amplifier with a gain of 25 (20 pF Cin, 0.8 pF Cf,
pseudo-resistors across Cf) around a folded cascode with continuous-time common-mode feedback. The bandpass stage
sets both cutoffs and the gain stage gives 6 or 0 dB, both with two-stage Miller OTAs referred to vcm. A StrongARM
latch compares aout with a tap of an untrimmed resistor ladder.

Pins
----

============ ============ ===========================================================================
Pin          Direction    Function
============ ============ ===========================================================================
vdd, vss     supply       1.08 to 1.32 V, always on
elp, eln     analog in    electrode pair, AC-coupled inside the macro
vcm          analog in    system common-mode level, vdd/2
en           digital in   asynchronous enable, high to run
clk32k       digital in   32.768 kHz clock, always running
strobe       digital in   512 Hz comparator strobe
gain         digital in   high for 46 dB, low for 40 dB, may change while awake
thr[3:0]     digital in   threshold code, ``qrs`` rises where aout − vcm exceeds thr · vdda / 64
qrs          digital out  decision of the last strobe, held low while powered down or settling
ready        digital out  high once the chain is released
aout         analog out   gain-stage output around vcm, specified with 2 pF of load
============ ============ ===========================================================================

Wake-up sequence
----------------

``en`` turns the header on and releases the synchroniser flip-flops, which hold the sequencer in reset for two
clk32k edges. The sequencer then steps through the table below. While ``boost`` is high the Miller OTAs run at
eight times their bias, and the stages leave fast-settle in chain order, so that each release step is absorbed by
the next stage, which is still held.

============== ============== ============ ======================================
Step           clk32k cycles  Ends at (ms) Outputs high
============== ============== ============ ======================================
reset release  2              0.06         none
bias           16             0.55         bias_en
settle         32             1.53         bias_en, boost, fs_lna, fs_bpf, fs_pga
hold           32             2.50         bias_en, fs_lna, fs_bpf, fs_pga
release lna    4              2.62         bias_en, fs_bpf, fs_pga
release bpf    32             3.60         bias_en, fs_pga
release pga    8              3.85         bias_en
done           until en falls              bias_en, ready, clock gated off
============== ============== ============ ======================================

From a power-on with ``en`` tied high and vdd ramped in 10 µs, ``ready`` rises 3.88 to 3.91 ms after the power-on
reset lets go (row por_ready_10us, every corner). aout stays within 6.5 mV of vcm from 4 to 50 ms after ``en`` at
every corner with the 300 mV electrode offset (row wake). That is for nominal devices: with the kit's mismatch aout
leaves the 20 mV window at ff_hot, reading 26.4, 35.8 and 27.3 mV in three samples of the wake deck (schematic of
commit 438bb77, doc/notes/lna.rst; lna-mismatch).

Characteristics
---------------

Each row of the locked limits with its figure at each corner. All analog figures are from the schematic except
lna: pm_lna_cm, which is from the extracted layout, model_gain, which compares the model with the schematic, and
qrs_sensitivity and thd, which come from the model with the schematic's noise spectrum. Stretch rows gate nothing.

=================== ======================== ============ ============ ============ ==============================
Row                 Limit                    tt           ss_cold      ff_hot       Note
=================== ======================== ============ ============ ============ ==============================
detect_typical      at most 0 errors         0                                      0.6 s record, code 3
detect              at most 0 errors         0            0            0
detect_latency      at most 20 ms            7.66         8.20         6.25
wake                at most 20 mV            4.49         3.21         6.47
gain                45 to 47 dB              45.75        45.80        45.52        10 Hz, 46 dB setting
band_low            at most 0.5 Hz           0.0117       0.0025       0.121
band_high           at least 150 Hz          320          188          636
noise               at most 5 uVrms          53.5         52.7         57.8         not met, out of reach
cmrr                at least 60 dB           66.46                                  least of 30 samples
supply_active       at most 4.2 uA           1.21
supply_sleep        at most 50 nA                                      43.58
pm_lna              at least 55°             99.6         97.7         103.5
pm_lna_cm           at least 55°             90.9         92.2         89.0
pm_bpf              at least 55°             96.1         94.4         99.4
pm_pga              at least 55°             89.2         89.4         89.1
startup             at most 0 failed         0            0            0            eleven held states
lna: pm_lna_cm      at least 55°             88.7         90.5         86.5         extracted layout
model_gain          at most 0.5 dB           0.0005       0.008        0.045        model against schematic
qrs_sensitivity     at least 99 % (stretch)  63.3         58.0         70.7         not met, model records
thd                 at most 1 % (stretch)    0.295        0.338        0.699        model, 1 mVpp
logic_bench         at most 0 failed checks  0                                      Icarus
logic_reset         at most 0 unknowns       0                                      Icarus
flow_routing        at most 0 violations     0                                      stock OpenROAD flow
flow_slack_slow     at least 0 ns            0.257                                  slow Liberty, 5 % derate
flow_slack_fast     at least 0 ns            0.198                                  fast Liberty, 5 % derate
=================== ======================== ============ ============ ============ ==============================

Outside CI, cmrr with 30 mismatch samples reads at least 62.91 dB at ss_cold and 62.27 dB at ff_hot (``signoff sim
signoff/sukfe.toml cmrr --corner tt,ss_cold,ff_hot --samples 30`` on the circuit of commit 1f05ae1, schematic).

The noise row is out of reach for this input stage. At ff_hot the input pair's flicker gives 48.6 uVrms, its
gate-current shot noise 18.8, the pseudo-resistors 4.1 and the rest 24.6 uVrms of the 57.8 uVrms integrated from
0.5 to 150 Hz. ngspice's devices are silent in transient, so no detection figure above includes this noise.

Supply current
--------------

The CI run measures the whole macro only. Awake and settled at tt it draws 1.21 uA from vdd and vcm, with clk32k
running, and asleep it draws 1.64 nA at tt and 43.58 nA at ff_hot, of which 40.89 nA is in the always-on flip-flops
and gates (sleep bench at ff_hot, ``signoff sim benches/blocks/sleep.toml sleep --corner ff_hot``, schematic). The
current of each block is not measured. The budgets that the blocks were designed to, at tt, are below. The reference
alone draws 101.6 nA at tt, 76.5 nA at ss_cold and 149.4 nA at ff_hot from operating points of its own bench
(schematic), of which its start-up pull-up takes 23.3, 15.1 and 32.2 nA.

=================== ================
Block               Budget at tt (uA)
=================== ================
aon                 0.01
iref                0.20
prbias (each)       0.02
lna_ota             1.00
lna_cmfb            0.10
bpf_ota             0.12
pga_ota             0.25
=================== ================

Threshold codes
---------------

The threshold at aout is thr · vdda / 64 above vcm, 18.75 mV a code at 1.2 V, which is 94 µV a code at the input at
46 dB. The rule for a user is the highest code whose threshold lies below half the R-wave's peak at aout, that is
half the R-wave's amplitude times the gain. The model's 60 s records carry the chain's own input noise from its
.noise spectrum at each corner and 300 µV of baseline wander at 0.3 Hz, and are sampled at 512 Hz as the comparator
samples aout (doc/notes/model.rst):

=========== ====== ============================ ============================ ============================
R-wave      Code   tt                           ss_cold                      ff_hot
=========== ====== ============================ ============================ ============================
0.3 mV      1      63.3 %, 353 false runs/min   58.0 %, 308 false runs/min   70.7 %, 455 false runs/min
0.5 mV      3      70.7 %, 299 false runs/min   68.0 %, 365 false runs/min   69.3 %, 237 false runs/min
=========== ====== ============================ ============================ ============================

The chain's own noise is 21.9 mVrms at aout at tt, more than one code, and the wander passes the band at full gain,
so neither amplitude is detected reliably in these records. Without the wander the 0.5 mV record at code 3 detects
95.3 % of the R-waves with 61 false runs a minute at tt (model). The detection rows above use a noiseless record and
hold only there. Other amplitudes and codes are not run.

Behavioural model
-----------------

model/sukfe.va is a continuous-time Verilog-A model of the chain, compiled by OpenVAF. Each stage is a gain, one
high-pass pole, one low-pass pole and a V_sat · tanh(v / V_sat) output limit. It takes the electrode pair
differentially on ``inp`` and ``inn`` and drives ``aout`` around ``vcm``. To use it, compile it with ``openvaf
model/sukfe.va``, load the result in ngspice with ``pre_osdi`` and give its twelve parameters. The model bench
(``signoff sim signoff/sukfe.toml model --corner C``) extracts them from transistor runs of each stage at that
corner and prints them with the model's and the chain's gain at 10 Hz. At tt it gives:

=========== ========== =========== ============ ==========
Stage       gain       f_low (Hz)  f_high (Hz)  V_sat (V)
=========== ========== =========== ============ ==========
lna         24.342     0.0116      1907         1.057
bpf         −3.992     5.2e-4      351          0.497
pga         −1.996     5.9e-4      3419         0.600
=========== ========== =========== ============ ==========

The model itself has no noise, offset or drift (the records add the chain's noise at its input), and it leaves
out the low-noise stage's gate current, the supply, the
reference, the sequencer, the ladder and the comparator. Its upper corner misses the chain's by 62 % at ss_cold and
21 % at ff_hot. doc/notes/model.rst gives the extraction and the figures at every corner.

Curves
------

The curves are drawn by ``make curves RUNS=...`` from the runs of the CI run of commit 5661545 (schematic).

Gain from the electrode pair to aout at the 46 dB setting, linearised 10.5 ms after the low-noise release, with
the band from 0.5 to 150 Hz shaded:

.. image:: gain.png

Input-referred noise density from 0.5 to 150 Hz, flicker of the input pair included:

.. image:: noise.png

aout against vcm through the wake-up with the 300 mV electrode offset, the judged window from 4 to 50 ms shaded:

.. image:: wake.png

The detection record at tt, aout with the threshold tap and the high decisions, R peaks dotted:

.. image:: detect_tt.png

Layout
------

The low-noise stage is drawn by layout/lna.py, 574.8 by 261.4 µm, with a common-centroid capacitor array in a ring
of dummies above and its transistors on both sides of one routing channel below. drc, lvs and pex pass in
signoff/lna.toml. No other block is drawn.

.. image:: lna_layout.png

Limitations
-----------

- The chain benches simulate the low-noise schematic. With the drawn stage the detection rows fail, because the
  stage ramps its outputs on femtoampere differences between its summing nodes, and the kit's mismatch gives the
  schematic such differences too: the drift bench at ss_cold reads +47.5 to +60.5 mV between the low-noise outputs
  from 0.4 to 0.5 s in three mismatch samples (doc/notes/lna.rst). The detection and wake-up figures above hold for
  the nominal, exactly symmetric schematic only.
- The start-up branch of the reference is mended to act from every held state, but a copy without it still starts
  from leakage inside the time the sequencer allows, so the planted fault that cuts it is not caught.
- With its own noise the chain does not detect a 0.3 or 0.5 mV R-wave reliably at any code (Threshold codes).

Every open item stands with its reason and figure in signoff/pending.

Comparison with the reference designs
-------------------------------------

On the figures that the references report in their abstracts, against this macro's worst corner:

=================== ================================= =============================== ===========================
Figure              Low-noise, low-power amplifier    Instrumentation amplifier for    sukfe, schematic
                    for QRS detection (English        ECG recording amplifiers
                    abstract)                         (abstract)
=================== ================================= =============================== ===========================
supply              1 V                               not compared                    1.08 to 1.32 V
midband gain        50.25 to 60.62 dB                 not compared                    45.52 to 45.80 dB
lower cutoff        0.394 to 2.34 Hz                  not legible in the text copy    0.0025 to 0.121 Hz
upper cutoff        135 to 383 Hz                     260 Hz                          188 to 636 Hz
input noise         1.53 uVrms                        not compared                    52.7 to 57.8 uVrms
power               89.62 nW                          155 nW                          1.45 uW (1.21 uA at 1.2 V)
CMRR                75 dB                             74 dB                           66.46 dB (30 samples, tt)
THD                 about 2 %                         0.5 %                           0.70 % (model)
QRS comparator      latch                             none                            StrongARM, 512 Hz strobe
=================== ================================= =============================== ===========================

The first reference reports post-layout figures of a three-stage capacitive amplifier with a latch comparator, the
structure this macro follows, in another process. Its noise and power are far lower than this macro's, whose noise
is set by the flicker and gate-current noise of its thin-oxide input pair (doc/notes/lna.rst). The second
reference's instrumentation amplifier is a single folded-cascode stage. Neither abstract reports figures over
process corners or mismatch.
