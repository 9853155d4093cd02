Behavioural model
=================

model/sukfe.va is a continuous-time Verilog-A model of the signal chain, compiled by OpenVAF and loaded by ngspice as an OSDI device.
It takes the electrode pair differentially on ``inp`` and ``inn`` and drives ``aout`` around ``vcm`` from an ideal source.
Each of the three stages is a gain, one high-pass pole, one low-pass pole and an output limit, and each stage drives the next without loading.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``lna_gain``, ``bpf_gain``, ``pga_gain``
     - midband gain A_k, signed
   * - ``lna_f_low``, ``bpf_f_low``, ``pga_f_low``
     - high-pass pole f_L,k in Hz
   * - ``lna_f_high``, ``bpf_f_high``, ``pga_f_high``
     - low-pass pole f_H,k in Hz
   * - ``lna_v_sat``, ``bpf_v_sat``, ``pga_v_sat``
     - output limit V_sat,k in V

Stage k takes its input x_k and gives

.. math::

   y_k = A_k \, \frac{s/\omega_{L,k}}{1 + s/\omega_{L,k}} \, \frac{1}{1 + s/\omega_{H,k}} \, x_k, \qquad
   x_{k+1} = V_{sat,k} \tanh(y_k / V_{sat,k})

with ω = 2πf. The low-noise stage's x is v(inp) − v(inn) and its output is its differential output, and the later two stages' outputs are referred to vcm.
Each pole is an internal node with a unit conductance and a capacitance of 1/ω, so the model has no discrete-time construct and nothing that OpenVAF mis-compiles.

Parameter extraction
--------------------

The model bench (``model`` in signoff/sukfe.toml) is a command bench that runs ``python3 -m sukfe.model`` once per corner.
Its decks include signoff's header and the cells' netlist, and take the level subcircuits ``lna``, ``bpf``, ``pga`` and ``chain`` from the files under spice/.
Every transistor deck reaches its operating point by the transient op of the ac bench (optran to 12 ms, each stage released from its own fast-settle decay) and runs one analysis after it.

Each stage runs on its own in benches/model/ and is loaded as in the chain. The low-noise stage drives the bandpass input capacitors, the bandpass stage drives the gain stage, and the gain stage drives the aout load and the comparator gate.
Bias currents come from ideal sinks at the reference's nominal values, and the supplies, vcm and the sinks rise together from zero.
The block benches under benches/blocks start from a plain op, which falls back to a transient op with the pseudo-resistor nodes unsettled. The first build of the model bench took its stages from them, and at ff_hot it read a bandpass lower corner of 111 Hz, a bandpass midband gain of −2.87 and gain_error_db = 23.77 (signoff sim signoff/sukfe.toml model --corner ff_hot at commit 3dad652, schematic), so the stage circuits were moved to benches/model/ with the chain's transient op.

From each stage's .ac run, 1 µHz to 10 kHz or more at 20 points a decade:

* f_L and f_H are the frequencies, below and above the peak, where the magnitude is 3 dB under the peak, interpolated linearly in dB against log f.
* A_k is the gain at 10 Hz, interpolated the same way and signed by its real part, divided by the pole pair's magnitude at 10 Hz, so that the model gives each stage's own gain at 10 Hz.

V_sat,k comes from a transient of the same stage driven by a 10 Hz sine whose amplitude is 1.5 · vdd / |A_k|, so that a linear output would swing 1.5 times the supply either way.
Over the second period it is the smaller of the two excursions of the output, measured from vcm for the later stages and from zero for the low-noise stage's differential output.
This is the clipping level of the stage, not a fit of the tanh's knee, and it includes whatever the overdrive does to the floating inputs in the first period.

The bench then runs the chain's own .ac on transistors (the circuit of benches/ac.sp with its settled state), writes the twelve parameters into a model deck, compiles model/sukfe.va with OpenVAF into the run folder, and runs the model's .ac over the same sweep.
It prints

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``gain_error_db``
     - |model − transistor| gain at 10 Hz, judged by the row model_gain
   * - ``transistor_gain_db``, ``model_gain_db``
     - the two gains at 10 Hz
   * - ``lna_gain`` … ``pga_v_sat``
     - the twelve parameters
   * - ``lna_op_offset_mv``, ``bpf_op_offset_mv``, ``pga_op_offset_mv``
     - each stage's output offset from its rest level at the operating point of its runs
   * - ``sensitivity_pct`` … ``density_1hz_nv``
     - the records' figures, listed under Records
   * - ``cpu_s``
     - CPU time of the ngspice and OpenVAF runs

A failed simulation, compilation or parse, a response without both corners, a noise density that does not span 0.05 Hz to 1 kHz, or a record or sine run that ends early ends the bench with a non-zero exit.

Figures
-------

model_gain_db is the model's, transistor_gain_db and the twelve parameters are the schematic's, and gain_error_db compares the two.
The figures come from ``signoff sim signoff/sukfe.toml model --corner C --out build/model/C`` at commit 2f85d20, the three corners run at once.
The same command without ``--out``, run one corner after another while the tree moved from eb0188e to 2f85d20, gave the same figures and the CPU times of a run alone. The commits between them change only the fault's text and the refusal of values that are not finite.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain_error_db (dB)
     - 0.0006
     - 0.0078
     - 0.0449
   * - transistor_gain_db (dB)
     - 45.751
     - 45.797
     - 45.519
   * - model_gain_db (dB)
     - 45.751
     - 45.805
     - 45.564
   * - lna_gain
     - 24.342
     - 24.472
     - 23.980
   * - lna_f_low (Hz)
     - 0.0116
     - 0.0026
     - 0.0976
   * - lna_f_high (Hz)
     - 1907
     - 1871
     - 1875
   * - lna_v_sat (V)
     - 1.057
     - 0.955
     - 0.482
   * - bpf_gain
     - −3.992
     - −3.992
     - −3.992
   * - bpf_f_low (Hz)
     - 5.2e-4
     - 9.8e-5
     - 0.0539
   * - bpf_f_high (Hz)
     - 351
     - 315
     - 547
   * - bpf_v_sat (V)
     - 0.497
     - 0.539
     - 0.339
   * - pga_gain
     - −1.996
     - −1.998
     - −1.983
   * - pga_f_low (Hz)
     - 5.9e-4
     - 8.3e-5
     - 0.0294
   * - pga_f_high (Hz)
     - 3419
     - 3056
     - 4247
   * - pga_v_sat (V)
     - 0.600
     - 0.540
     - 0.368
   * - lna_op_offset_mv (mV)
     - 0.72
     - 0.78
     - 0.00
   * - bpf_op_offset_mv (mV)
     - −0.64
     - −0.23
     - −0.69
   * - pga_op_offset_mv (mV)
     - −0.14
     - −0.12
     - 0.44
   * - cpu_s, run alone (s)
     - 65.8
     - 65.1
     - 62.6
   * - cpu_s, three corners at once (s)
     - 80.2
     - 72.0
     - 81.5

The row model_gain (at most 0.5 dB) is met at all three corners.
The transistor and model gains agree this closely because the stage runs load each stage as the chain does and both sides take the same transient op.
The bench does not judge the band. Read from the same runs' chain_ac.dat and model_ac.dat with ``sukfe.model.corners``, the chain's corners compare as below.
The lower corners agree within 5 %. The upper corner of the model misses the chain's by 62 % at ss_cold and 21 % at ff_hot. The stage runs bias the Miller stages from ideal sinks at the reference's nominal currents, where the chain takes them from iref, and this is the likely cause, but no run has yet isolated it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lower, transistor (Hz)
     - Lower, model (Hz)
     - Upper, transistor (Hz)
     - Upper, model (Hz)
   * - tt
     - 0.01167
     - 0.01169
     - 320.4
     - 336.5
   * - ss_cold
     - 0.002532
     - 0.002607
     - 187.7
     - 303.4
   * - ff_hot
     - 0.1205
     - 0.1258
     - 636.7
     - 501.8

Records
-------

After the comparison of gains, the bench runs the model on long records that carry the chain's own input noise, because the transistor devices are silent in a transient run.

The noise comes from a .noise run of the transistor chain with the circuit, electrodes and transient op of benches/noise.sp, 10 points a decade from 0.01 Hz to 1 kHz. Its input-referred density ``inoise_spectrum`` is written to inoise_spectrum.dat in the run folder and includes the input pair's flicker.
Below about 0.1 Hz the density rises faster than flicker alone, 1.15 mV/√Hz at 0.01 Hz at tt, because it is the output noise divided by a gain that falls below the lower corner. The model's own high-pass poles take that part down again at aout, so the noise at aout follows the chain's wherever the two lower corners agree.

The noise is 120,001 samples at 2 kHz from numpy's default generator at seed 11. The white samples are transformed, each bin is scaled by the density interpolated on log axes times √(f_s/2), with the density held below 0.01 Hz and the dc bin at zero, and the result is transformed back.
tests/test_model.py checks on a 1/√f-and-white target that the averaged spectrum of such noise stays within 0.85 to 1.18 of the target amplitude in every octave from 0.05 Hz to 1 kHz, and that noise twice or half as large fails that check.

Each record is the PQRST wave of sukfe.ecg at 150 beats/min (seed 1, 4 ms jitter, 150 R-waves in 60 s), plus a baseline wander of 300 µV at 0.3 Hz, plus the noise. The 300 mV electrode offset is left out.
The record is written as a time and value file and read by XSPICE's filesource, which interpolates between the points as a pwl source does. An inline pwl of 120,001 points took 33 s of CPU in a 60 s run of the model, since ngspice searches it from its first point at every step, and filesource took 2.5 s.
The model's transient runs for 60 s with steps of at most 0.1 ms.

aout is sampled at 512 Hz from the transient by linear interpolation, and a decision is high when aout − vcm exceeds code · vdd/64.
Runs of high decisions are scored as in the detection bench. A run belongs to the nearest R peak when its first decision lies within 0.1 s of it, and an R-wave that owns a run is detected. A run that belongs to no R peak is a false run.

The threshold code for a record is the highest code whose threshold lies below half the R-wave's peak at aout, taken as the R-wave's amplitude times the model's gain at 10 Hz at 46 dB.
For the 0.3 mV record this gives code 1 at every corner. The same model at tt without noise or wander peaks at 53.2 mV at aout, against the 58.1 mV of the rule, which still gives code 1.
The 0.5 mV record uses code 3, the setting of the chain benches.

The distortion run drives the model with a 10 Hz sine of 1 mVpp between inp and inn, without noise or wander, for 1.5 s with steps of at most 10 µs.
aout is resampled at 20 kHz over the ten periods from 0.5 s, and thd_pct is the root sum of the second to tenth harmonics over the fundamental, from an FFT of those periods without a window.
The sine runs without the noise, since the noise in a 1 Hz bin would be counted as distortion.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``sensitivity_pct``, ``false_runs_per_min``
     - detected share of R-waves and false runs per minute, 0.3 mV R-wave at ``threshold_code``
   * - ``threshold_code``
     - code given by the rule above for 0.3 mV
   * - ``sensitivity_05_pct``, ``false_runs_05_per_min``
     - the same at 0.5 mV R-wave and code 3
   * - ``thd_pct``
     - distortion at 1 mVpp and 10 Hz
   * - ``record_noise_uvrms``
     - rms of the noise added to the records, dc to 1 kHz
   * - ``density_1hz_nv``
     - input-referred density at 1 Hz in nV/√Hz

The figures below are the model's, with the noise spectrum of the schematic at the same corner, from ``signoff sim signoff/sukfe.toml model --corner C`` at commit 40b6572, the corners run one after another. The same command with ``--out``, run at tt alone and then at ss_cold and ff_hot at once, gave the same figures at commit cc0266b, which differs only in its tests.
The rows qrs_sensitivity (at least 99 %) and thd (at most 1 %) are stretch rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - threshold_code
     - 1
     - 1
     - 1
   * - sensitivity_pct (%)
     - 63.3
     - 58.0
     - 70.7
   * - false_runs_per_min
     - 353
     - 308
     - 455
   * - sensitivity_05_pct (%)
     - 70.7
     - 68.0
     - 69.3
   * - false_runs_05_per_min
     - 299
     - 365
     - 237
   * - thd_pct (%)
     - 0.295
     - 0.338
     - 0.699
   * - record_noise_uvrms (µV)
     - 123.2
     - 85.5
     - 393.6
   * - density_1hz_nv (nV/√Hz)
     - 23110
     - 22215
     - 26907
   * - cpu_s, whole bench (s)
     - 103.6
     - 104.0
     - 98.2

qrs_sensitivity is missed at every corner and thd is met.
record_noise_uvrms is dominated by the density below 0.1 Hz, which is largest at ff_hot, where the chain's lower corner is highest.
The two disturbances were taken apart on the parameters and noise spectrum of the tt run at commit cc0266b, with the 0.3 mV record at code 1, in a Python session calling ``sukfe.model.record_deck`` with the wander or the noise left out (model).
With the noise and no wander, 98.0 % of the R-waves were detected with 461 false runs a minute. With the wander and no noise, 36.0 % were detected with 21 false runs a minute, and without either 100 % with none.
The noise alone is 21.9 mVrms at aout in that session, more than the 18.75 mV threshold of code 1, so it sets off the false runs. The wander of 300 µV passes the chain's band at full gain and is as large as the R-wave, so it holds aout above the threshold for long runs that begin away from any R peak, or below it through whole R-waves.
With the noise and no wander at 0.5 mV and code 3, 95.3 % were detected with 61 false runs a minute.

The records leave out the comparator's offset, hysteresis and strobe, the sequencer, the electrode offset and its drift, and any noise beyond that of the linearised chain at its operating point 10.5 ms after the low-noise release.
They use one noise seed and one beat pattern, and the wander is a single sine.

Planted fault
-------------

tests/faults/chain_bpf_one_input.patch wires both bandpass inputs to ``lna_outp`` in spice/sukfe.spice, and the ``[[fault]]`` entry expects it to fail model_gain.
The stage runs do not read that file, so the parameters stay as they were and only the transistor chain loses its gain.
On a patched copy of commit eb0188e, ``signoff sim signoff/sukfe.toml model --corner tt`` (schematic) read transistor_gain_db = −30.053 against model_gain_db = 45.751, so gain_error_db = 75.804.
signoff's faults check, run at commit 6d4c8fb on a configuration that held only the corners, the model bench, this fault and the row model_gain, caught it at every corner (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - transistor_gain_db
     - model_gain_db
     - gain_error_db
   * - tt
     - −30.053
     - 45.751
     - 75.804
   * - ss_cold
     - −29.920
     - 45.805
     - 75.724
   * - ff_hot
     - −28.650
     - 45.564
     - 74.214

With the records in the bench, the same patch on a copy of commit c7d4f97 still misses model_gain at tt (gain_error_db = 75.805, ``signoff sim signoff/sukfe.toml model --corner tt``, exit 1).
Its records, however, meet qrs_sensitivity at 100 % with 3358 false runs a minute at 0.3 mV and 3348 at 0.5 mV (model with the patched schematic's noise).
The patched chain has lost its gain, so its input-referred density is 6.3 mV/√Hz at 1 Hz, and the model's aout crosses the threshold near every R peak by noise alone.
Sensitivity alone is therefore met by a chain that fires all the time, and only false_runs_per_min, which no row judges, shows it.

What the model leaves out
-------------------------

The tanh limit of each stage is the model's only nonlinearity, and the model has no noise, no offset and no drift.
The gate current of the low-noise input pair and its drift after release, the summing-node level and the two dc solutions of the low-noise stage are outside it, and so are the supply, the header, the reference, the sequencer, the threshold ladder and the comparator.
Its poles are those of the stages on ideal bias sinks, so the model's upper corner does not follow the reference's current over the corners.
The model's distortion at a 1 mVpp input is set by the curvature of its tanh limits, and V_sat is taken from the clipping level, not fitted to the curvature of the stages, so thd_pct is the distortion of the model's limits and not a measure of the stages' own curvature.
