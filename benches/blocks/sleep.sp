powered-down current by block, with the clock running
* the window is that of the asleep figure of the supply bench, under tighter charge and truncation tolerances

.param lna_cm={vdd-0.54} period=30.518u t_sleep=2m t_from={t_sleep - 16 * period}
.csparam t_from={t_from}
.csparam t_sleep={t_sleep}
.include ../../spice/sukfe.spice

* the top level and chain again, with a zero-volt probe on every supply pin and on every block that vcm reaches;
* a change to spice/sukfe.spice must be carried into this copy by hand
.subckt sukfe_probed vdd vss elp eln vcm en clk32k strobe gain thr0 thr1 thr2 thr3 qrs ready aout
vaon vdd vdd_aon 0
xaon vdd_aon vss en clk32k dec ready_seq qrs ready rst_n hdr_b aon

abridge_in [clk32k rst_n] [clk_digital rst_digital] seq_in
aseq [clk_digital rst_digital] [bias_en_digital boost_digital fs_lna_digital fs_bpf_digital fs_pga_digital ready_digital] seq_rtl
abridge_out [bias_en_digital boost_digital fs_lna_digital fs_bpf_digital fs_pga_digital ready_digital]
+ [bias_en_gate boost_gate fs_lna_gate fs_bpf_gate fs_pga_gate ready_gate] seq_out
.model seq_in adc_bridge(in_low=0.55 in_high=0.55 rise_delay=1n fall_delay=1n)
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]
.model seq_out dac_bridge(out_low=0 out_high=1.08 out_undef=0 t_rise=20n t_fall=20n)

vbuf vdda vdda_buf 0
xbuf_bias bias_en bias_en_gate vdda_buf vss sg13g2_buf_1
xbuf_boost boost boost_gate vdda_buf vss sg13g2_buf_1
xbuf_lna fs_lna fs_lna_gate vdda_buf vss sg13g2_buf_1
xbuf_bpf fs_bpf fs_bpf_gate vdda_buf vss sg13g2_buf_1
xbuf_pga fs_pga fs_pga_gate vdda_buf vss sg13g2_buf_1
xbuf_ready ready_seq ready_gate vdda_buf vss sg13g2_buf_1

xchain vdd vss vdda elp eln vcm hdr_b bias_en boost fs_lna fs_bpf fs_pga strobe gain thr0 thr1 thr2 thr3 aout dec chain_probed

cw_fs_lna fs_lna vss 10f
cw_fs_bpf fs_bpf vss 15f
cw_fs_pga fs_pga vss 20f
cw_boost boost vss 20f
cw_bias_en bias_en vss 10f
.ends sukfe_probed

.subckt chain_probed vdd vss vdda elp eln vcm hdr_b bias_en boost fs_lna fs_bpf fs_pga strobe gain thr0 thr1 thr2 thr3 aout dec
vhdr vdd vdd_hdr 0
vhdr_gate hdr_b hdr_gate 0
vhdr_out vdda_hdr vdda 0
xhdr vdd_hdr vss vdda_hdr hdr_gate hdr

viref vdda vdda_iref 0
vlna vdda vdda_lna 0
vbpf vdda vdda_bpf 0
vpga vdda vdda_pga 0
vdac vdda vdda_dac 0
vcomp vdda vdda_comp 0
vcm_bpf vcm vcm_bpf 0
vcm_pga vcm vcm_pga 0
vcm_cap vcm vcm_cap 0
xiref vdda_iref vss bias_en ib_lna ib_cm ib_bpf ib_pga ib_prl ib_prb ib_prp iref
xlna vdda_lna vss elp eln lna_outp lna_outn lna_outn lna_outp lna_cm lna_cm fs_lna ib_lna ib_cm ib_prl lna
xbpf vdda_bpf vss lna_outp lna_outn bpf_out vcm_bpf fs_bpf boost ib_bpf ib_prb bpf
xpga vdda_pga vss bpf_out aout vcm_pga fs_pga boost gain ib_pga ib_prp pga
xdac vdda_dac vss thr0 thr1 thr2 thr3 tap dac
xcomp vdda_comp vss aout tap strobe dec comp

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
cw_vcm vcm_cap vss 40f
xcvcm1 vcm_cap vss cap_cmim w=36.5u l=36.5u
.ends chain_probed

* supplies and pins as in the supply bench, with en held low and the clock running throughout
vsupply vdd 0 pwl(0 0 20u {vdd})
vcm_source vcm_pin 0 {vcm}
rcm vcm_pin vcm 1k
ven en_pin 0 0
ren en_pin en 1k
.include ../../build/cases/clock240.inc
rclk clk_pin clk32k 1k
.include ../../build/cases/strobe.inc
rstrobe strobe_pin strobe 1k
vgain gain_pin 0 {vdd}
rgain gain_pin gain 1k
vthr1 thr_high 0 {vdd}
vthr0 thr_low 0 0
rthr0 thr_high thr0 1k
rthr1 thr_high thr1 1k
rthr2 thr_low thr2 1k
rthr3 thr_low thr3 1k

vbody ecgn 0 {vcm}
voffset elp_source ecgp 0.3
vecg ecgp ecgn 0
relp elp_source elp 10k
celp elp_source elp 47n
reln ecgn eln 10k
celn ecgn eln 47n

xdut vdd 0 elp eln vcm en clk32k strobe gain thr0 thr1 thr2 thr3 qrs ready aout sukfe_probed
caout aout 0 2p
cqrs qrs 0 10f
cready ready 0 10f

* the power-down state of the supply bench
.ic v(xdut.vdda)=0 v(elp)={vcm+0.3} v(eln)={vcm} v(elp_source)={vcm+0.3} v(ecgp)={vcm} v(ecgn)={vcm} v(vcm)={vcm}
.ic v(xdut.xchain.xlna.sump)={lna_cm+0.6} v(xdut.xchain.xlna.sumn)={lna_cm}
.ic v(xdut.xchain.xlna.xcp1.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp2.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp3.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp4.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp5.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp6.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp7.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp8.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp9.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp10.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp11.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp12.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp13.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp14.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp15.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp16.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp17.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp18.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp19.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp20.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp21.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp22.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp23.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp24.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp25.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp26.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp27.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp28.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp29.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp30.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp31.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp32.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp33.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp34.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp35.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp36.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp37.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp38.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp39.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp40.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp41.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp42.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp43.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp44.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp45.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp46.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp47.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp48.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp49.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp50.1)={lna_cm+0.6}
.ic v(xdut.xchain.xlna.xcn1.1)={lna_cm} v(xdut.xchain.xlna.xcn2.1)={lna_cm} v(xdut.xchain.xlna.xcn3.1)={lna_cm} v(xdut.xchain.xlna.xcn4.1)={lna_cm} v(xdut.xchain.xlna.xcn5.1)={lna_cm} v(xdut.xchain.xlna.xcn6.1)={lna_cm} v(xdut.xchain.xlna.xcn7.1)={lna_cm} v(xdut.xchain.xlna.xcn8.1)={lna_cm} v(xdut.xchain.xlna.xcn9.1)={lna_cm} v(xdut.xchain.xlna.xcn10.1)={lna_cm} v(xdut.xchain.xlna.xcn11.1)={lna_cm} v(xdut.xchain.xlna.xcn12.1)={lna_cm} v(xdut.xchain.xlna.xcn13.1)={lna_cm} v(xdut.xchain.xlna.xcn14.1)={lna_cm} v(xdut.xchain.xlna.xcn15.1)={lna_cm} v(xdut.xchain.xlna.xcn16.1)={lna_cm} v(xdut.xchain.xlna.xcn17.1)={lna_cm} v(xdut.xchain.xlna.xcn18.1)={lna_cm} v(xdut.xchain.xlna.xcn19.1)={lna_cm} v(xdut.xchain.xlna.xcn20.1)={lna_cm} v(xdut.xchain.xlna.xcn21.1)={lna_cm} v(xdut.xchain.xlna.xcn22.1)={lna_cm} v(xdut.xchain.xlna.xcn23.1)={lna_cm} v(xdut.xchain.xlna.xcn24.1)={lna_cm} v(xdut.xchain.xlna.xcn25.1)={lna_cm} v(xdut.xchain.xlna.xcn26.1)={lna_cm} v(xdut.xchain.xlna.xcn27.1)={lna_cm} v(xdut.xchain.xlna.xcn28.1)={lna_cm} v(xdut.xchain.xlna.xcn29.1)={lna_cm} v(xdut.xchain.xlna.xcn30.1)={lna_cm} v(xdut.xchain.xlna.xcn31.1)={lna_cm} v(xdut.xchain.xlna.xcn32.1)={lna_cm} v(xdut.xchain.xlna.xcn33.1)={lna_cm} v(xdut.xchain.xlna.xcn34.1)={lna_cm} v(xdut.xchain.xlna.xcn35.1)={lna_cm} v(xdut.xchain.xlna.xcn36.1)={lna_cm} v(xdut.xchain.xlna.xcn37.1)={lna_cm} v(xdut.xchain.xlna.xcn38.1)={lna_cm} v(xdut.xchain.xlna.xcn39.1)={lna_cm} v(xdut.xchain.xlna.xcn40.1)={lna_cm} v(xdut.xchain.xlna.xcn41.1)={lna_cm} v(xdut.xchain.xlna.xcn42.1)={lna_cm} v(xdut.xchain.xlna.xcn43.1)={lna_cm} v(xdut.xchain.xlna.xcn44.1)={lna_cm} v(xdut.xchain.xlna.xcn45.1)={lna_cm} v(xdut.xchain.xlna.xcn46.1)={lna_cm} v(xdut.xchain.xlna.xcn47.1)={lna_cm} v(xdut.xchain.xlna.xcn48.1)={lna_cm} v(xdut.xchain.xlna.xcn49.1)={lna_cm} v(xdut.xchain.xlna.xcn50.1)={lna_cm}

.option method=gear reltol=1e-4 chgtol=1e-16 trtol=1
* the first step follows the 1 us print step, because from 10 us the initial time point failed at ff_hot
.tran 1u {t_sleep} 0 20u uic
.control
set num_threads=1
save v(xdut.vdda) i(vsupply) i(vcm_source) i(ven) i(vclk) i(vstrobe) i(vgain) i(vthr1) i(vthr0)
save i(v.xdut.vaon) i(v.xdut.vbuf) i(v.xdut.xchain.vhdr) i(v.xdut.xchain.vhdr_gate) i(v.xdut.xchain.vhdr_out)
save i(v.xdut.xchain.viref) i(v.xdut.xchain.vlna) i(v.xdut.xchain.vbpf) i(v.xdut.xchain.vpga) i(v.xdut.xchain.vdac)
save i(v.xdut.xchain.vcomp) i(v.xdut.xchain.vcm_bpf) i(v.xdut.xchain.vcm_pga) i(v.xdut.xchain.vcm_cap)
run

* the figure that the supply bench judges
let drawn = abs(i(vsupply)) + abs(i(vcm_source))
meas tran total_avg avg drawn from=$&t_from to=$&t_sleep

* budget lines: aon from vdd, the header from vdd into vdda, vcm
* the header gate current is supplied by the aon inverter and is counted in aon
meas tran aon_avg avg i(v.xdut.vaon) from=$&t_from to=$&t_sleep
meas tran hdr_avg avg i(v.xdut.xchain.vhdr) from=$&t_from to=$&t_sleep
let vcm_drawn = -i(vcm_source)
meas tran vcm_avg avg vcm_drawn from=$&t_from to=$&t_sleep

* behind the header
meas tran hdr_gate_avg avg i(v.xdut.xchain.vhdr_gate) from=$&t_from to=$&t_sleep
meas tran into_vdda_avg avg i(v.xdut.xchain.vhdr_out) from=$&t_from to=$&t_sleep
meas tran iref_avg avg i(v.xdut.xchain.viref) from=$&t_from to=$&t_sleep
meas tran lna_avg avg i(v.xdut.xchain.vlna) from=$&t_from to=$&t_sleep
meas tran bpf_avg avg i(v.xdut.xchain.vbpf) from=$&t_from to=$&t_sleep
meas tran pga_avg avg i(v.xdut.xchain.vpga) from=$&t_from to=$&t_sleep
meas tran dac_avg avg i(v.xdut.xchain.vdac) from=$&t_from to=$&t_sleep
meas tran comp_avg avg i(v.xdut.xchain.vcomp) from=$&t_from to=$&t_sleep
meas tran buffers_avg avg i(v.xdut.vbuf) from=$&t_from to=$&t_sleep

* where vcm goes
meas tran vcm_bpf_avg avg i(v.xdut.xchain.vcm_bpf) from=$&t_from to=$&t_sleep
meas tran vcm_pga_avg avg i(v.xdut.xchain.vcm_pga) from=$&t_from to=$&t_sleep
meas tran vcm_cap_avg avg i(v.xdut.xchain.vcm_cap) from=$&t_from to=$&t_sleep

* digital and electrode pins, outside the supply figure
let pins_drawn = -i(ven) - i(vclk) - i(vstrobe) - i(vgain) - i(vthr1) - i(vthr0)
meas tran pins_avg avg pins_drawn from=$&t_from to=$&t_sleep

let total_na = 1e9 * total_avg
let aon_na = 1e9 * aon_avg
let hdr_na = 1e9 * hdr_avg
let vcm_na = 1e9 * vcm_avg
let over_budget = (aon_na gt 15) + (hdr_na gt 15) + (vcm_na gt 5)
print total_na aon_na hdr_na vcm_na over_budget

let hdr_gate_na = 1e9 * hdr_gate_avg
let vdda_na = 1e9 * into_vdda_avg
let iref_na = 1e9 * iref_avg
let lna_na = 1e9 * lna_avg
let bpf_na = 1e9 * bpf_avg
let pga_na = 1e9 * pga_avg
let dac_na = 1e9 * dac_avg
let comp_na = 1e9 * comp_avg
let buffers_na = 1e9 * buffers_avg
let vdda_mv = 1e3 * v(xdut.vdda)[length(time) - 1]
print hdr_gate_na vdda_na iref_na lna_na bpf_na pga_na dac_na comp_na buffers_na vdda_mv

let vcm_bpf_na = 1e9 * vcm_bpf_avg
let vcm_pga_na = 1e9 * vcm_pga_avg
let vcm_cap_na = 1e9 * vcm_cap_avg
let pins_na = 1e9 * pins_avg
print vcm_bpf_na vcm_pga_na vcm_cap_na pins_na
.endc
.end
