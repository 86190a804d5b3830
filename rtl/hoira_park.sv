module hoira_park (
    input  logic fb,
    input  logic reset_n,
    input  logic lock,
    input  logic dn,
    output logic park
);

    logic locked;

    hoira_sync lock_sync (
        .clock (fb), .reset_n (reset_n), .d (lock), .q (locked)
    );

    // dn is sampled on fb's rise, ahead of the detector's own dn rise that the same edge starts,
    // so the flop sees whether the last fb edge has been answered by a reference edge. In lock
    // that dn pulse ends within a few ns, so a dn still high here means a missing reference edge.
    always_ff @(posedge fb or negedge reset_n)
        if (!reset_n)
            park <= 1'b0;
        else
            park <= locked && dn;

endmodule
