//------------------------------------------------------------------------------
// trim_fsm_cosim.sv  Trim logic with one input and one output vector
//------------------------------------------------------------------------------

// din = {park, comp, n_inj[2:0], start, rst_n, clk}, dout = {done, busy, trim[4:0], tp}; d_cosim lists each MSB first
// park zeroes every output. ngspice's Verilator shim keeps the outputs it last
// sent across a reset and sends only changes, so a bench that runs again after
// a reset raises park at the end of each run; the next run then starts from
// outputs that agree with its freshly zeroed digital nodes.
module trim_fsm_cosim (
  input  logic [7:0] din,
  output logic [7:0] dout
);

  logic [7:0] fsm_out;

  trim_fsm fsm (
    .clk   (din[0]),
    .rst_n (din[1]),
    .start (din[2]),
    .n_inj (din[5:3]),
    .comp  (din[6]),
    .tp    (fsm_out[0]),
    .trim  (fsm_out[5:1]),
    .busy  (fsm_out[6]),
    .done  (fsm_out[7])
  );

  assign dout = din[7] ? 8'b0 : fsm_out;

endmodule
