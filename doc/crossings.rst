Corner crossings
================

The sign-off corners move every range together. ss_cold is slow, 1.08 V and 0 °C with worst-case passives, and ff_hot is fast, 1.32 V and 70 °C with best-case passives.
The crossings pull these apart, so that a block which relies on two extremes arriving together is caught.
``make crossings`` runs the shortest bench of each block once at the corners of ``benches/blocks/crossings.toml``.
It is run by hand and never in CI.

Corners
-------

ss_cold is the locked corner itself, run here with the block benches as well.
The HBT corner follows the process because the design holds no HBT.

=============  =======  =======  ================  ========  ====  =======
Corner         Process  vdd (V)  Temperature (°C)  res, cap  hbt   vcm (V)
=============  =======  =======  ================  ========  ====  =======
ss_cold        ss       1.08     0                 wcs       wcs   0.54
ff_hot_1v08    ff       1.08     70                bcs       bcs   0.54
ss_cold_bcs    ss       1.08     0                 bcs       wcs   0.54
ff_hot_wcs     ff       1.32     70                wcs       bcs   0.66
=============  =======  =======  ================  ========  ====  =======

Benches
-------

=====================  ===============  ===================================
Block                  Bench            Taken from
=====================  ===============  ===================================
iref                   startup          signoff/sukfe.toml
lna_ota, lna_cmfb      lna_op, lna_ac   benches/blocks/lna.toml
bpf_ota                bpf_ac           benches/blocks/miller.toml
pga_ota                pga_ac           benches/blocks/miller.toml
comp                   comp_kick        benches/blocks/comp.toml
dac                    dac_tran         benches/blocks/comp.toml
chain                  ac, loops        signoff/sukfe.toml
=====================  ===============  ===================================

pseudores and prbias are inside the low-noise, bandpass and gain-stage benches.
The block ac benches of the Miller stages start from a plain .op, which does not converge at the slow corners (doc/notes/miller.rst) nor, for the bandpass stage, at ff_hot_wcs, so the loops bench of the chain is added for their stability.
hdr and aon have no bench shorter than supply and wake, and are not run at the crossings.

Results
-------

Every figure below comes from one run of ``make crossings`` on the schematic with nominal devices, except where a paragraph says otherwise.
The target runs

``signoff sim benches/blocks/crossings.toml startup ac loops lna_op lna_ac bpf_ac pga_ac comp_kick dac_tran --corner ss_cold,ff_hot_1v08,ss_cold_bcs,ff_hot_wcs --out build/crossings -j 2``

The run took 12 min 44 s with two ngspice processes and ended with an error, because seven rows have no figure at ss_cold_bcs.

Chain rows
~~~~~~~~~~

===============================  ============  =======  ===========  ===========  ==========
Row (bench)                      Limit         ss_cold  ff_hot_1v08  ss_cold_bcs  ff_hot_wcs
===============================  ============  =======  ===========  ===========  ==========
gain at 10 Hz, dB (ac)           45 to 47      45.81    45.59        no figure    45.58
lower corner, Hz (ac)            at most 0.5   0.0019   0.064        no figure    0.056
upper corner, Hz (ac)            at least 150  187      559          no figure    450
failed held states (startup)     0             0        0            0            0
reference current, nA (startup)                42.1     71.7         51.7         64.9
pm_lna, deg (loops)              at least 55   97.6     103.0        no figure    103.6
pm_lna_cm, deg (loops)           at least 55   91.9     88.8         no figure    89.6
pm_bpf, deg (loops)              at least 55   99.4     99.8         no figure    100.8
pm_pga, deg (loops)              at least 55   89.2     88.7         no figure    89.0
===============================  ============  =======  ===========  ===========  ==========

At ss_cold_bcs the transient op of both chain benches stops with "timestep too small" and every node at nan, the failure described in doc/failures/simulator-nan.rst.
Copies of the two generated decks (``build/crossings/spec/ac/ss_cold_bcs/run.sp`` and the one under ``loops``) with only the op step changed were run with ``ngspice -b`` in folders of their own.
The ac deck passed with a 1 us step, failed with 3 and 5 us, and read 45.81 dB, 0.0023 Hz and 279 Hz with aout 2.0 mV from vcm.
The loops deck passed with a 100 us step and read phase margins of 97.6, 91.1, 94.4 and 88.9 degrees for the low-noise, its common-mode, the bandpass and the gain-stage loops.
These runs are not part of the target, and the target does not judge them.

The ac and loops benches later raised their supplies through an rc in their transient op (doc/failures/simulator-nan.rst).
``signoff sim benches/blocks/crossings.toml ac loops --corner ss_cold_bcs,ff_hot_1v08,ff_hot_wcs`` (schematic, before hdr gained its vdda clamp, which is off in the ac bench and absent from loops) then read:

=============================  ===========  ===========  ==========
Figure (bench)                 ss_cold_bcs  ff_hot_1v08  ff_hot_wcs
=============================  ===========  ===========  ==========
gain at 10 Hz, dB (ac)         no figure    45.60        45.58
lower corner, Hz (ac)          no figure    0.064        0.056
upper corner, Hz (ac)          no figure    559          449
pm_lna, deg (loops)            97.6         103.0        103.6
pm_lna_cm, deg (loops)         91.1         88.8         89.6
pm_bpf, deg (loops)            94.4         99.8         100.8
pm_pga, deg (loops)            88.9         88.7         89.0
=============================  ===========  ===========  ==========

The loops bench now runs at ss_cold_bcs with its own 50 us step. The ac bench there still ended in nan, in the fourth pass of its transient op, at the comparator's starting values.
Once the comparator's set-reset latch had its power-up capacitor and the .ic lines were gone (doc/failures/simulator-nan.rst), ``signoff sim benches/blocks/crossings.toml ac --corner ss_cold_bcs`` (schematic) read 45.81 dB, 0.0023 Hz and 279 Hz with aout 2.0 mV from vcm.

Low-noise stage
~~~~~~~~~~~~~~~

==============================================  =======  ===========  ===========  ==========
Figure (bench)                                  ss_cold  ff_hot_1v08  ss_cold_bcs  ff_hot_wcs
==============================================  =======  ===========  ===========  ==========
gain at 10 Hz, dB (lna_ac)                      27.63    27.67        27.63        27.67
lower corner, Hz (lna_ac)                       0.0023   0.069        0.0028       0.056
upper corner, Hz (lna_ac)                       586      1875         715          1547
gross gate current per input device, pA         0.29     3.25         0.29         3.25
pseudo-resistor current, fA                     62.6     165          62.6         164
difference of the pseudo-resistor currents, fA  0.010    0.070        0.010        0.061
summing nodes, V                                0.749    0.420        0.749        0.421
output common mode, V                           0.663    0.426        0.663        0.426
tail headroom from vdda, V                      0.027    0.487        0.027        0.726
loop gain at 10 Hz, dB (loops)                  32.7     30.8         no figure    32.0
==============================================  =======  ===========  ===========  ==========

Unmarked figures are from lna_op.
The table is from the 4/0.5 µm pair, whose tail sat 27 mV from vdda at the slow corners.
The present stage, a 6/0.5 µm pair with its wells on cms, was run again at the crossings with lna_op and lna_ac
(`signoff sim benches/blocks/crossings.toml lna_op lna_ac --corner ss_cold_bcs,ff_hot_1v08,ff_hot_wcs`, schematic):
the tail keeps 265, 622 and 861 mV at ss_cold_bcs, ff_hot_1v08 and ff_hot_wcs, the least saturation margin is 53, 26
and 25 mV, and the upper corner is 2316, 1871 and 1541 Hz (doc/notes/lna.rst).
The other rows of this page were not run again.

Miller stages
~~~~~~~~~~~~~

The block benches are valid only where the output offset of their operating point is a few tens of millivolts.

=============================  =======  ===========  ===========  ==========
Figure (bench)                 ss_cold  ff_hot_1v08  ss_cold_bcs  ff_hot_wcs
=============================  =======  ===========  ===========  ==========
op offset, mV (bpf_ac)         279      21.9         277          343
peak gain, dB (bpf_ac)                  11.88
lower corner, Hz (bpf_ac)               0.079
upper corner, Hz (bpf_ac)               521
op offset, mV (pga_ac)         235      16.0         227          47.4
peak gain, dB (pga_ac)                  5.90                      5.95
lower corner, Hz (pga_ac)               0.025                     0.063
upper corner, Hz (pga_ac)               3458                      3630
bpf loop gain at 10 Hz, dB     26.3     33.7         no figure    32.3
pga loop gain at 10 Hz, dB     45.5     44.5         no figure    43.4
=============================  =======  ===========  ===========  ==========

Blank cells are runs whose .op fell back to a transient op and left the output hundreds of millivolts from vcm.
Their figures are artefacts of that point (bpf_ac reads −21 dB at 10 Hz at ff_hot_wcs, and pga_ac a 14 Hz upper corner at ss_cold), while the chain ac bench reads within 0.5 dB of 46 dB at the same corners.
The loop gains are from the loops bench.

Comparator and threshold DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

================================  =======  ===========  ===========  ==========
Figure (bench)                    ss_cold  ff_hot_1v08  ss_cold_bcs  ff_hot_wcs
================================  =======  ===========  ===========  ==========
kick on the tap, mV (comp_kick)   3.80     6.26         4.62         6.86
kick on aout, mV (comp_kick)      3.89     6.49         4.74         7.07
wrong decisions (comp_kick)       0        0            0            0
tap 15 error, mV (dac_tran)       −0.02    −0.11        −0.01        −0.38
settling to half an LSB, us       27.3     11.5         13.9         22.6
ladder current, uA (dac_tran)     0.082    0.172        0.136        0.133
================================  =======  ===========  ===========  ==========

Against the budgets
-------------------

Every locked row that the target measured is met at every crossing where it gave a figure.
No block that was run stopped working. The following budgets are missed.

- The low-noise lower corner is 0.069 Hz at ff_hot_1v08 and 0.056 Hz at ff_hot_wcs, against 0.04 Hz, as at ff_hot, because the pseudo-resistor gate bias does not yet follow temperature.
- The low-noise upper corner at the dc point is 586 Hz at ss_cold and 715 Hz at ss_cold_bcs, against 1.5 kHz, with the tail at the edge of saturation.
- The chain upper corner, which the bandpass stage sets, is 559 Hz at ff_hot_1v08 and 450 Hz at ff_hot_wcs, above the 400 Hz of the bandpass window.
- The low-noise and bandpass loop gains at 10 Hz are 26.3 to 33.7 dB, against 40 dB, at every crossing that gave a figure.
