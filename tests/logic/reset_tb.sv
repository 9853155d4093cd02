`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF_PERIOD = 15258.789;
    localparam real POR_WIDTH = 100_000.0;
    localparam real DEC_HALF_PERIOD = 41_000.0;

    // two synchroniser edges and 126 sequencer cycles, with margin
    localparam int LAST_EDGE = 2 * 140;

    reg en = 1'b1;
    // clk32k is undefined until 1 ns, so the clear reaches the flip-flops ahead of the first clock transition
    reg clk32k;
    reg dec = 1'b0;
    reg por_b = 1'b0;

    wire bias_en, boost, fs_lna, fs_bpf, fs_pga, ready_seq, rst_n, ready, qrs, hdr_b;

    logic_top top (.*);

    wire [9:0] outputs = {bias_en, boost, fs_lna, fs_bpf, fs_pga, ready_seq, rst_n, ready, qrs, hdr_b};

    integer edges = 0;
    integer samples = 0;
    integer unknown = 0;
    reg reached_ready = 1'b0;

    task automatic sample(input [9:0] values);
        samples = samples + 1;
        for (int index = 0; index < 10; index++)
            if (values[index] === 1'bx || values[index] === 1'bz) unknown = unknown + 1;
    endtask

    // start state and power-on reset
    initial begin
`ifdef START_ONES
        // the kit primitives start at 1 from their own model copy; the sequencer's registers are set here
        top.sequencer.count = '1;
        top.sequencer.bias_en = 1'b1;
        top.sequencer.boost = 1'b1;
        top.sequencer.fs_lna = 1'b1;
        top.sequencer.fs_bpf = 1'b1;
        top.sequencer.fs_pga = 1'b1;
        top.sequencer.ready = 1'b1;
`endif
        #(POR_WIDTH) por_b = 1'b1;
    end

    initial #1 clk32k = 1'b0;
    always #(HALF_PERIOD) clk32k = !clk32k;
    always #(DEC_HALF_PERIOD) dec = !dec;

    // every clock edge after the reset pulse
    always @(clk32k) begin
        if (por_b === 1'b1) begin
            #1;
            sample(outputs);
            if (ready === 1'b1) reached_ready = 1'b1;
            edges = edges + 1;
            if (edges == LAST_EDGE) begin
                if (!reached_ready) $fatal(1, "ready never rose in %0d clock edges after the reset pulse", edges);
                $display("unknown_outputs = %0d", unknown);
                $display("samples = %0d", samples);
                $finish;
            end
        end
    end

    // an unknown between edges counts as well
    always @(outputs)
        if (por_b === 1'b1 && $isunknown(outputs)) begin
            $display("unknown output between clock edges at %0t: %b", $time, outputs);
            unknown = unknown + 1;
        end

endmodule
