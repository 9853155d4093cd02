* power-on with en tied high, shared by por_10us.sp, por_1ms.sp and por_10ms.sp, which give tramp, t_stop, the
* longest time step, whole (1 to run on to ready) and the vdd ramp and clock sources
.param v_start=0.3
.csparam t_stop={t_stop}
.csparam v_start={v_start}
.csparam whole={whole}
.include ../spice/hdr.spice
.include ../spice/aon.spice
.option method=gear reltol=1e-4 trtol=1 pivrel=0.1

* each deck's vdd ramp starts at 0.3 V, where the aon flip-flops hold a state, with both at 1 below; the power-on
* reset holds its reset state there, as its own bench shows from 0 V (benches/blocks/por.toml). the reset lets go
* in a regenerative edge, which must be taken in steps of 0.2 us at most: with longer ones psp's newton iterates
* ran off in one of 20 to 60 runs of the reset alone with mismatch

* en tied to vdd; clk32k through 1 kohm, its swing following vdd
ren vdd en 1k
bclk clk_swing 0 v = v(clk_pin) * v(vdd) / {vdd}
rclk clk_swing clk32k 1k

xhdr vdd 0 vdda hdr_b hdr
xaon vdd 0 en clk32k 0 ready_seq qrs ready rst_n hdr_b aon

* seq's cells switch at about half of vdda, which here rises with vdd, so the bridge compares each input with
* that fraction and not with the fixed level of the chain benches
bclk_seen clk_seen 0 v = v(clk32k) / max(v(vdda), 0.05)
brst_seen rst_seen 0 v = v(rst_n) / max(v(vdda), 0.05)
abridge_in [clk_seen rst_seen] [clk_digital rst_digital] seq_in
aseq [clk_digital rst_digital] [bias_en_digital boost_digital fs_lna_digital fs_bpf_digital fs_pga_digital ready_digital] seq_rtl
abridge_out [bias_en_digital boost_digital fs_lna_digital fs_bpf_digital fs_pga_digital ready_digital]
+ [bias_en_gate boost_gate fs_lna_gate fs_bpf_gate fs_pga_gate ready_gate] seq_out
.model seq_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n)
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]
.model seq_out dac_bridge(out_low=0 out_high=1.08 out_undef=0 t_rise=20n t_fall=20n)
xbuf_ready ready_seq ready_gate vdda 0 sg13g2_buf_1
cready ready 0 10f

* both synchroniser flip-flops at 1: slave and master latch nodes of the kit cell
.ic v(xaon.sync1)={v_start} v(xaon.xff1.net5)={v_start} v(xaon.xff1.net1)=0 v(xaon.xff1.net2)=0
.ic v(xaon.xff1.net4)={v_start} v(xaon.xff1.net6)=0
.ic v(rst_n)={v_start} v(xaon.xff2.net5)={v_start} v(xaon.xff2.net1)=0 v(xaon.xff2.net2)=0
.ic v(xaon.xff2.net4)={v_start} v(xaon.xff2.net6)=0
.ic v(xaon.xpor.q)={v_start} v(xaon.xpor.c)={v_start} v(xaon.xpor.h)={v_start} v(vdda)={v_start}

.tran 1u {t_stop} 0 {step_max} uic
.control
set num_threads=1
save v(vdd) v(xaon.por_b) v(xaon.sync1) v(rst_n) v(ready) v(bias_en_gate) v(boost_gate)
run
let half = v(vdd) / 2
let sync1_start = v(xaon.sync1)[0]
let rst_n_start = v(rst_n)[0]
meas tran t_release when v(xaon.por_b)=half rise=1
meas tran v_release find v(vdd) at=t_release
meas tran sync1_at_release find v(xaon.sync1) at=t_release
meas tran rst_n_at_release find v(rst_n) at=t_release
* flip-flops still at 1 when the reset lets go; both at 1 at the start, or the run shows nothing
let uncleared = (sync1_at_release gt v_release / 2) + (rst_n_at_release gt v_release / 2) + 2 * ((sync1_start lt v_start / 2) + (rst_n_start lt v_start / 2))
print uncleared
if whole
  meas tran t_ready when v(ready)=half rise=1
  let sequence_ms = (t_ready - t_release) * 1e3
  print sequence_ms
else
  * twelve clock periods after the clock starts: seq out of reset, in the bias step, boost not yet up
  let last = length(v(vdd)) - 1
  let started = (v(rst_n)[last] gt half[last]) * (v(bias_en_gate)[last] gt 0.54) * (v(boost_gate)[last] lt 0.54)
  print started
end
.endc
