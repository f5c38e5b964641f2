// Gate netlist with a syntax error, for the reset bench's own tests
module ldo_ctrl (input tclk, output sel
  sky130_fd_sc_hd__inv_1 g0 (.A(tclk) .Y(sel));
endmodule
