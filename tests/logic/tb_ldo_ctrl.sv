// Self-checking bench of ldo_ctrl against a bit-history model of the framing
`timescale 1ns / 1ps

module tb_ldo_ctrl;

    localparam real PERIOD = 250.0;
    localparam logic [3:0] KEY = 4'b1010;
    localparam logic [3:0] TRIM_KEY = 4'b0101;
    localparam int SEED = 7;
    localparam int RANDOM_FRAMES = 400;
    localparam int MAX_CYCLES = 60000;
    localparam int REPORT_LIMIT = 20;

    // Every case below calls begin_case once. The count is fixed here so that a case that was skipped
    // or never reached still counts as a failure.
    localparam int CASES_PLANNED = 1 + 8 + 2 + 15 + 16 + 7 + 6
                                 + 32 + 14 + 20 + 5 + 1 + 6 + 2 + 3 + 1;

    logic       tclk = 1'b0;
    logic       tdi = 1'b0;
    logic       rst_n = 1'b1;
    logic       por_n = 1'b1;
    logic [3:0] sel;
    logic       sink_on;
    logic       sink_en;
    logic [3:0] trim;
    logic       trim_meas;

    ldo_ctrl dut (
        .tclk     (tclk),
        .tdi      (tdi),
        .rst_n    (rst_n),
        .por_n    (por_n),
        .sel      (sel),
        .sink_on  (sink_on),
        .sink_en  (sink_en),
        .trim     (trim),
        .trim_meas(trim_meas)
    );

    // TCLK, first rising edge at PERIOD/2
    always #(PERIOD / 2.0) tclk = !tclk;

    // reference model
    // history keeps the last 19 sampled bits, newest in bit 0. It is filled with ones at reset
    // because a start bit needs eight zeros sampled after the release. A test frame ends on the bit
    // for which history[8] is a 1 preceded by eight 0s, a trim frame on the bit for which history[10]
    // is. No 1 inside a frame follows eight 0s, whatever its key, so the history alone places every
    // frame.
    logic [18:0] history;
    int          release_edges;
    logic        model_test;
    logic        model_run;
    logic  [1:0] model_channel;
    int          model_age;
    logic  [3:0] model_trim;
    logic        model_meas;

    task automatic model_reset();
        history       = '1;
        release_edges = 0;
        model_test    = 1'b0;
        model_run     = 1'b0;
        model_channel = 2'd0;
        model_age     = 0;
        model_meas    = 1'b0;
    endtask

    initial begin
        model_reset();
        model_trim = 4'd0;
    end

    always @(negedge rst_n) model_reset();

    always @(negedge por_n) begin
        model_trim = 4'd0;
        model_meas = 1'b0;
    end

    always @(posedge tclk)
        if (rst_n) begin
            if (release_edges < 2)
                release_edges++;
            else begin
                history = {history[17:0], tdi};
                model_age++;
                if (history[8] && history[16:9] == 8'd0 && history[7:4] == KEY) begin
                    model_test    = history[0];
                    model_channel = history[3:2];
                    model_run     = history[1];
                    model_age     = 0;
                    model_meas    = 1'b0;
                end
                if (history[10] && history[18:11] == 8'd0 && history[9:6] == TRIM_KEY
                        && history[0]) begin
                    model_trim = history[5:2];
                    model_meas = history[1];
                end
            end
        end

    function automatic logic [10:0] model_outputs();
        logic [3:0] expected_sel;
        logic       expected_on;
        expected_sel = model_test ? (4'b0001 << model_channel) : 4'b0000;
        expected_on  = model_test && model_run && ((model_age / 16) % 2 == 1);
        return {expected_sel, expected_on, model_test, model_trim, model_meas};
    endfunction

    // per-cycle comparison
    int   cycles_compared = 0;
    int   mismatches = 0;
    int   unknown_cycles = 0;
    int   directed_failures = 0;
    int   cases_run = 0;
    logic checking = 1'b0;
    logic finished = 1'b0;
    string case_name = "start";
    logic [10:0] observed;
    logic [10:0] expected;

    // Icarus reads $isunknown of a concatenation of three or more operands as unknown, so the
    // outputs are gathered into one vector first.
    always @(negedge tclk)
        if (checking) begin
            cycles_compared++;
            observed = {sel, sink_on, sink_en, trim, trim_meas};
            if ($isunknown(observed)) begin
                unknown_cycles++;
                if (unknown_cycles <= REPORT_LIMIT)
                    $display({"unknown output at %0t in %s: sel %b sink_on %b sink_en %b trim %b ",
                              "trim_meas %b"}, $time, case_name, sel, sink_on, sink_en, trim,
                             trim_meas);
            end else begin
                expected = model_outputs();
                if (observed !== expected) begin
                    mismatches++;
                    if (mismatches <= REPORT_LIMIT)
                        $display({"mismatch at %0t in %s: sel %b sink_on %b sink_en %b trim %b ",
                                  "trim_meas %b, model %b %b %b %b %b"},
                                 $time, case_name, sel, sink_on, sink_en, trim, trim_meas,
                                 expected[10:7], expected[6], expected[5], expected[4:1],
                                 expected[0]);
                end
            end
            if (cycles_compared >= MAX_CYCLES) finish_bench("cycle limit reached");
        end

    task automatic finish_bench(input string reason);
        int failures;
        int missing;
        if (!finished) begin
            finished = 1'b1;
            missing  = CASES_PLANNED > cases_run ? CASES_PLANNED - cases_run : cases_run - CASES_PLANNED;
            failures = mismatches + unknown_cycles + directed_failures + missing;
            $display("logic bench (%s): %0d of %0d cases run, %0d cycles compared, %0d mismatches, %0d unknown cycles, %0d directed failures",
                     reason, cases_run, CASES_PLANNED, cycles_compared, mismatches, unknown_cycles,
                     directed_failures);
            $display("failures = %0d", failures);
            $finish(0);
        end
    endtask

    // stimulus
    // TDI changes on the falling edge, half a period before the rising edge that samples it.
    task automatic begin_case(input string name);
        case_name = name;
        cases_run++;
    endtask

    task automatic send_bit(input logic value);
        @(negedge tclk);
        tdi = value;
    endtask

    task automatic send_idle(input int count);
        repeat (count) send_bit(1'b0);
    endtask

    task automatic send_bits(input logic [8:0] bits, input int count);
        for (int i = 8; i > 8 - count; i--) send_bit(bits[i]);
    endtask

    function automatic logic [8:0] frame_bits(input logic [3:0] key, input logic [1:0] channel,
                                              input logic run, input logic test);
        return {1'b1, key, channel, run, test};
    endfunction

    // A frame, then one idle bit so that the caller resumes after the last bit was sampled
    task automatic send_frame(input logic [3:0] key, input logic [1:0] channel, input logic run,
                              input logic test);
        send_bits(frame_bits(key, channel, run, test), 9);
        send_bit(1'b0);
    endtask

    function automatic logic [10:0] trim_frame_bits(input logic [3:0] key, input logic [3:0] code,
                                                    input logic meas, input logic stop);
        return {1'b1, key, code, meas, stop};
    endfunction

    task automatic send_trim_bits(input logic [10:0] bits, input int count);
        for (int i = 10; i > 10 - count; i--) send_bit(bits[i]);
    endtask

    // A trim frame, then one idle bit as after send_frame
    task automatic send_trim(input logic [3:0] key, input logic [3:0] code, input logic meas,
                             input logic stop);
        send_trim_bits(trim_frame_bits(key, code, meas, stop), 11);
        send_bit(1'b0);
    endtask

    // A high pulse on TDI that starts offset ns after a falling edge of TCLK
    task automatic send_pulse(input real offset, input real width);
        @(negedge tclk);
        tdi = 1'b0;
        #(offset) tdi = 1'b1;
        #(width) tdi = 1'b0;
    endtask

    task automatic expect_outputs(input string what, input logic [3:0] expected_sel,
                                  input logic expected_en, input logic expected_on);
        if ({sel, sink_en, sink_on} !== {expected_sel, expected_en, expected_on}) begin
            directed_failures++;
            $display("%s, %s at %0t: sel %b sink_en %b sink_on %b, expected %b %b %b", case_name,
                     what, $time, sel, sink_en, sink_on, expected_sel, expected_en, expected_on);
        end
    endtask

    task automatic expect_test(input string what, input logic [1:0] channel);
        expect_outputs(what, 4'b0001 << channel, 1'b1, 1'b0);
    endtask

    task automatic expect_idle(input string what);
        expect_outputs(what, 4'b0000, 1'b0, 1'b0);
    endtask

    task automatic expect_trim(input string what, input logic [3:0] expected_trim,
                               input logic expected_meas);
        if ({trim, trim_meas} !== {expected_trim, expected_meas}) begin
            directed_failures++;
            $display("%s, %s at %0t: trim %b trim_meas %b, expected %b %b", case_name, what, $time,
                     trim, trim_meas, expected_trim, expected_meas);
        end
    endtask

    task automatic load_trim(input logic [3:0] code, input logic meas);
        send_idle(10);
        send_trim(TRIM_KEY, code, meas, 1'b1);
        expect_trim("loading a code", code, meas);
        send_idle(10);
    endtask

    // A good frame and an exit frame, each checked
    task automatic good_then_exit(input logic [1:0] channel);
        send_idle(10);
        send_frame(KEY, channel, 1'b0, 1'b1);
        expect_test("good frame", channel);
        send_idle(10);
        send_frame(KEY, 2'd0, 1'b0, 1'b0);
        expect_idle("exit frame");
        send_idle(10);
    endtask

    task automatic enter_test(input logic [1:0] channel);
        send_idle(10);
        send_frame(KEY, channel, 1'b0, 1'b1);
        expect_test("entering test mode", channel);
        send_idle(10);
    endtask

    task automatic leave_test();
        send_idle(10);
        send_frame(KEY, 2'd0, 1'b0, 1'b0);
        expect_idle("leaving test mode");
        send_idle(10);
    endtask

    task automatic reset_pulse(input int cycles);
        @(negedge tclk);
        #(PERIOD / 5.0) rst_n = 1'b0;
        #(PERIOD / 25.0) expect_idle("during reset");
        repeat (cycles) @(posedge tclk);
        #(PERIOD / 3.0) rst_n = 1'b1;
    endtask

    // The power-on reset comes with EN low, as on the chip, and is released first.
    task automatic por_pulse(input int cycles);
        @(negedge tclk);
        #(PERIOD / 5.0) rst_n = 1'b0;
        #(PERIOD / 50.0) por_n = 1'b0;
        #(PERIOD / 25.0) expect_idle("during power-on reset");
        expect_trim("during power-on reset", 4'b0000, 1'b0);
        repeat (cycles) @(posedge tclk);
        #(PERIOD / 3.0) por_n = 1'b1;
        #(PERIOD / 10.0) rst_n = 1'b1;
    endtask

    // SINK_ON sampled once a cycle from the frame's last bit on. Every run must be 16 cycles, the
    // first (low) one included.
    task automatic check_sink_period(input int periods);
        int   run_length;
        int   runs;
        logic level;
        run_length = 0;
        runs = 0;
        level = 1'b0;
        for (int cycle = 0; cycle < 32 * periods; cycle++) begin
            if (sink_on !== level) begin
                if (run_length != 16) begin
                    directed_failures++;
                    $display("%s, sink_on run %0d lasted %0d cycles, expected 16", case_name, runs,
                             run_length);
                end
                runs++;
                level = sink_on;
                run_length = 0;
            end
            run_length++;
            send_bit(1'b0);
        end
        if (runs != 2 * periods - 1) begin
            directed_failures++;
            $display("%s, %0d sink_on edges in %0d periods, expected %0d", case_name, runs, periods,
                     2 * periods - 1);
        end
    endtask

    // cases
    logic [8:0]  bits;
    logic [10:0] trim_bits;
    int          random_state;
    int          pick;
    int          gap;
    int          sink_edges;
    logic        sink_level;

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up reset
        #(PERIOD / 10.0);
        rst_n = 1'b0;
        por_n = 1'b0;
        checking = 1'b1;
        begin_case("power-up reset");
        repeat (3) @(posedge tclk);
        expect_idle("in reset");
        expect_trim("in reset", 4'b0000, 1'b0);
        #(PERIOD / 3.0) por_n = 1'b1;
        #(PERIOD / 10.0) rst_n = 1'b1;
        send_idle(12);
        expect_idle("after release");
        expect_trim("after release", 4'b0000, 1'b0);

        // good frames, every channel with and without sink-run
        for (int channel = 0; channel < 4; channel++)
            for (int run = 0; run < 2; run++) begin
                begin_case($sformatf("good frame channel %0d sink-run %0d", channel, run));
                send_idle(10);
                send_frame(KEY, channel[1:0], run[0], 1'b1);
                expect_test("good frame", channel[1:0]);
                if (run) check_sink_period(3);
                else send_idle(70);
                expect_test("still in test mode", channel[1:0]);
                send_idle(10);
                send_frame(KEY, 2'd0, 1'b0, 1'b0);
                expect_idle("exit frame");
            end

        // exit frames with other channel and sink-run bits, and a change of channel in test mode
        begin_case("exit frame with channel 3 and sink-run");
        enter_test(2'd2);
        send_frame(KEY, 2'd3, 1'b1, 1'b0);
        expect_idle("exit frame");
        send_idle(40);
        expect_idle("after exit");

        begin_case("change of channel in test mode");
        send_idle(10);
        send_frame(KEY, 2'd1, 1'b1, 1'b1);
        send_idle(20);
        send_frame(KEY, 2'd3, 1'b0, 1'b1);
        expect_test("second good frame", 2'd3);
        send_idle(40);
        expect_test("second good frame, sink stopped", 2'd3);
        leave_test();

        // wrong keys, from idle and in test mode
        for (int key = 0; key < 16; key++)
            if (key[3:0] != KEY) begin
                begin_case($sformatf("wrong key %4b", key[3:0]));
                send_idle(10);
                send_frame(key[3:0], 2'd1, 1'b1, 1'b1);
                expect_idle("wrong key from idle");
                enter_test(2'd2);
                send_frame(key[3:0], 2'd0, 1'b0, 1'b0);
                expect_test("wrong-key exit in test mode", 2'd2);
                send_idle(10);
                send_frame(key[3:0], 2'd3, 1'b1, 1'b1);
                expect_test("wrong-key good frame in test mode", 2'd2);
                leave_test();
            end

        // Cut-off frames, from idle and in test mode. The idle zeros complete a cut-off frame with
        // test mode off, so a cut after the key (four bits, since the key ends in 0) is an exit.
        for (int length = 1; length <= 8; length++) begin
            begin_case($sformatf("cut-off frame of %0d bits from idle", length));
            send_idle(10);
            send_bits(frame_bits(KEY, 2'd3, 1'b1, 1'b1), length);
            send_idle(12);
            expect_idle("after cut-off frame");
            good_then_exit(length % 4);

            begin_case($sformatf("cut-off frame of %0d bits in test mode", length));
            enter_test(2'd1);
            send_bits(frame_bits(KEY, 2'd3, 1'b1, 1'b1), length);
            send_idle(12);
            if (length >= 4) expect_idle("cut-off frame exits");
            else expect_test("cut-off frame before the key ends", 2'd1);
            good_then_exit(length % 4);
        end

        // stray TDI edges
        begin_case("stray pulse between edges");
        send_idle(10);
        send_pulse(20.0, 60.0);
        send_idle(3);
        expect_idle("after stray pulse");
        good_then_exit(2'd2);

        begin_case("stray pulse across a rising edge");
        send_idle(10);
        send_pulse(100.0, 50.0);
        send_idle(12);
        expect_idle("after stray start bit");
        good_then_exit(2'd3);

        begin_case("stray start bit in test mode");
        enter_test(2'd0);
        send_pulse(100.0, 50.0);
        send_idle(12);
        expect_test("after stray start bit", 2'd0);
        leave_test();
        good_then_exit(2'd1);

        begin_case("stray 1 early in the idle gap");
        send_idle(10);
        send_frame(KEY, 2'd2, 1'b0, 1'b1);
        send_idle(2);
        send_bit(1'b1);
        send_idle(10);
        expect_test("after stray 1", 2'd2);
        leave_test();
        good_then_exit(2'd0);

        begin_case("two stray pulses across rising edges");
        send_idle(10);
        send_pulse(110.0, 30.0);
        send_idle(2);
        send_pulse(110.0, 30.0);
        send_idle(12);
        expect_idle("after two stray pulses");
        good_then_exit(2'd1);

        begin_case("two stray 1s in the idle gap");
        send_idle(10);
        send_bit(1'b1);
        send_idle(3);
        send_bit(1'b1);
        send_idle(12);
        expect_idle("after two stray 1s");
        good_then_exit(2'd2);

        // The stray opens a frame that swallows the good frame's first bits, so that frame is lost
        // and the next one after a full idle gap must work.
        begin_case("stray 1 just ahead of a good frame");
        send_idle(10);
        send_bit(1'b1);
        send_idle(4);
        send_frame(KEY, 2'd1, 1'b0, 1'b1);
        expect_idle("good frame lost to the stray");
        good_then_exit(2'd1);

        // EN (rst_n) dropping
        begin_case("reset in the middle of a frame");
        send_idle(10);
        bits = frame_bits(KEY, 2'd2, 1'b1, 1'b1);
        send_bits(bits, 4);
        reset_pulse(2);
        for (int i = 4; i >= 0; i--) send_bit(bits[i]);
        send_idle(1);
        expect_idle("frame cut by reset");
        good_then_exit(2'd2);

        begin_case("reset in test mode with the sink running");
        send_idle(10);
        send_frame(KEY, 2'd3, 1'b1, 1'b1);
        send_idle(20);
        expect_outputs("sink high before reset", 4'b1000, 1'b1, 1'b1);
        reset_pulse(3);
        send_idle(12);
        expect_idle("after reset");
        good_then_exit(2'd3);

        begin_case("good frame too soon after reset");
        send_idle(10);
        reset_pulse(1);
        send_idle(2);
        send_frame(KEY, 2'd0, 1'b0, 1'b1);
        expect_idle("frame before eight idle bits");
        good_then_exit(2'd0);

        // After the release two edges go to the synchroniser, then eight zeros must be sampled.
        begin_case("earliest good frame after reset");
        send_idle(10);
        reset_pulse(1);
        send_idle(10);
        send_frame(KEY, 2'd2, 1'b0, 1'b1);
        expect_test("start bit after the sync edges and eight zeros", 2'd2);
        leave_test();

        begin_case("good frame one edge too early after reset");
        send_idle(10);
        reset_pulse(1);
        send_idle(9);
        send_frame(KEY, 2'd2, 1'b0, 1'b1);
        expect_idle("start bit after seven zeros");
        good_then_exit(2'd2);

        begin_case("reset held over many edges");
        enter_test(2'd1);
        reset_pulse(40);
        send_idle(12);
        expect_idle("after long reset");
        good_then_exit(2'd1);

        // good trim frames, every code with the measuring bit low and high
        for (int code = -8; code <= 7; code++)
            for (int meas = 0; meas < 2; meas++) begin
                begin_case($sformatf("trim frame code %0d measuring %0d", code, meas));
                send_idle(10);
                send_trim(TRIM_KEY, code[3:0], meas[0], 1'b1);
                expect_trim("good trim frame", code[3:0], meas[0]);
                expect_idle("test mode after a trim frame");
                send_idle(20);
                expect_trim("code held", code[3:0], meas[0]);
            end

        // wrong keys on trim frames, from a loaded code and in test mode
        for (int key = 0; key < 16; key++)
            if (key[3:0] != KEY && key[3:0] != TRIM_KEY) begin
                begin_case($sformatf("trim frame with wrong key %4b", key[3:0]));
                load_trim(4'b0011, 1'b1);
                send_trim(key[3:0], 4'b1100, 1'b0, 1'b1);
                expect_trim("wrong key from a loaded code", 4'b0011, 1'b1);
                expect_idle("wrong key from a loaded code");
                enter_test(2'd1);
                send_trim(key[3:0], 4'b1100, 1'b1, 1'b1);
                expect_trim("wrong key in test mode", 4'b0011, 1'b0);
                expect_test("wrong key in test mode", 2'd1);
                leave_test();
            end

        // Cut-off trim frames, from the reset code and from a loaded one. The idle zeros complete
        // them with a low stop bit, or with a wrong key when the cut comes before the key ends.
        for (int length = 1; length <= 10; length++) begin
            begin_case($sformatf("cut-off trim frame of %0d bits from the reset code", length));
            por_pulse(1);
            send_idle(10);
            send_trim_bits(trim_frame_bits(TRIM_KEY, 4'b0111, 1'b1, 1'b1), length);
            send_idle(14);
            expect_trim("after cut-off trim frame", 4'b0000, 1'b0);
            load_trim(length[3:0], length[0]);

            begin_case($sformatf("cut-off trim frame of %0d bits after a loaded code", length));
            load_trim(4'b1001, 1'b1);
            send_trim_bits(trim_frame_bits(TRIM_KEY, 4'b0110, 1'b0, 1'b1), length);
            send_idle(14);
            expect_trim("after cut-off trim frame", 4'b1001, 1'b1);
            load_trim(~length[3:0], !length[0]);
        end

        // stray TDI edges in and around trim frames
        begin_case("stray pulses between edges in a trim frame");
        send_idle(10);
        send_trim_bits(trim_frame_bits(TRIM_KEY, 4'b0010, 1'b0, 1'b1), 5);
        send_pulse(20.0, 60.0);
        send_bit(1'b0);
        send_bit(1'b1);
        send_bit(1'b0);
        send_pulse(30.0, 50.0);
        send_bit(1'b1);
        send_bit(1'b0);
        expect_trim("glitches in the code and measuring bits", 4'b0010, 1'b0);
        load_trim(4'b1101, 1'b1);

        // The stray opens a frame that swallows the trim frame's start and key.
        begin_case("stray pulse across a rising edge ahead of a trim frame");
        send_idle(10);
        send_pulse(100.0, 50.0);
        send_idle(4);
        send_trim(TRIM_KEY, 4'b0100, 1'b0, 1'b1);
        expect_trim("trim frame lost to the stray", 4'b1101, 1'b1);
        load_trim(4'b0100, 1'b0);

        begin_case("stray 1 early in the idle gap after a trim frame");
        send_idle(10);
        send_trim(TRIM_KEY, 4'b1110, 1'b1, 1'b1);
        send_idle(1);
        send_bit(1'b1);
        send_idle(12);
        expect_trim("after stray 1", 4'b1110, 1'b1);
        load_trim(4'b0001, 1'b0);

        begin_case("stray pulse between edges in place of a stop bit");
        load_trim(4'b0101, 1'b0);
        send_trim_bits(trim_frame_bits(TRIM_KEY, 4'b1010, 1'b1, 1'b1), 10);
        send_pulse(20.0, 60.0);
        send_idle(12);
        expect_trim("stop bit sampled low", 4'b0101, 1'b0);

        // A stray high across the stop edge is a stop bit like any other.
        begin_case("stray pulse across the stop edge");
        send_idle(10);
        send_trim_bits(trim_frame_bits(TRIM_KEY, 4'b1010, 1'b1, 1'b1), 10);
        send_pulse(100.0, 50.0);
        send_idle(1);
        expect_trim("stop bit sampled high", 4'b1010, 1'b1);
        send_idle(12);

        // trim frame with the sink clock running
        begin_case("trim frame while the sink clock runs");
        send_idle(10);
        send_frame(KEY, 2'd3, 1'b1, 1'b1);
        send_idle(8);
        send_trim(TRIM_KEY, 4'b1011, 1'b1, 1'b1);
        expect_outputs("sink high after the trim frame", 4'b1000, 1'b1, 1'b1);
        expect_trim("code loaded with the sink running", 4'b1011, 1'b1);
        sink_edges = 0;
        sink_level = sink_on;
        for (int cycle = 0; cycle < 64; cycle++) begin
            send_bit(1'b0);
            if (sink_on !== sink_level) sink_edges++;
            sink_level = sink_on;
        end
        if (sink_edges != 4) begin
            directed_failures++;
            $display("%s, %0d sink_on edges in 64 cycles after the trim frame, expected 4",
                     case_name, sink_edges);
        end
        expect_trim("code held with the sink running", 4'b1011, 1'b1);
        leave_test();
        expect_trim("exit frame clears the measuring bit", 4'b1011, 1'b0);

        // EN (rst_n) dropping
        begin_case("reset keeps the trim code");
        load_trim(4'b1101, 1'b1);
        reset_pulse(2);
        expect_trim("after reset", 4'b1101, 1'b0);
        send_idle(12);
        expect_trim("after release", 4'b1101, 1'b0);
        load_trim(4'b0010, 1'b1);

        begin_case("long reset in test mode keeps the trim code");
        load_trim(4'b0110, 1'b1);
        enter_test(2'd2);
        expect_trim("test frame", 4'b0110, 1'b0);
        load_trim(4'b0110, 1'b1);
        expect_test("trim frame in test mode", 2'd2);
        reset_pulse(40);
        send_idle(12);
        expect_idle("after long reset");
        expect_trim("after long reset", 4'b0110, 1'b0);

        begin_case("reset in the middle of a trim frame");
        load_trim(4'b0001, 1'b0);
        trim_bits = trim_frame_bits(TRIM_KEY, 4'b1110, 1'b1, 1'b1);
        send_trim_bits(trim_bits, 7);
        reset_pulse(2);
        for (int i = 3; i >= 0; i--) send_bit(trim_bits[i]);
        send_idle(1);
        expect_trim("trim frame cut by reset", 4'b0001, 1'b0);
        load_trim(4'b1110, 1'b1);

        begin_case("trim frame during reset");
        @(negedge tclk);
        #(PERIOD / 5.0) rst_n = 1'b0;
        send_idle(10);
        send_trim(TRIM_KEY, 4'b0011, 1'b0, 1'b1);
        #(PERIOD / 3.0) rst_n = 1'b1;
        send_idle(12);
        expect_trim("trim frame with EN low", 4'b1110, 1'b0);

        begin_case("earliest trim frame after reset");
        reset_pulse(1);
        send_idle(10);
        send_trim(TRIM_KEY, 4'b1000, 1'b1, 1'b1);
        expect_trim("start bit after the sync edges and eight zeros", 4'b1000, 1'b1);

        begin_case("trim frame one edge too early after reset");
        send_idle(10);
        reset_pulse(1);
        send_idle(9);
        send_trim(TRIM_KEY, 4'b0111, 1'b1, 1'b1);
        expect_trim("start bit after seven zeros", 4'b1000, 1'b0);
        load_trim(4'b0111, 1'b1);

        // power-on reset
        begin_case("power-on reset clears the trim code");
        load_trim(4'b0111, 1'b1);
        por_pulse(2);
        send_idle(12);
        expect_trim("after power-on reset", 4'b0000, 1'b0);
        load_trim(4'b1000, 1'b0);

        begin_case("power-on reset in test mode and in a trim frame");
        enter_test(2'd3);
        load_trim(4'b1010, 1'b1);
        trim_bits = trim_frame_bits(TRIM_KEY, 4'b0101, 1'b1, 1'b1);
        send_trim_bits(trim_bits, 6);
        por_pulse(3);
        for (int i = 4; i >= 0; i--) send_bit(trim_bits[i]);
        send_idle(12);
        expect_idle("after power-on reset");
        expect_trim("after power-on reset", 4'b0000, 1'b0);

        // test frames and the measuring bit
        begin_case("test frame clears the measuring bit and keeps the code");
        load_trim(4'b1100, 1'b1);
        send_frame(KEY, 2'd1, 1'b0, 1'b1);
        expect_test("test frame", 2'd1);
        expect_trim("test frame", 4'b1100, 1'b0);
        load_trim(4'b0011, 1'b1);
        expect_test("trim frame in test mode", 2'd1);
        leave_test();
        expect_trim("exit frame", 4'b0011, 1'b0);

        begin_case("wrong-key test frame keeps the measuring bit");
        load_trim(4'b0101, 1'b1);
        send_frame(4'b1011, 2'd2, 1'b0, 1'b1);
        expect_idle("wrong-key test frame");
        expect_trim("wrong-key test frame", 4'b0101, 1'b1);
        send_idle(10);

        begin_case("cut-off test frame clears the measuring bit");
        load_trim(4'b1001, 1'b1);
        send_bits(frame_bits(KEY, 2'd3, 1'b1, 1'b1), 5);
        send_idle(12);
        expect_idle("cut-off frame completed as an exit");
        expect_trim("cut-off frame completed as an exit", 4'b1001, 1'b0);

        // random frames, gaps and disturbances from a fixed seed
        begin_case("random frames");
        random_state = SEED;
        for (int item = 0; item < RANDOM_FRAMES; item++) begin
            pick = $unsigned($random(random_state)) % 100;
            gap  = $unsigned($random(random_state)) % 15;
            send_idle(gap);
            bits = $random(random_state);
            trim_bits = $random(random_state);
            if (pick < 40)
                send_frame(KEY, bits[1:0], bits[2], bits[3] | bits[4]);
            else if (pick < 50)
                send_frame(bits[8:5] == KEY ? 4'b0000 : bits[8:5], bits[1:0], bits[2], bits[3]);
            else if (pick < 58)
                send_bits(frame_bits(KEY, bits[1:0], bits[2], bits[3]), 1 + bits[7:5]);
            else if (pick < 70)
                send_trim(TRIM_KEY, trim_bits[3:0], trim_bits[4], 1'b1);
            else if (pick < 74)
                send_trim(TRIM_KEY, trim_bits[3:0], trim_bits[4], 1'b0);
            else if (pick < 78)
                send_trim(trim_bits[8:5] == TRIM_KEY || trim_bits[8:5] == KEY ? 4'b1111 : trim_bits[8:5],
                          trim_bits[3:0], trim_bits[4], 1'b1);
            else if (pick < 84)
                send_trim_bits(trim_frame_bits(TRIM_KEY, trim_bits[3:0], trim_bits[4], 1'b1),
                               1 + trim_bits[10:5] % 10);
            else if (pick < 94)
                case (bits[8:7])
                    2'd0: send_pulse(5.0 + bits[5:0] % 60, 40.0);
                    2'd1: send_pulse(135.0 + bits[5:0] % 60, 40.0);
                    default: send_pulse(60.0 + bits[5:0] % 50, 80.0);
                endcase
            else if (pick < 98)
                reset_pulse(1 + bits[1:0]);
            else
                por_pulse(1 + bits[1:0]);
        end
        leave_test();

        finish_bench("done");
    end

    // A hung bench is cut off and counted as failed by the cycle limit above.

endmodule
