// Reset bench of the controller's gate netlist with the kit's cell models
`timescale 1ns / 1ps

module tb_ldo_ctrl_reset;

    localparam real PERIOD = 250.0;
    localparam logic [3:0] KEY = 4'b1010;
    localparam logic [3:0] TRIM_KEY = 4'b0101;
    localparam logic [1:0] CHANNEL = 2'd2;
    localparam logic [3:0] CODE = 4'b1011;
    localparam int REPORT_LIMIT = 20;

    logic       tclk = 1'b0;
    logic       tdi = 1'b0;
    logic       rst_n = 1'b1;
    logic       por_n = 1'b1;
    wire  [3:0] sel;
    wire        sink_on;
    wire        sink_en;
    wire  [3:0] trim;
    wire        trim_meas;
    wire [10:0] outputs = {sel, sink_on, sink_en, trim, trim_meas};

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

    always #(PERIOD / 2.0) tclk = !tclk;

    // unknown outputs
    // From just after rst_n falls, every output bit that is X or Z at a falling TCLK edge counts
    // once, and so does every change that leaves an output unknown between those samples.
    logic  checking = 1'b0;
    int    unknown = 0;
    int    samples = 0;
    int    wrong = 0;
    int    bit_index;
    string phase = "start";

    task automatic note_unknown(input string how);
        unknown++;
        if (unknown <= REPORT_LIMIT)
            $display({"unknown output %s at %0t in %s: sel %b sink_on %b sink_en %b trim %b ",
                      "trim_meas %b"}, how, $time, phase, sel, sink_on, sink_en, trim, trim_meas);
    endtask

    always @(outputs)
        if (checking && $isunknown(outputs)) note_unknown("after a change");

    always @(negedge tclk)
        if (checking) begin
            samples++;
            for (bit_index = 0; bit_index < 11; bit_index++)
                if ($isunknown(outputs[bit_index])) note_unknown("at a sample");
        end

    task automatic expect_outputs(input string what, input logic [3:0] expected_sel,
                                  input logic expected_on, input logic expected_en);
        if ({sel, sink_on, sink_en} !== {expected_sel, expected_on, expected_en}) begin
            wrong++;
            $display("wrong outputs %s at %0t: sel %b sink_on %b sink_en %b, expected %b %b %b", what,
                     $time, sel, sink_on, sink_en, expected_sel, expected_on, expected_en);
        end
    endtask

    task automatic expect_trim(input string what, input logic [3:0] expected_trim,
                               input logic expected_meas);
        if ({trim, trim_meas} !== {expected_trim, expected_meas}) begin
            wrong++;
            $display("wrong trim %s at %0t: trim %b trim_meas %b, expected %b %b", what, $time, trim,
                     trim_meas, expected_trim, expected_meas);
        end
    endtask

    // stimulus
    // TDI changes on the falling edge, half a period ahead of the rising edge that samples it.
    task automatic send_bit(input logic value);
        @(negedge tclk);
        tdi = value;
    endtask

    task automatic send_idle(input int count);
        repeat (count) send_bit(1'b0);
    endtask

    task automatic send_frame(input logic [1:0] channel, input logic run, input logic test);
        logic [8:0] bits;
        bits = {1'b1, KEY, channel, run, test};
        for (int i = 8; i >= 0; i--) send_bit(bits[i]);
    endtask

    task automatic send_trim(input logic [3:0] code, input logic meas);
        logic [10:0] bits;
        bits = {1'b1, TRIM_KEY, code, meas, 1'b1};
        for (int i = 10; i >= 0; i--) send_bit(bits[i]);
    endtask

    // The good frame's last bit is taken on the rising edge after send_frame returns. Its outputs
    // are checked at the falling edge after that, and SINK_ON toggles every 16 rising edges.
    task automatic wait_edges(input int count);
        repeat (count) @(negedge tclk);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Nothing has been clocked yet, so every register and output must still be unknown.
        #(PERIOD / 4.0);
        if (outputs !== 11'bxxxxxxxxxxx) begin
            $display("reset bench: outputs %b before the first edge, the start state is not unknown",
                     outputs);
            $finish(0);
        end

        // two edges with EN high and the registers unknown
        phase = "clocked before reset";
        wait_edges(2);

        // EN and the power-on reset low between edges, held over four rising edges
        phase = "reset";
        #(PERIOD / 5.0);
        rst_n = 1'b0;
        por_n = 1'b0;
        #(PERIOD / 10.0) checking = 1'b1;
        expect_outputs("in reset", 4'b0000, 1'b0, 1'b0);
        expect_trim("in reset", 4'b0000, 1'b0);
        repeat (4) @(posedge tclk);
        expect_outputs("before release", 4'b0000, 1'b0, 1'b0);
        expect_trim("before release", 4'b0000, 1'b0);

        // release a third of a period after a rising edge, the power-on reset first
        phase = "release";
        #(PERIOD / 3.0) por_n = 1'b1;
        #(PERIOD / 10.0) rst_n = 1'b1;
        send_idle(12);
        expect_outputs("after release", 4'b0000, 1'b0, 1'b0);
        expect_trim("after release", 4'b0000, 1'b0);

        phase = "good frame";
        send_frame(CHANNEL, 1'b1, 1'b1);
        wait_edges(1);
        expect_outputs("after the good frame", 4'b0001 << CHANNEL, 1'b0, 1'b1);
        wait_edges(16);
        expect_outputs("first sink step", 4'b0001 << CHANNEL, 1'b1, 1'b1);
        wait_edges(16);
        expect_outputs("second sink step", 4'b0001 << CHANNEL, 1'b0, 1'b1);

        phase = "exit frame";
        send_idle(10);
        send_frame(2'd0, 1'b0, 1'b0);
        wait_edges(1);
        expect_outputs("after the exit frame", 4'b0000, 1'b0, 1'b0);
        send_idle(20);
        expect_outputs("idle after the exit frame", 4'b0000, 1'b0, 1'b0);
        expect_trim("idle after the exit frame", 4'b0000, 1'b0);

        phase = "trim frame";
        send_trim(CODE, 1'b1);
        wait_edges(1);
        expect_trim("after the trim frame", CODE, 1'b1);
        expect_outputs("after the trim frame", 4'b0000, 1'b0, 1'b0);

        // EN alone low keeps the code and clears the measuring bit
        phase = "EN reset";
        send_idle(10);
        #(PERIOD / 5.0) rst_n = 1'b0;
        #(PERIOD / 10.0) expect_trim("in the EN reset", CODE, 1'b0);
        repeat (3) @(posedge tclk);
        #(PERIOD / 3.0) rst_n = 1'b1;
        send_idle(12);
        expect_trim("after the EN reset", CODE, 1'b0);

        phase = "power-on reset";
        #(PERIOD / 5.0);
        rst_n = 1'b0;
        por_n = 1'b0;
        #(PERIOD / 10.0) expect_trim("in the power-on reset", 4'b0000, 1'b0);
        repeat (3) @(posedge tclk);
        #(PERIOD / 3.0) por_n = 1'b1;
        #(PERIOD / 10.0) rst_n = 1'b1;
        send_idle(12);
        expect_trim("after the power-on reset", 4'b0000, 1'b0);
        expect_outputs("after the power-on reset", 4'b0000, 1'b0, 1'b0);

        // away from the last sample, so that it is complete
        #(PERIOD / 4.0);

        $display("reset bench: %0d samples, %0d unknown, %0d wrong outputs", samples, unknown, wrong);
        $display("wrong_outputs = %0d", wrong);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

    // A hang ends without the closing line, which the script counts as a failure.
    initial begin
        #(PERIOD * 400.0);
        $display("reset bench: time limit reached in %s", phase);
        $finish(0);
    end

endmodule
