// The test controller of tallrange-ldo samples TDI on rising TCLK edges and takes a nine-bit frame
// (start bit, key, channel, sink-run, test mode) whose start bit follows at least eight zeros.
// A frame with the right key enters test mode, with one SEL line and the sink clock set from its
// bits, or leaves test mode when its test-mode bit is low. EN low (rst_n) clears everything at once,
// and the release is synchronised to TCLK.

module ldo_ctrl (
    input  logic       tclk,
    input  logic       tdi,
    input  logic       rst_n,
    output logic [3:0] sel,
    output logic       sink_on,
    output logic       sink_en
);

    localparam logic [3:0] KEY = 4'b1010;
    localparam logic [3:0] IDLE_ZEROS = 4'd8;
    localparam logic [3:0] LAST_BIT = 4'd8;
    localparam logic [3:0] SINK_COUNT_MAX = 4'd15;

    // reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge tclk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // framing
    // Wire order, one bit per rising TCLK edge:
    //
    //   bit    0       1 to 4               5 to 6             7          8
    //          start   key 1010, MSB first  channel, MSB first sink-run   test mode
    //
    // zero_run saturates at IDLE_ZEROS and starts at zero, so after reset TDI must idle for eight
    // cycles before a start bit counts.
    logic [3:0] zero_run;
    logic [3:0] bit_count;
    logic [6:0] payload;
    logic       start;
    logic       last;
    logic       accept;

    assign start  = (bit_count == 4'd0) && tdi && (zero_run == IDLE_ZEROS);
    assign last   = (bit_count == LAST_BIT);
    assign accept = last && (payload[6:3] == KEY);

    always_ff @(posedge tclk or negedge reset_n)
        if (!reset_n) begin
            zero_run  <= 4'd0;
            bit_count <= 4'd0;
            payload   <= 7'd0;
        end else begin
            if (tdi)
                zero_run <= 4'd0;
            else if (zero_run != IDLE_ZEROS)
                zero_run <= zero_run + 4'd1;

            if (start)
                bit_count <= 4'd1;
            else if (last)
                bit_count <= 4'd0;
            else if (bit_count != 4'd0) begin
                bit_count <= bit_count + 4'd1;
                payload   <= {payload[5:0], tdi};
            end
        end

    // test mode and sink clock
    // The last bit (test mode) is applied on the edge that samples it. Every accepted frame restarts
    // the sink clock with SINK_ON low.
    logic       sink_run;
    logic [3:0] sink_count;

    always_ff @(posedge tclk or negedge reset_n)
        if (!reset_n) begin
            sel        <= 4'b0000;
            sink_en    <= 1'b0;
            sink_run   <= 1'b0;
            sink_on    <= 1'b0;
            sink_count <= 4'd0;
        end else if (accept) begin
            sel        <= tdi ? (4'b0001 << payload[2:1]) : 4'b0000;
            sink_en    <= tdi;
            sink_run   <= tdi && payload[0];
            sink_on    <= 1'b0;
            sink_count <= 4'd0;
        end else if (sink_run) begin
            sink_count <= sink_count + 4'd1;
            if (sink_count == SINK_COUNT_MAX)
                sink_on <= !sink_on;
        end

endmodule
