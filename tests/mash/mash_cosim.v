// mash_cosim: hoira_mash with one input vector and one output vector, for ngspice's d_cosim
// (vlnggen reorders separate ports; one vector each keeps the order fixed, MSB first). Plain
// Verilog with a .v name, since vlnggen names its library after the first .v file it is given.
//   din  = {fb, rst_n, en, nint[3:0], frac[15:0]}   23 bits: d_cosim input 0 is din[22] = fb
//   dout = p[3:0]                                     d_cosim output 0 is p[3]
module mash_cosim (
    input  wire [22:0] din,
    output wire [3:0]  dout
);
    hoira_mash mash (
        .fb    (din[22]),
        .rst_n (din[21]),
        .en    (din[20]),
        .nint  (din[19:16]),
        .frac  (din[15:0]),
        .p     (dout)
    );
endmodule
