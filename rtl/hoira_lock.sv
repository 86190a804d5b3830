module hoira_lock (
    input  logic reference,
    input  logic reset_n,
    input  logic run,
    input  logic pe,
    output logic found,
    output logic lost
);

    localparam int CLEAN_CYCLES = 32;
    localparam int ERROR_LIMIT  = 4;    // pe high in any 16 cycles

    logic [5:0]  clean_q;
    logic [15:0] history_q;
    logic [4:0]  errors;

    always_comb begin
        errors = '0;
        for (int i = 0; i < 16; i++)
            errors += 5'(history_q[i]);
    end

    assign found = clean_q == 6'(CLEAN_CYCLES);
    assign lost  = errors >= 5'(ERROR_LIMIT);

    always_ff @(posedge reference or negedge reset_n)
        if (!reset_n) begin
            clean_q   <= '0;
            history_q <= '0;
        end else begin
            history_q <= run ? {history_q[14:0], pe} : '0;
            if (!run || pe)
                clean_q <= '0;
            else if (!found)
                clean_q <= clean_q + 6'd1;
        end

endmodule
