`timescale 1ns / 1ps

module seq_tb;

    localparam real HALF_PERIOD = 15258.789;
    localparam real PERIOD = 2.0 * HALF_PERIOD;
    localparam real POR_WIDTH = 100_000.0;
    localparam real SAMPLE_DELAY = 100.0;

    // step table, in clk32k cycles from the edge that releases seq's reset
    localparam int STEPS = 8;
    localparam int DONE = 7;
    localparam int SYNCHRONISER_EDGES = 2;
    localparam int BOOST_LEAD = 32;

    // check vector order
    localparam int BIAS_EN = 0, BOOST = 1, FS_LNA = 2, FS_BPF = 3, FS_PGA = 4, READY_SEQ = 5;
    localparam int RST_N = 6, READY = 7, QRS = 8, HDR_B = 9, OUTPUTS = 10;

    // phases outside the step table
    localparam int SYNCHRONISER = 8, POWER_ON_RESET = 9, EN_LOW = 10;

    // monitors, numbered after the table checks of each run
    localparam int MONITORS = 11 * OUTPUTS;
    localparam int BIAS_FELL = MONITORS, BIAS_AT_EN_FALL = MONITORS + 1, BOOST_LATE = MONITORS + 2;
    localparam int GATED_AFTER_DONE = MONITORS + 3, UNREGISTERED = MONITORS + 4;
    localparam int NOT_SETTLED_AT_RELEASE = MONITORS + 10, NOT_SETTLED_AT_BOOST_END = MONITORS + 13;
    localparam int READY_UNSETTLED = MONITORS + 16, RUN_COUNT = MONITORS + 17;
    localparam int CHECKS_PER_RUN = 200, RUNS = 8;

    function automatic int step_length(input int step);
        case (step)
            0: return 2;
            1: return 16;
            2: return 32;
            3: return 32;
            4: return 4;
            5: return 32;
            6: return 8;
            default: return 0;
        endcase
    endfunction

    // {ready, fs_pga, fs_bpf, fs_lna, boost, bias_en}
    function automatic [5:0] step_outputs(input int step);
        case (step)
            0: return 6'b000000;
            1: return 6'b000001;
            2: return 6'b011111;
            3: return 6'b011101;
            4: return 6'b011001;
            5: return 6'b010001;
            6: return 6'b000001;
            7: return 6'b100001;
            default: return 6'b000000;
        endcase
    endfunction

    function automatic string phase_name(input int phase);
        case (phase)
            0: return "reset release";
            1: return "bias";
            2: return "settle";
            3: return "hold";
            4: return "release lna";
            5: return "release bpf";
            6: return "release pga";
            7: return "done";
            SYNCHRONISER: return "synchroniser";
            POWER_ON_RESET: return "power-on reset";
            default: return "en low";
        endcase
    endfunction

    function automatic string output_name(input int index);
        case (index)
            BIAS_EN: return "bias_en";
            BOOST: return "boost";
            FS_LNA: return "fs_lna";
            FS_BPF: return "fs_bpf";
            FS_PGA: return "fs_pga";
            READY_SEQ: return "ready_seq";
            RST_N: return "rst_n";
            READY: return "ready";
            QRS: return "qrs";
            default: return "hdr_b";
        endcase
    endfunction

    function automatic int step_at(input int cycle);
        int step = 0;
        int start = 0;
        while (step < DONE && cycle >= start + step_length(step)) begin
            start = start + step_length(step);
            step = step + 1;
        end
        return step;
    endfunction

    function automatic int done_cycle();
        int total = 0;
        for (int step = 0; step < DONE; step++) total = total + step_length(step);
        return total;
    endfunction

    reg en = 1'b1;
    reg clk32k = 1'b0;
    reg dec = 1'b0;
    reg por_b = 1'b0;

    wire bias_en, boost, fs_lna, fs_bpf, fs_pga, ready_seq, rst_n, ready, qrs, hdr_b;

    logic_top top (.*);

    wire [OUTPUTS-1:0] observed = {hdr_b, qrs, ready, rst_n, ready_seq, fs_pga, fs_bpf, fs_lna, boost, bias_en};

    // failure bookkeeping
    bit failed [0:CHECKS_PER_RUN*RUNS-1];
    integer failures = 0;
    integer samples = 0;
    integer run = 0;

    task automatic fail(input int check, input string what);
        int id = run * CHECKS_PER_RUN + check;
        if (!failed[id]) begin
            failed[id] = 1'b1;
            failures = failures + 1;
            $display("FAIL run %0d at %0.3f us: %s", run, $realtime / 1000.0, what);
        end
    endtask

    // edges since the clear was released
    integer edges = 0;
    real done_time = -1.0;
    real last_rise = -1.0;

    wire released = en && por_b;

    always @(posedge released) begin
        run = run + 1;
        edges = 0;
        done_time = -1.0;
    end

    always @(posedge clk32k) begin
        last_rise = $realtime;
        if (released) begin
            edges = edges + 1;
            if (edges - SYNCHRONISER_EDGES == done_cycle()) done_time = $realtime;
        end
    end

    function automatic int cycle();
        return edges - SYNCHRONISER_EDGES;
    endfunction

    // behavioural model of the driven blocks, levels in volts from each stage's target
    localparam real MODEL_STEP = 1000.0;
    localparam real TAU_REFERENCE = 50e3;
    localparam real TAU_SETTLE = 20e3;
    localparam real BOOST_FACTOR = 8.0;
    localparam real GATE_DROP = 1.4 * 0.02585 * 2.0794;
    localparam real SETTLED = 1e-3;
    localparam real RESIDUE = 2e-3;

    real reference = 0.0;
    real level [0:2];
    real released_level [0:2];
    real input_at_release [0:2];
    bit stage_released [0:2];
    real gain [0:2];
    real injection [0:2];
    real slew [0:2];
    real powered_down [0:2];
    bit miller [0:2];

    // lna, bpf, pga; slew in V/ns
    initial begin
        gain[0] = 25.0;
        gain[1] = 4.0;
        gain[2] = 2.0;
        injection[0] = 2e-3;
        injection[1] = 2e-3;
        injection[2] = 0.5e-3;
        slew[0] = 1e-6;
        slew[1] = 0.3e-6;
        slew[2] = 0.3e-6;
        powered_down[0] = 0.3;
        powered_down[1] = 0.4;
        powered_down[2] = 0.5;
        miller[0] = 1'b0;
        miller[1] = 1'b1;
        miller[2] = 1'b1;
        power_down();
    end

    task automatic power_down();
        reference = 0.0;
        for (int stage = 0; stage < 3; stage++) begin
            level[stage] = powered_down[stage];
            stage_released[stage] = 1'b0;
        end
    endtask

    function automatic real stage_input(input int stage);
        return stage == 0 ? 0.0 : level[stage-1];
    endfunction

    function automatic bit fast_settle(input int stage);
        case (stage)
            0: return fs_lna === 1'b1;
            1: return fs_bpf === 1'b1;
            default: return fs_pga === 1'b1;
        endcase
    endfunction

    function automatic real limit(input real value, input real bound);
        return value > bound ? bound : value < -bound ? -bound : value;
    endfunction

    // a stage in fast-settle slews and then settles to its target, driven by the reference; a released stage
    // is AC-coupled through femtoampere pseudo-resistors, so it only passes on changes of its input
    real rate;

    always #(MODEL_STEP) begin
        if (!released) power_down();
        else begin
            if (bias_en === 1'b1) reference = reference + (1.0 - reference) * MODEL_STEP / TAU_REFERENCE;
            else reference = 0.0;
            for (int stage = 0; stage < 3; stage++) begin
                if (fast_settle(stage)) begin
                    rate = limit(-level[stage] / TAU_SETTLE,
                                 slew[stage] * (miller[stage] && boost === 1'b1 ? BOOST_FACTOR : 1.0));
                    level[stage] = level[stage] + reference * rate * MODEL_STEP;
                end else if (stage_released[stage])
                    level[stage] = released_level[stage]
                        + gain[stage] * (stage_input(stage) - input_at_release[stage]);
            end
        end
    end

    task automatic release_stage(input int stage, input string name);
        if (released && !stage_released[stage]) begin
            if (level[stage] > SETTLED || level[stage] < -SETTLED)
                fail(NOT_SETTLED_AT_RELEASE + stage,
                     $sformatf("%s released %0.2f mV from its target", name, level[stage] * 1e3));
            stage_released[stage] = 1'b1;
            released_level[stage] = level[stage] + injection[stage];
            input_at_release[stage] = stage_input(stage);
        end
    endtask

    always @(negedge fs_lna) release_stage(0, "lna");
    always @(negedge fs_bpf) release_stage(1, "bpf");
    always @(negedge fs_pga) release_stage(2, "pga");

    // the lower bias moves each second-stage gate by n UT ln 8, and the output with it
    always @(negedge boost)
        if (released)
            for (int stage = 1; stage < 3; stage++) begin
                if (level[stage] > SETTLED || level[stage] < -SETTLED)
                    fail(NOT_SETTLED_AT_BOOST_END + stage,
                         $sformatf("stage %0d still %0.2f mV from its target as boost ends", stage, level[stage] * 1e3));
                if (stage_released[stage]) released_level[stage] = released_level[stage] + GATE_DROP;
                else level[stage] = level[stage] + GATE_DROP;
            end

    function automatic bit model_settled();
        return stage_released[0] && stage_released[1] && stage_released[2] && reference > 0.99
            && level[2] < RESIDUE && level[2] > -RESIDUE;
    endfunction

    // every output against the step table, shortly after every clock edge
    task automatic check_outputs();
        int phase;
        reg [OUTPUTS-1:0] expected;
        reg [5:0] sequencer;
        if (!por_b) phase = POWER_ON_RESET;
        else if (!en) phase = EN_LOW;
        else if (edges < SYNCHRONISER_EDGES) phase = SYNCHRONISER;
        else phase = step_at(cycle());
        sequencer = phase < STEPS ? step_outputs(phase) : 6'b000000;
        expected[5:0] = sequencer;
        expected[RST_N] = phase < STEPS;
        expected[READY] = sequencer[5] && phase < STEPS;
        expected[QRS] = expected[READY] && dec;
        expected[HDR_B] = !en;
        samples = samples + 1;
        for (int index = 0; index < OUTPUTS; index++)
            if (observed[index] !== expected[index])
                fail(phase * OUTPUTS + index, $sformatf("%s is %b in %s, expected %b", output_name(index),
                     observed[index], phase_name(phase), expected[index]));
        if (ready === 1'b1 && !model_settled())
            fail(READY_UNSETTLED, $sformatf("ready while the driven blocks are not settled (aout %0.2f mV)",
                 level[2] * 1e3));
    endtask

    always @(clk32k) begin
        #(SAMPLE_DELAY);
        check_outputs();
    end

    // bias_en from the bias step until en falls
    always @(negedge bias_en)
        if (released) fail(BIAS_FELL, "bias_en fell while en was high");

    always @(negedge en)
        if (por_b && edges >= SYNCHRONISER_EDGES && step_at(cycle()) >= 1 && bias_en !== 1'b1)
            fail(BIAS_AT_EN_FALL, "bias_en was low as en fell");

    // boost low for 32 cycles before the first release
    real boost_fell;
    bit first_release_seen;

    always @(posedge released) begin
        boost_fell = -1.0;
        first_release_seen = 1'b0;
    end

    always @(negedge boost) if (released) boost_fell = $realtime;

    always @(negedge fs_lna or negedge fs_bpf or negedge fs_pga)
        if (released && !first_release_seen) begin
            first_release_seen = 1'b1;
            if (boost !== 1'b0 || boost_fell < 0.0 || $realtime - boost_fell < BOOST_LEAD * PERIOD - 10.0)
                fail(BOOST_LATE, $sformatf("boost low %0.1f cycles before the first release",
                     boost_fell < 0.0 ? 0.0 : ($realtime - boost_fell) / PERIOD));
        end

    // the gated clock stops at done
    always @(posedge top.sequencer.gated_clk)
        if (released && done_time >= 0.0 && $realtime > done_time + 0.5)
            fail(GATED_AFTER_DONE, "seq's gated clock rose after done");

    // seq's outputs change only just after a rising clock edge, or on reset
    wire [5:0] sequencer_outputs = observed[5:0];
    reg [5:0] previous_outputs = 6'bxxxxxx;

    always @(sequencer_outputs) begin
        if (released && previous_outputs !== 6'bxxxxxx && $realtime - last_rise > 10.0)
            for (int index = 0; index < 6; index++)
                if (sequencer_outputs[index] !== previous_outputs[index])
                    fail(UNREGISTERED + index, $sformatf("%s changed %0.1f ns after the clock edge",
                         output_name(index), $realtime - last_rise));
        previous_outputs = sequencer_outputs;
    end

    // stimulus
    always #(HALF_PERIOD) clk32k = !clk32k;

    always @(posedge clk32k) begin
        #5000;
        if (edges % 3 == 0) dec = !dec;
    end

    task automatic wait_for_cycle(input int target);
        while (!(released && edges >= SYNCHRONISER_EDGES && cycle() >= target)) @(posedge clk32k);
    endtask

    task automatic drop_en(input int rising_edges);
        @(negedge clk32k);
        #5000 en = 1'b0;
        repeat (rising_edges) @(posedge clk32k);
        @(negedge clk32k);
        #5000 en = 1'b1;
    endtask

    initial begin
        #(POR_WIDTH) por_b = 1'b1;

        // whole table, then en low for five cycles
        wait_for_cycle(done_cycle() + 12);
        drop_en(5);

        // en dropped in the hold step
        wait_for_cycle(60);
        drop_en(3);

        // en low across exactly one clock edge, a falling one, in the release bpf step
        wait_for_cycle(100);
        #(HALF_PERIOD - 1000.0) en = 1'b0;
        @(negedge clk32k);
        #1000 en = 1'b1;

        // en low across one rising edge in the settle step; it changes only while clk32k is low, because
        // en rising with clk32k high gives the synchroniser a clock edge as its clear lifts
        wait_for_cycle(30);
        @(negedge clk32k);
        #(HALF_PERIOD - 1000.0) en = 1'b0;
        @(posedge clk32k);
        @(negedge clk32k);
        #1000 en = 1'b1;

        // whole table, then power-down
        wait_for_cycle(done_cycle() + 12);
        @(negedge clk32k);
        #5000 en = 1'b0;
        repeat (4) @(posedge clk32k);
        #(2.0 * SAMPLE_DELAY);

        if (run != 5) fail(RUN_COUNT, $sformatf("%0d runs of the table, expected 5", run));
        $display("failures = %0d", failures);
        $display("samples = %0d", samples);
        $finish;
    end

endmodule
