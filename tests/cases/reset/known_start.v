// Stand-in for ldo_ctrl in the reset bench's own tests: outputs low from the start, so the bench's unknown start is not met
module ldo_ctrl (
    input        tclk,
    input        tdi,
    input        rst_n,
    input        por_n,
    output [3:0] sel,
    output       sink_on,
    output       sink_en,
    output [3:0] trim,
    output       trim_meas
);
    // unknown until the first reset, like the registers of the gate netlist
    reg cleared = 1'b0;
    always @(negedge rst_n) cleared = 1'b1;

    assign sel = 4'b0000;
    assign sink_on = 1'b0;
    assign sink_en = 1'b0;
    assign trim = 4'b0000;
    assign trim_meas = 1'b0;
endmodule
