(* blackbox *)
module lumba_macro (
`ifdef USE_POWER_PINS
    inout  VDDA,
    inout  VDDD,
    inout  VSSA,
`endif
    input  VIN,
    output VOUT,
    input  PD,
    input  LP,
    input  CLK,
    input  RST_N,
    output READY
);
endmodule
