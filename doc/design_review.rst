Design review
=============

The plan was reviewed before any circuit existed, and reviewed again later by reading the plan and the specification. Each finding below is a fault shown with a worked case; the figures in the failing cases are estimates worked by hand from the plan, not simulation results. The last column names the test or run that covers it in this tree, or the pending row that holds it until its part is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The ladder tap has about 3 Mohm of Thevenin resistance on tens of fF. A StrongARM kick of 2 to 4 fC drops it by 25 to 200 mV against a 56 mV threshold, so the detection record shows false runs.
     - serious
     - 2 pF cap_cmim on the selector output inside dac, matching the 2 pF on aout, so both inputs drop by about 2 mV together.
     - detect bench at every corner; the comparator kick bench (benches/blocks/comp_kick.sp) prints the tap and aout disturbance at the decision.
   * - R2
     - A sequencer on the switched supply is never reset while `en` is low and powers up in a random state, about half of which skips fast-settle.
     - serious
     - Two kit flip-flops in aon on vdd synchronise `en` and are cleared while it is low. Their output holds seq in reset for two clk32k edges.
     - detect and wake benches run the aon flip-flops as transistors and seq in Icarus through d_cosim. The reset test (tests/logic/reset_tb.sv, bench ``logic``, row logic_reset) runs aon on the kit's cell models with seq from unknown and from all ones with `en` high, the power-on reset as its only reset.
   * - R3
     - A step table read as written drops `bias_en` after settle, so the chain loses its bias.
     - serious
     - `bias_en` is high from the bias step until `en` falls. seq registers it high in every later step.
     - detect and wake benches; the self-checking bench (tests/logic/seq_tb.sv, bench ``logic``, row logic_bench) checks `bias_en` in every step and until `en` falls.
   * - R4
     - The common-mode load of the low-noise stage is about 1.3 pF per side, not 4.4 pF, so a CMFB loop set for the heavier load keeps about 27 degrees.
     - serious
     - The CMFB loop is designed for the lighter common-mode load, and every loop is loaded by the next stage's own netlist.
     - loops bench (``pm_lna_cm``) at every corner with the bandpass netlist as load.
   * - R5
     - At ss_cold the bandpass OTA in weak inversion slews at about 0.34 V/ms, so it is still far from vcm at its release and aout ends about 186 mV off at 4 ms.
     - serious
     - Each Miller OTA's bias is raised eight times during settle, and the gain stage stays in fast-settle 32 cycles after the bandpass release.
     - wake bench at ss_cold; the block transients in benches/blocks/bpf_*.sp and pga_*.sp.
   * - R6
     - Pseudo-resistor noise at ff_hot is about three times its first budget line.
     - moderate
     - Pseudo-resistor line set to 1.6 uVrms, bandpass Cc at least 4.4 pF, total 3.3 uVrms.
     - noise bench at ff_hot. The check that pseudo-resistors and poly resistors appear in the .noise contributions is pending (``noise-contributions``).
   * - R7
     - A lower-corner window of 0.1 to 0.45 Hz and a sweep from 0.01 Hz contradict the twentyfold spread of pseudo-resistor resistance, so band_low has no crossing at ss_cold and a failed measure can print a stale value.
     - moderate
     - Lower corners budgeted at ff_hot, every .ac sweep from 1 uHz, wake budget resting on absorption and injection.
     - ac bench sweeps from 1 uHz at every corner. A missing crossing fails the measure, and signoff voids a run with a failed measure.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A battery connected with `en` already high never clears the aon flip-flops. If both power up at 1, seq is never reset and may start in its done state, with no fast-settle.
     - serious
     - A power-on reset in aon (spice/por.spice) on vdd, joined with `en` by an and gate, that clears the aon flip-flops until vdd passes 0.43 to 0.99 V and then draws only leakage (doc/notes/por.rst).
     - Benches ``por_10us``, ``por_1ms`` and ``por_10ms`` at every corner (rows por_clear_*, por_sequence_10us, por_start_*): vdd ramped with `en` tied high from both flip-flops at 1, transistors with seq in Icarus. The reset's own bench, benches/blocks/por.toml, from 0 V with 20 mismatch samples per corner outside CI. The Icarus reset test (row logic_reset).
   * - S2
     - At ss_cold the bandpass time constant is about one 32-cycle window. When fast-settle falls the bias also drops eight times, the second-stage gate moves by about 63 mV, and the step is still about 23 mV when the gain stage is released, so aout is about 46 mV off.
     - serious
     - The boost ends before any pseudo-resistor opens. seq drives a separate `boost` line, high only in the settle step, then holds every fast-settle high for 32 cycles at normal bias before releasing in chain order. The sequence ends at 3.9 ms.
     - wake bench at every corner; the bandpass block transient measures the step with and without the gap.
   * - S3
     - A detection count of missed R-waves and runs away from R-waves passes an R-wave that gives several runs, although a host would read several beats.
     - serious
     - detect.errors also counts every run after the first at the same R-wave.
     - tests/test_detect.py (split run at one R-wave) and the detect rows.

Third review: the first transistor build
----------------------------------------

The first transistor build was read as a build is read at a design review, and a single sg13_lv_pmos was
simulated to check the leakage that its notes report. The plan was changed where the build showed it wrong.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The 80/1 µm input pair leaks picoamperes into each summing node, which the pseudo-resistors hold with femtoamperes. The summing nodes settle where the gate currents balance, drift there after release, and the gate-current shot noise gives most of the input noise.
     - serious
     - A small 4/0.5 µm pair at 50 nA, the output common mode following the summing nodes after release, a settling level near the balance level, Cin raised to 20 pF, and the noise row left open after three recorded attempts.
     - benches/blocks/lna_op.sp and lna_tran.sp at every corner (gate currents, levels, ramp); the wake and detect rows; the noise bench, which prints the contributions by source.
   * - T2
     - The pseudo-resistor gate follows a fixed voltage, so its resistance follows temperature and the bandpass corner spreads twentyfold.
     - serious
     - prbias from a PTAT replica.
     - Not in the design. Listed as ``prbias-ptat`` in signoff/pending. band_low is met at every corner by the ac bench of the new stage, at 0.07 Hz worst (ff_hot). A first PTAT replica held the bandpass pseudo-resistor within 2.76 times over the corners, but the chain's ac bench then read 36.9 dB at ss_cold from its 10 ms operating point, so it was not taken in. A second build held every stage within 3.5 times, but the chain's ac bench read 36.07 dB at ss_cold and 38.73 dB at tt (doc/failures/prbias-ptat-second.rst).
   * - T3
     - The loop bench measured a hand copy of the low-noise stage, so a change to the stage or its layout was never measured.
     - serious
     - The stage has the ports fbp, fbn, cmo and cmi, and both loop benches break its own netlist there.
     - benches/loops.sp (pm_lna, pm_lna_cm) and benches/lna_loop.sp in signoff/lna.toml.
   * - T4
     - ngspice ends some runs in nan depending on the step history, and each bench keeps whichever settings passed.
     - serious
     - Cause found and outside the project: the kit's PSP model has no voltage limiting, Newton iterates reach hundreds of volts, the model returns NaN, and ngspice never clears a NaN iterate (doc/failures/simulator-nan.rst, traced with tools/osdi_trace.c). What started the far iterates was mended in the benches and the circuit: the small-signal benches raise their supplies through an rc so the transient op starts consistent, hdr clamps vdda while powered down, the comparator's set-reset latch powers up reset, and the clock edges carry ns breakpoints. The long transients share one set of settings in benches/wakeup.inc, and the small-signal benches one step at every corner.
     - cmrr at tt with 30 of 30 samples, and every other bench at every corner, in signoff/sukfe.toml; cmrr at ss_cold and ff_hot with 30 samples each outside CI. Listed as ``simulator-nan`` in signoff/pending with the comparator's block bench named as the smallest deck still failing.
   * - T5
     - The first CI took 11,820 s of CPU, the detection bench alone 1,820 s, with trtol=1 and reltol=1e-4 in every transient.
     - serious
     - CPU budget per bench; tolerances chosen against a tighter run.
     - chgtol back to its default and fine strobe points only where the latch regenerates, each checked against the tighter run (copies of the signoff decks, schematic, doc/notes/run-time.rst): the detection run at tt fell from 403,843 to 169,693 points with the same 307 decisions and aout within 0.05 mV. Detection and wake remain over their budgets, listed as ``ci-budget`` in signoff/pending; the README's run-time table comes from the CI run.
   * - T6
     - The supply bench stopped the clock before its active window, so the aon flip-flops' clocked current was left out.
     - moderate
     - The clock runs for 33 periods inside the active window, which is one whole strobe period.
     - benches/supply.sp (supply_active, supply_sleep); doc/notes/supply.rst.
   * - T7
     - Drains at the gate level leave the pseudo-resistors to carry the whole gate current, which puts the stage's corner near 10 Hz.
     - serious
     - Not used as a lever. The output common mode follows the summing nodes instead.
     - lna_op prints the pseudo-resistor currents and the lower corner at the operating point.
   * - T8
     - The OTA offset turns the gate conductance into a differential current that ramps the outputs and raises the corner, and corner runs without mismatch cannot show it.
     - serious
     - The pair sized for a ΔI near 18 fA at ff_hot, at a gate conductance of about 5 pS.
     - benches/blocks/lna_mismatch.toml, 30 fixed-seed samples at ff_hot outside CI, and the wake bench with three of them (doc/notes/lna.rst).
   * - T9
     - A PTAT replica cannot reach femtoampere densities by mirroring.
     - serious
     - A PTAT gate offset from the nanoampere branch.
     - Not built. Listed as ``prbias-ptat`` in signoff/pending.
   * - T10
     - A clock through the whole active window of the supply bench would cost thirteen times its budget.
     - serious
     - The clock runs for 33 periods of the active window.
     - benches/supply.sp; its time at tt is in the README's run-time table.
   * - T11
     - The CMFB loop did not pass through fbp and fbn, so a break there could not measure it.
     - serious
     - cmo and cmi are ports joined in the level above, and the common-mode loop is broken there.
     - benches/lna_loop.sp (lna_loop.cm_pm_deg) and benches/loops.sp.
   * - T12
     - The wake budget left out the bandpass release residue.
     - moderate
     - The residue is a line of the budget.
     - wake row at every corner.
   * - T13
     - A conductance spread of 4.5 times fills the bandpass window before the capacitors.
     - moderate
     - Spread held within 3.7 times.
     - Not built. Listed as ``prbias-ptat`` in signoff/pending.
   * - T14
     - The bandpass upper corner spreads 3.8 times, because the Miller bias does not follow the beta-multiplier current.
     - moderate
     - The Miller bias follows the beta-multiplier current.
     - Not built. Listed as ``bpf-upper-corner`` in signoff/pending.
   * - B1
     - The plan built aon from two kit flip-flops (sg13g2_dfrbp_1). At ff_hot each leaks 12.3 to 13.3 nA when static and the pair drew 61.2 nA with the clock running, against the 15 nA share of aon, so supply_sleep read 63.75 nA against 50.
     - serious
     - The synchroniser's clock passes an and gate that is open only while ``en`` is high, since the flip-flops are held cleared while it is low, and the flip-flops are the q-only sg13g2_dfrbpq_1. The sleep bench then read 37.98 nA at ff_hot, 35.58 nA of it in aon (schematic), and 43.29 nA and 40.89 nA once the power-on reset and its and gate were added. An aon of its own transistors read 7.80 nA but made the detection and wake benches end in NaN at clock edges, so it is not in the design.
     - benches/blocks/sleep.sp (share of each block) and supply_sleep at every corner of signoff/sukfe.toml; doc/failures/sleep-current.rst. The aon share, still over its 15 nA line, is listed as ``aon-sleep-share`` in signoff/pending.
   * - B2
     - vdda floated while powered down, where the header's leakage met the leakage of the chain. At ss_cold a Newton step in the supply and detection benches moved that whole domain to hundreds of volts before ``en`` and the runs ended in NaN.
     - serious
     - hdr holds vdda at 0 V through an nmos clamp on ``hdr_b`` while powered down.
     - supply, detect and wake at ss_cold in signoff/sukfe.toml; doc/failures/simulator-nan.rst.
   * - B3
     - The comparator's set-reset latch holds with both inputs high while the strobe is low, so it has no power-up state. The small-signal benches started it from .ic values at the full supply while the supply rose from zero, and at ss_cold their transient op ended in NaN in the fourth pass.
     - moderate
     - A pmos gate capacitor of about 25 fF from ql to vdda, so the latch powers up reset with q low; the .ic lines are gone.
     - ac, noise and loops at every corner and cmrr with 30 samples at tt in signoff/sukfe.toml; cmrr at ss_cold and ff_hot outside CI (doc/failures/simulator-nan.rst).

Fourth and fifth reviews: the chain in use
------------------------------------------

The build that met every measured row but noise was read again for the state that the chain lives in for hours:
its dc point, mismatch after the wake window, and every mode change. The fifth review checked the fixes planned for
the fourth.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - At ss_cold the low-noise stage's dc point has the summing nodes at 0.749 V and the tail 27 mV from vdda, so the pair's gm halves, while the ac, noise and cmrr benches linearised near 0.645 V soon after the release and did not see it (stage noise 89.8 uVrms at dc, upper corner 586 Hz).
     - serious
     - The pair is 6/0.5 µm with its wells on cms, which lowers Vsg and the balance level with it: the tail keeps 265 mV at ss_cold (189 mV at the stage's second dc solution there), 526 mV at tt and 861 mV at ff_hot. The settling level moved to the new balance level. The small-signal benches release each stage once its bias has settled and print the summing-node level and tail headroom they linearise at.
     - lna_op at tt, ss_cold and ff_hot (benches/blocks/lna.toml) and at the crossings (benches/blocks/crossings.toml), printing tail headroom and the least saturation margin, outside CI; ac, noise and cmrr in signoff/sukfe.toml print lna_sum_op_v and lna_tail_headroom_op_v (doc/notes/lna.rst).
   * - U2
     - The outputs' common mode follows the summing nodes at every frequency, so a 50 Hz common mode reaches the bandpass input; cmrr at ss_cold read 37.77 dB.
     - serious
     - The ss_cold figure came from the tail at the edge of saturation, which turned common mode into a differential signal inside the low-noise stage (doc/failures/cmrr-ss-cold.rst), and the headroom of U1 mends it. The low-pass on the common-mode target is not built: its capacitor node would carry the picoamperes of the common-mode loop's gate tunnelling, and no pseudo-resistor carries that without tens of millivolts.
     - cmrr with 30 samples at tt in CI; at ss_cold and ff_hot outside CI, every sample at least 62.27 dB after the replica follower was widened (doc/failures/cmrr-ff-hot.rst). The low-pass is listed as ``lna-cm-lowpass`` in signoff/pending.
   * - U3
     - The differential gate current ΔI keeps moving aout for seconds after the wake window at ff_hot under mismatch.
     - serious
     - Not fixed. Less oxide voltage on the source side (wells on cms) left σ(ΔI) at 21 to 31 fA against 25 fA before, over pair widths of 4 to 6 µm, because the overlaps see only 0.14 to 0.25 V at ff_hot; a narrower pair would starve the tail of U1. The nominal drift at ff_hot was the bandpass OTA's load out of saturation (doc/failures/bandpass-drift-ff-hot.rst) and is mended.
     - lna_mismatch.toml at ff_hot with 30 samples, and the 4 s wake deck benches/blocks/wake_long.toml at ff_hot, nominal and with 6 samples, outside CI (doc/notes/lna.rst); listed as ``lna-mismatch``.
   * - U4
     - Switching gain while awake steps aout to a rail through the gain stage's switched half.
     - serious
     - The switched half moves between bpf_out and vcm, which sit at the same dc level, so a switch moves no charge onto Cf (doc/notes/miller.rst).
     - benches/blocks/gain_switch.toml outside CI: gain_switch at tt and ss_cold, and detect_switch, the detection record switched to 40 dB on its first R peak, at tt, with detect_code2, the same record with the threshold code moved to 2 as well (doc/notes/miller.rst).
   * - U5
     - The startup bench passes with the start-up branch cut, because vdda ramps with bias_en.
     - moderate
     - The startup bench enables a copy from the disable switches' rails with vdda settled, and repeats its five held states with vdda and ``bias_en`` up, each judged 488 us (16 clk32k cycles) after release. From zero current with ``bias_en`` already high the branch did not act at tt and ss_cold, because kick was held up by leakage alone. kick now has a real pull-up, and the intact reference starts from every held state within 0.27 us (doc/failures/iref-startup-held.rst). The core still starts from its own leakage within 375 us at ss_cold, so a reference with its start-up branch cut still passes (doc/notes/iref.rst).
     - startup at every corner in signoff/sukfe.toml, with the cut branch planted as the fault ``iref_startup_cut`` (tests/faults/iref_startup_cut.patch), which it does not catch. Listed as ``startup-branch`` and ``sukfe:faults:iref_startup_cut`` in signoff/pending.
   * - U6
     - No detection figure includes the chain's own noise, because devices are silent in transient.
     - serious
     - Measured, not fixed. The model bench runs 60 s records on the Verilog-A model with the chain's own input noise from its .noise spectrum. With that noise and 300 µV of wander, 58 to 71 % of 0.3 mV R-waves are detected at code 1, with 308 to 455 false runs a minute, because the noise at aout (21.9 mVrms at tt) exceeds a code (doc/notes/model.rst).
     - The model bench in signoff/sukfe.toml (stretch row qrs_sensitivity, with false runs beside it), with the planted chain fault ``chain_bpf_one_input``. Listed as ``qrs-sensitivity`` and ``model-bench`` in signoff/pending.
   * - U7
     - The datasheet gave the wake figure unqualified, but under mismatch aout leaves the 20 mV window at ff_hot.
     - moderate
     - The datasheet's Wake-up sequence and Limitations confine it to nominal devices.
     - Listed as ``lna-mismatch`` (U3).
   * - V1
     - A servo settled during fast-settle learns the offsets, not ΔI, and returns picoamperes at release.
     - serious
     - No servo is built.
     - The 4 s wake deck at ff_hot (U3).
   * - V2
     - A servo and the stage form two integrators after release.
     - serious
     - No servo is built, so there is no such loop.
     - None needed while no servo exists.
   * - V3
     - 100 mV of tail headroom at ss_cold is out of reach of the 4/0.5 µm pair by width, current or folding level.
     - serious
     - Wells forward-biased on cms together with a 6 µm pair (U1).
     - lna_op at ss_cold and ss_cold_bcs.
   * - V4
     - A gain switch by fast-settle re-zeros the gain stage on a live R-wave.
     - moderate
     - No fast-settle on a gain switch; the switched half moves between its input and vcm (U4).
     - detect_switch in benches/blocks/gain_switch.toml at tt, outside CI (U4).
