module hoira_lor (
    input  logic       fb,
    input  logic       reset_n,
    input  logic [1:0] reference_count,
    input  logic       sel,
    input  logic       ack,
    input  logic       loss_ack,
    output logic       lor
);

    logic sel_sync, ack_sync, loss_ack_sync;

    hoira_sync #(.WIDTH(3), .RESET_VALUE(3'b110), .FALLING(1'b1)) handshake_sync (
        .clock   (fb),
        .reset_n (reset_n),
        .d       ({sel, ack, loss_ack}),
        .q       ({sel_sync, ack_sync, loss_ack_sync})
    );

    // armed until the outputs are wholly on bypass
    logic armed;

    assign armed = !((sel_sync || lor) && ack_sync);

    // The sample is taken by one flop and compared a whole fb period later, which resolves it.
    // A second synchroniser stage would cost the loss budget a period.
    logic [1:0] sample_q, last_q;
    logic       same_q, same;

    assign same = sample_q == last_q;

    always_ff @(negedge fb or negedge reset_n)
        if (!reset_n) begin
            sample_q <= '0;
            last_q   <= '0;
            same_q   <= 1'b0;
            lor      <= 1'b0;
        end else begin
            sample_q <= reference_count;
            last_q   <= sample_q;
            same_q   <= armed && same;
            if (loss_ack_sync)
                lor <= 1'b0;
            else if (armed && same_q && same)
                lor <= 1'b1;
        end

endmodule
