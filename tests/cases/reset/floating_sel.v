// Stand-in for ldo_ctrl in the reset bench's own tests: the four SEL lines floating after reset, the other outputs low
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

    assign sel = cleared ? 4'bzzzz : 4'bxxxx;
    assign sink_on = cleared ? 1'b0 : 1'bx;
    assign sink_en = cleared ? 1'b0 : 1'bx;
    assign trim = cleared ? 4'b0000 : 4'bxxxx;
    assign trim_meas = cleared ? 1'b0 : 1'bx;
endmodule
