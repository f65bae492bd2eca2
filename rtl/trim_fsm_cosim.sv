//------------------------------------------------------------------------------
// trim_fsm_cosim.sv  Trim logic with one input and one output vector
//------------------------------------------------------------------------------

// din = {comp, n_inj[2:0], start, rst_n, clk}, dout = {done, busy, trim[4:0], tp}; d_cosim lists each MSB first.
// Bench use only: ngspice's d_cosim runs it through cosim/trim_fsm_shim.cpp.
module trim_fsm_cosim (
  input  logic [6:0] din,
  output logic [7:0] dout
);

  trim_fsm fsm (
    .clk   (din[0]),
    .rst_n (din[1]),
    .start (din[2]),
    .n_inj (din[5:3]),
    .comp  (din[6]),
    .tp    (dout[0]),
    .trim  (dout[5:1]),
    .busy  (dout[6]),
    .done  (dout[7])
  );

endmodule
