module letra_trim_search_cosim (
    input  logic [21:0] inputs,
    output logic [18:0] status
);
  assign status = inputs[21:3
endmodule
