// one vector each way, because vlnggen reorders separate ports, and a .v name, because vlnggen
// names its library after the first .v file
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
