// The test controller of tallrange-ldo samples TDI on rising TCLK edges and takes two kinds of
// frame, each led by a start bit that follows at least eight zeros and told apart by its key.
// A test frame enters test mode, with one SEL line and the sink clock set from its bits, or leaves
// test mode when its test-mode bit is low. A trim frame with a high stop bit loads the 4-bit offset
// code of the parallel amplifier's reference and the measuring-mode bit. EN low (rst_n) clears
// everything but the trim code, which only the power-on reset (por_n) clears.

module ldo_ctrl (
    input  logic       tclk,
    input  logic       tdi,
    input  logic       rst_n,
    input  logic       por_n,
    output logic [3:0] sel,
    output logic       sink_on,
    output logic       sink_en,
    output logic [3:0] trim,
    output logic       trim_meas
);

    localparam logic [3:0] TEST_KEY = 4'b1010;
    localparam logic [3:0] TRIM_KEY = 4'b0101;
    localparam logic [3:0] IDLE_ZEROS = 4'd8;
    localparam logic [3:0] KEY_END = 4'd8;
    localparam logic [3:0] STOP_BIT = 4'd10;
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
    //   bit          0      1 to 4     5    6      7         8          9          10
    //   test frame   start  key 1010   channel     sink-run  test mode
    //   trim frame   start  key 0101   code, -8 to 7                    measuring  stop, 1
    //
    // Keys, channel and code go MSB first, the code in two's complement. A frame with any other key
    // ends after bit 8 like a test frame.
    //
    // zero_run saturates at IDLE_ZEROS and starts at zero, so after reset TDI must idle for eight
    // cycles before a start bit counts.
    logic [3:0] zero_run;
    logic [3:0] bit_count;
    logic [6:0] payload;
    logic       start;
    logic       key_end;
    logic       trim_frame;
    logic       frame_end;
    logic       test_accept;
    logic       trim_accept;

    // payload keeps the last seven bits of a frame, which are bits 1 to 7 on bit 8 and bits 3 to 9
    // (the code and the measuring bit) on the stop bit.
    assign start       = (bit_count == 4'd0) && tdi && (zero_run == IDLE_ZEROS);
    assign key_end     = (bit_count == KEY_END);
    assign trim_frame  = key_end && (payload[6:3] == TRIM_KEY);
    assign frame_end   = (key_end && !trim_frame) || (bit_count == STOP_BIT);
    assign test_accept = key_end && (payload[6:3] == TEST_KEY);
    assign trim_accept = (bit_count == STOP_BIT) && tdi;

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
            else if (frame_end)
                bit_count <= 4'd0;
            else if (bit_count != 4'd0) begin
                bit_count <= bit_count + 4'd1;
                payload   <= {payload[5:0], tdi};
            end
        end

    // test mode and sink clock
    // The last bit (test mode) is applied on the edge that samples it. Every accepted test frame
    // restarts the sink clock with SINK_ON low. Trim frames leave both alone.
    logic       sink_run;
    logic [3:0] sink_count;

    always_ff @(posedge tclk or negedge reset_n)
        if (!reset_n) begin
            sel        <= 4'b0000;
            sink_en    <= 1'b0;
            sink_run   <= 1'b0;
            sink_on    <= 1'b0;
            sink_count <= 4'd0;
        end else if (test_accept) begin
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

    // measuring mode
    // por_n low always comes with rst_n low, so the EN reset alone clears it.
    always_ff @(posedge tclk or negedge reset_n)
        if (!reset_n)
            trim_meas <= 1'b0;
        else if (test_accept)
            trim_meas <= 1'b0;
        else if (trim_accept)
            trim_meas <= payload[0];

    // trim code
    // Cleared by the power-on reset alone, so that a code loaded once survives EN cycles. The
    // release of por_n needs no synchroniser. rst_n is low whenever por_n is, and the framer stays
    // in reset for two edges after rst_n rises, so no load can meet the release.
    always_ff @(posedge tclk or negedge por_n)
        if (!por_n)
            trim <= 4'b0000;
        else if (trim_accept)
            trim <= payload[4:1];

endmodule
