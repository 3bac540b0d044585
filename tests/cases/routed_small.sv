module plumwell_sequencer (
    input  logic       CLK,
    input  logic [1:0] A,
    output logic [1:0] Q
);
endmodule
