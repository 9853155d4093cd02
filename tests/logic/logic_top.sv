`timescale 1ns / 1ps

module logic_top (
    input  wire en,
    input  wire clk32k,
    input  wire dec,
    input  wire por_b,
    output wire bias_en,
    output wire boost,
    output wire fs_lna,
    output wire fs_bpf,
    output wire fs_pga,
    output wire ready_seq,
    output wire rst_n,
    output wire ready,
    output wire qrs,
    output wire hdr_b
);

    wire seq_rst_n;

    aon always_on (
        .en       (en),
        .clk32k   (clk32k),
        .dec      (dec),
        .ready_seq(ready_seq),
        .qrs      (qrs),
        .ready    (ready),
        .rst_n    (rst_n),
        .hdr_b    (hdr_b),
        .por_b    (por_b)
    );

    // the kit models have no delay, so the reset reaches seq 1 ns after the clock edge that releases it, as
    // through the flip-flop and the bridge of the chain; without it seq would count on that edge or not by
    // event order alone
    assign #1 seq_rst_n = rst_n;

    seq sequencer (
        .clk    (clk32k),
        .rst_n  (seq_rst_n),
        .bias_en(bias_en),
        .boost  (boost),
        .fs_lna (fs_lna),
        .fs_bpf (fs_bpf),
        .fs_pga (fs_pga),
        .ready  (ready_seq)
    );

endmodule
