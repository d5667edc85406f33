// ============================================================================
// dwa_cosim.sv  --  one-vector wrapper of dwa for ngspice d_cosim
// ============================================================================

// vlnggen orders the ports of the top module itself, so the bench sees one
// input and one output vector. d_cosim lists vector bits MSB first:
//   inputs  [pd clk clk_flash therm6 .. therm0]  din[9:0]
//   outputs [dout2 dout1 dout0 sel6 .. sel0] dout[9:0]

module dwa_cosim (
    input  logic [9:0] din,
    output logic [9:0] dout
);

    dwa logic_core (
        .clk       (din[8]),
        .clk_flash (din[7]),
        .pd        (din[9]),
        .therm     (din[6:0]),
        .sel       (dout[6:0]),
        .dout      (dout[9:7])
    );

endmodule
