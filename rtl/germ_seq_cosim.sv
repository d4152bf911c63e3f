`timescale 1ps/1ps

// ngspice's d_cosim takes one input vector and one output vector, and finds only net ports
module germ_seq_cosim (
    input  wire [6:0] pins,
    output wire [5:0] drive
);

    germ_seq sequencer (
        .tck  (pins[6]),
        .tdi  (pins[5]),
        .en   (pins[4]),
        .g    (pins[3:0]),
        .code (drive[3:0]),
        .sel  (drive[5:4])
    );

endmodule
