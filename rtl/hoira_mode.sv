module hoira_mode (
    input  logic        reference,
    input  logic        reset_n,
    input  logic        cfg_wr,
    input  logic [1:0]  cfg_mode,
    input  logic [3:0]  cfg_nint,
    input  logic [15:0] cfg_frac,
    input  logic        taken,
    output logic [1:0]  mode,
    output logic [3:0]  nint,
    output logic [15:0] frac,
    output logic        changed,
    output logic        error
);

    localparam logic [1:0] INTEGER    = 2'b00;
    localparam logic [1:0] FRACTIONAL = 2'b01;
    localparam logic [1:0] BYPASS     = 2'b10;

    logic        toggle;
    logic [1:0]  write_mode;
    logic [3:0]  write_nint;
    logic [15:0] write_frac;

    hoira_sync #(.WIDTH(23)) input_sync (
        .clock   (reference),
        .reset_n (reset_n),
        .d       ({cfg_wr, cfg_mode, cfg_nint, cfg_frac}),
        .q       ({toggle, write_mode, write_nint, write_frac})
    );

    // write strobe
    // The data pass their own synchronisers, so they are taken one cycle after the toggle is
    // seen. A toggle resolved a cycle early still finds them settled, and a late one still held.
    logic       toggle_seen_q;
    logic [1:0] ready_q;
    logic       pending_q;
    logic       take_q;
    logic       request;

    assign request = (toggle != toggle_seen_q) || (pending_q && ready_q[1]);

    always_ff @(posedge reference or negedge reset_n)
        if (!reset_n) begin
            toggle_seen_q <= 1'b0;
            ready_q       <= '0;
            pending_q     <= 1'b1;     // cfg inputs at reset release are the first write
            take_q        <= 1'b0;
        end else begin
            toggle_seen_q <= toggle;
            ready_q       <= {ready_q[0], 1'b1};
            take_q        <= request;
            if (request)
                pending_q <= 1'b0;
        end

    // range check
    logic in_range, valid;

    always_comb
        case (write_mode)
            INTEGER:    in_range = write_nint >= 4'd8 && write_nint <= 4'd11;
            FRACTIONAL: in_range = (write_nint >= 4'd8 && write_nint <= 4'd10)
                                || (write_nint == 4'd11 && write_frac == 16'd0);
            BYPASS:     in_range = 1'b1;
            default:    in_range = 1'b0;
        endcase

    assign valid = take_q && in_range;

    // register
    always_ff @(posedge reference or negedge reset_n)
        if (!reset_n) begin
            mode    <= INTEGER;
            nint    <= 4'd10;
            frac    <= '0;
            changed <= 1'b0;
            error   <= 1'b0;
        end else begin
            if (valid) begin
                mode <= write_mode;
                if (write_mode != BYPASS) begin
                    nint <= write_nint;
                    frac <= write_frac;
                end
            end
            if (take_q)
                error <= !in_range;
            if (valid)
                changed <= 1'b1;
            else if (taken)
                changed <= 1'b0;
        end

endmodule
