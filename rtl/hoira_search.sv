module hoira_search (
    input  logic       reference,
    input  logic       reset_n,
    input  logic       run,
    input  logic       fractional,
    input  logic [3:0] nint,
    input  logic [5:0] fraction,     // frac[15:10]
    input  logic [7:0] edges,        // fb edge count, Gray code, synchronised
    output logic [5:0] band,
    output logic       done,
    output logic       pass
);

    localparam int TRIAL_WINDOW = 32;
    localparam int FINAL_WINDOW = 64;
    localparam int FIRST_SETTLE = 8;     // ring start after st falls, and the fb reset release
    localparam int SETTLE       = 2;     // synchroniser latency, the bank settles in ns
    localparam int TOLERANCE    = 4;     // counts of FINAL_WINDOW

    typedef enum logic [1:0] {IDLE, SETTLE_WAIT, COUNT, FINISHED} phase_t;

    phase_t      phase_q;
    logic [5:0]  timer_q;
    logic [2:0]  bit_q;
    logic        final_q;
    logic [2:0]  todo_q;          // codes left to count: [0] kept, [1] slower, [2] faster
    logic [5:0]  kept_q;
    logic [5:0]  best_q;
    logic [11:0] best_error_q;
    logic [7:0]  start_q;

    // edge count over the window
    logic [7:0] binary, count;

    always_comb
        for (int i = 0; i < 8; i++)
            binary[i] = ^(edges >> i);

    assign count = binary - start_q;

    // m count against W m + (W frac >> 16), m = nint if fractional, else 1
    logic [3:0]  scale;
    logic [10:0] target;
    logic [11:0] product;
    logic        above, below;
    logic [11:0] error;
    logic [5:0]  limit;

    assign scale   = fractional ? nint : 4'd1;
    assign target  = final_q ? {1'b0, scale, 6'd0} + {5'd0, fractional ? fraction : 6'd0}
                             : {2'b0, scale, 5'd0} + {6'd0, fractional ? fraction[5:1] : 5'd0};
    assign product = scale * count;
    assign above   = product > {1'b0, target};
    assign below   = product < {1'b0, target};
    assign error   = above ? product - {1'b0, target} : {1'b0, target} - product;
    assign limit   = 6'(TOLERANCE) * {2'b0, scale};

    // successive approximation, then the kept code and its neighbours
    logic [5:0]  decided;
    logic [2:0]  todo;
    logic        nearer;
    logic [5:0]  best;
    logic [11:0] best_error;

    // A count equal to the target keeps the bit. The kept code can then be one band slow but
    // never fast, so its neighbours include both bands around the target.
    assign decided    = below ? band & ~(6'd1 << bit_q) : band;
    assign todo       = todo_q & ~{band == kept_q - 6'd1, band == kept_q + 6'd1, band == kept_q};
    assign nearer     = error < best_error_q;
    assign best       = nearer ? band : best_q;
    assign best_error = nearer ? error : best_error_q;

    always_ff @(posedge reference or negedge reset_n)
        if (!reset_n) begin
            phase_q      <= IDLE;
            timer_q      <= '0;
            bit_q        <= '0;
            final_q      <= 1'b0;
            todo_q       <= '0;
            kept_q       <= '0;
            best_q       <= '0;
            best_error_q <= '0;
            start_q      <= '0;
            band         <= 6'd32;
            pass         <= 1'b0;
        end else if (!run)
            phase_q <= IDLE;
        else
            case (phase_q)
                IDLE: begin
                    band    <= 6'd32;
                    bit_q   <= 3'd5;
                    final_q <= 1'b0;
                    pass    <= 1'b0;
                    timer_q <= 6'(FIRST_SETTLE - 1);
                    phase_q <= SETTLE_WAIT;
                end

                SETTLE_WAIT:
                    if (timer_q != 0)
                        timer_q <= timer_q - 6'd1;
                    else begin
                        start_q <= binary;
                        timer_q <= final_q ? 6'(FINAL_WINDOW - 1) : 6'(TRIAL_WINDOW - 1);
                        phase_q <= COUNT;
                    end

                COUNT:
                    if (timer_q != 0)
                        timer_q <= timer_q - 6'd1;
                    else if (!final_q) begin
                        if (bit_q != 0) begin
                            band    <= decided | (6'd1 << (bit_q - 3'd1));
                            bit_q   <= bit_q - 3'd1;
                            timer_q <= 6'(SETTLE - 1);
                            phase_q <= SETTLE_WAIT;
                        end else begin
                            // the last trial's window runs on to FINAL_WINDOW, since its code
                            // is the kept code (bit kept) or its slower neighbour (bit cleared)
                            kept_q       <= decided;
                            todo_q       <= {decided != 6'd0, decided != 6'd63, 1'b1};
                            final_q      <= 1'b1;
                            best_error_q <= '1;
                            timer_q      <= 6'(FINAL_WINDOW - TRIAL_WINDOW - 1);
                        end
                    end else begin
                        best_q       <= best;
                        best_error_q <= best_error;
                        todo_q       <= todo;
                        timer_q      <= 6'(SETTLE - 1);
                        phase_q      <= SETTLE_WAIT;
                        if (todo[0])
                            band <= kept_q;
                        else if (todo[1])
                            band <= kept_q + 6'd1;
                        else if (todo[2])
                            band <= kept_q - 6'd1;
                        else begin
                            band    <= best;
                            pass    <= best_error <= {6'd0, limit};
                            phase_q <= FINISHED;
                        end
                    end

                FINISHED: ;
            endcase

    assign done = phase_q == FINISHED;

endmodule
