`include "constants.vams"
`include "disciplines.vams"

module sukfe(inp, inn, vcm, aout);
    inout inp, inn, vcm, aout;
    electrical inp, inn, vcm, aout;
    electrical lna_low, lna_high, bpf_low, bpf_high, pga_low, pga_high;

    parameter real lna_gain = 25.0;
    parameter real lna_f_low = 0.01 from (0:inf);
    parameter real lna_f_high = 1e3 from (0:inf);
    parameter real lna_v_sat = 0.5 from (0:inf);
    parameter real bpf_gain = -4.0;
    parameter real bpf_f_low = 0.3 from (0:inf);
    parameter real bpf_f_high = 300.0 from (0:inf);
    parameter real bpf_v_sat = 0.5 from (0:inf);
    parameter real pga_gain = -2.0;
    parameter real pga_f_low = 0.3 from (0:inf);
    parameter real pga_f_high = 1e3 from (0:inf);
    parameter real pga_v_sat = 0.5 from (0:inf);

    real lna_out, bpf_out, pga_out;

    // each stage: y = A x s tau_L / (1 + s tau_L) / (1 + s tau_H), then V_sat tanh(y / V_sat)
    // the unit conductances make each internal node obey its first-order equation
    analog begin
        I(lna_low) <+ V(lna_low) - V(inp, inn) + ddt(V(lna_low)) / (`M_TWO_PI * lna_f_low);
        I(lna_high) <+ V(lna_high) - lna_gain * (V(inp, inn) - V(lna_low)) + ddt(V(lna_high)) / (`M_TWO_PI * lna_f_high);
        lna_out = lna_v_sat * tanh(V(lna_high) / lna_v_sat);

        I(bpf_low) <+ V(bpf_low) - lna_out + ddt(V(bpf_low)) / (`M_TWO_PI * bpf_f_low);
        I(bpf_high) <+ V(bpf_high) - bpf_gain * (lna_out - V(bpf_low)) + ddt(V(bpf_high)) / (`M_TWO_PI * bpf_f_high);
        bpf_out = bpf_v_sat * tanh(V(bpf_high) / bpf_v_sat);

        I(pga_low) <+ V(pga_low) - bpf_out + ddt(V(pga_low)) / (`M_TWO_PI * pga_f_low);
        I(pga_high) <+ V(pga_high) - pga_gain * (bpf_out - V(pga_low)) + ddt(V(pga_high)) / (`M_TWO_PI * pga_f_high);
        pga_out = pga_v_sat * tanh(V(pga_high) / pga_v_sat);

        V(aout, vcm) <+ pga_out;
    end
endmodule
