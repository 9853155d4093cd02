.include hdr.spice
.include aon.spice
.include iref.spice
.include lna.spice
.include bpf.spice
.include pga.spice
.include dac.spice
.include comp.spice

.subckt sukfe vdd vss elp eln vcm en clk32k strobe gain thr0 thr1 thr2 thr3 qrs ready aout
xaon vdd vss en clk32k dec ready_seq qrs ready rst_n hdr_b aon

* sequencer rtl in icarus, reset from the aon synchroniser
abridge_in [clk32k rst_n] [clk_digital rst_digital] seq_in
aseq [clk_digital rst_digital] [bias_en_digital boost_digital fs_lna_digital fs_bpf_digital fs_pga_digital ready_digital] seq_rtl
abridge_out [bias_en_digital boost_digital fs_lna_digital fs_bpf_digital fs_pga_digital ready_digital]
+ [bias_en_gate boost_gate fs_lna_gate fs_bpf_gate fs_pga_gate ready_gate] seq_out
* one threshold for both levels, so the bridge never passes an unknown: 0 to x and x to 1 are two rising edges
* in Verilog, and a band between the levels made seq count on both clock edges
.model seq_in adc_bridge(in_low=0.55 in_high=0.55 rise_delay=1n fall_delay=1n)
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]
.model seq_out dac_bridge(out_low=0 out_high=1.08 out_undef=0 t_rise=20n t_fall=20n)

* sequencer outputs reach the analog blocks only through kit buffers on vdda
xbuf_bias bias_en bias_en_gate vdda vss sg13g2_buf_1
xbuf_boost boost boost_gate vdda vss sg13g2_buf_1
xbuf_lna fs_lna fs_lna_gate vdda vss sg13g2_buf_1
xbuf_bpf fs_bpf fs_bpf_gate vdda vss sg13g2_buf_1
xbuf_pga fs_pga fs_pga_gate vdda vss sg13g2_buf_1
xbuf_ready ready_seq ready_gate vdda vss sg13g2_buf_1

xchain vdd vss vdda elp eln vcm hdr_b bias_en boost fs_lna fs_bpf fs_pga strobe gain thr0 thr1 thr2 thr3 aout dec chain

* wire estimates
cw_fs_lna fs_lna vss 10f
cw_fs_bpf fs_bpf vss 15f
cw_fs_pga fs_pga vss 20f
cw_boost boost vss 20f
cw_bias_en bias_en vss 10f
.ends sukfe

.subckt chain vdd vss vdda elp eln vcm hdr_b bias_en boost fs_lna fs_bpf fs_pga strobe gain thr0 thr1 thr2 thr3 aout dec
xhdr vdd vss vdda hdr_b hdr
xiref vdda vss bias_en ib_lna ib_cm ib_bpf ib_pga ib_prl ib_prb ib_prp iref

* signal chain
* feedback returns cross over to the opposite outputs, and the common-mode control closes on lna_cm
xlna vdda vss elp eln lna_outp lna_outn lna_outn lna_outp lna_cm lna_cm fs_lna ib_lna ib_cm ib_prl lna
xbpf vdda vss lna_outp lna_outn bpf_out vcm fs_bpf boost ib_bpf ib_prb bpf
xpga vdda vss bpf_out aout vcm fs_pga boost gain ib_pga ib_prp pga

* detection
xdac vdda vss thr0 thr1 thr2 thr3 tap dac
xcomp vdda vss aout tap strobe dec comp

* wire estimates: bias lines cross the macro, chain nets run between stages
cw_ib_lna ib_lna vss 20f
cw_ib_cm ib_cm vss 20f
cw_ib_bpf ib_bpf vss 30f
cw_ib_pga ib_pga vss 30f
cw_ib_prl ib_prl vss 20f
cw_ib_prb ib_prb vss 30f
cw_ib_prp ib_prp vss 30f
cw_lna_outp lna_outp vss 40f
cw_lna_outn lna_outn vss 40f
cw_bpf_out bpf_out vss 10f
cw_aout aout vss 20f
cw_tap tap vss 10f
cw_vcm vcm vss 40f

* vcm decoupling inside the macro, so comparator kicks and release steps coupled through the 1 pF returns do not ring
* on the system's buffer impedance
xcvcm1 vcm vss cap_cmim w=36.5u l=36.5u
.ends chain
