// Sequencer ports for d_cosim
`timescale 1ns/10ps

// Fix the port order, inputs first, because d_cosim takes the top module's ports in declaration order.
module eurus_seq_cosim (
    input  CLK,
    input  RST_N,
    input  PD,
    input  FOL,
    output EN,
    output MODE,
    output READY
);

    eurus_seq sequencer (.CLK(CLK), .RST_N(RST_N), .PD(PD), .FOL(FOL), .EN(EN), .MODE(MODE), .READY(READY));

endmodule
