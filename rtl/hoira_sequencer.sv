module hoira_sequencer (
    input  logic        reference,
    input  logic        reset_n,
    input  logic [1:0]  mode,
    input  logic [3:0]  nint,
    input  logic [15:0] frac,
    input  logic        changed,
    input  logic        ack,
    input  logic        loss,
    input  logic        found,
    input  logic        lost,
    input  logic        search_done,
    input  logic        search_pass,
    output logic        taken,
    output logic        searching,
    output logic        tracking,
    output logic        fractional,
    output logic [3:0]  active_nint,
    output logic [15:0] active_frac,
    output logic        modulator,
    output logic        loss_ack,
    output logic        en,
    output logic        st,
    output logic        preset,
    output logic        hold,
    output logic        sel,
    output logic        win,
    output logic        lock,
    output logic        cal_fail
);

    localparam logic [1:0] FRACTIONAL = 2'b01;
    localparam logic [1:0] BYPASS     = 2'b10;

    localparam int BIAS_CYCLES    = 50;
    localparam int ACQUIRE_CYCLES = 512;

    typedef enum logic [2:0] {
        BIAS     = 3'd0,
        SEARCH   = 3'd1,
        ACQUIRE  = 3'd2,
        LOCKED   = 3'd3,
        FAILED   = 3'd4,
        SWITCH   = 3'd5,
        BYPASSED = 3'd6,
        RETURN   = 3'd7
    } state_t;

    state_t state_q, state_d;

    // ack qualification
    // After sel changes, ack is believed only once it has equalled sel at the third and fourth
    // cycles or later, because a synchronised ack can still show the old switch.
    logic       sel_seen_q;
    logic [1:0] ack_age_q;
    logic       ack_done;

    assign ack_done = ack_age_q == 2'd3 && sel == sel_seen_q;

    always_ff @(posedge reference or negedge reset_n)
        if (!reset_n) begin
            sel_seen_q <= 1'b1;
            ack_age_q  <= '0;
        end else begin
            sel_seen_q <= sel;
            if (sel != sel_seen_q)
                ack_age_q <= '0;
            else if (ack_age_q == 2'd0 || ack != sel)
                ack_age_q <= 2'd1;
            else if (ack_age_q != 2'd3)
                ack_age_q <= ack_age_q + 2'd1;
        end

    // bias wait and acquisition timers
    logic [5:0] bias_q;
    logic [8:0] acquire_q;
    logic       bias_ready, timeout;

    assign bias_ready = bias_q == 6'(BIAS_CYCLES);
    assign timeout    = acquire_q == 9'(ACQUIRE_CYCLES - 1);

    always_ff @(posedge reference or negedge reset_n)
        if (!reset_n) begin
            bias_q    <= '0;
            acquire_q <= '0;
        end else begin
            if (!en)
                bias_q <= '0;
            else if (!bias_ready)
                bias_q <= bias_q + 6'd1;
            acquire_q <= state_q == ACQUIRE ? acquire_q + 9'd1 : '0;
        end

    // next state
    logic retry_q, kept_q;
    logic ring_running;

    assign ring_running = !st;

    always_comb begin
        state_d = state_q;
        case (state_q)
            BIAS:
                if (bias_ready)
                    state_d = SEARCH;
            SEARCH:
                if (search_done && search_pass)
                    state_d = ACQUIRE;
                else if (search_done)
                    state_d = FAILED;
            ACQUIRE:
                if (found)
                    state_d = LOCKED;
                else if (timeout && retry_q)
                    state_d = FAILED;
                else if (timeout)
                    state_d = SEARCH;
            LOCKED:
                if (lost)
                    state_d = ACQUIRE;
            FAILED, BYPASSED: ;
            SWITCH:
                if (ack_done && mode == BYPASS)
                    state_d = BYPASSED;
                else if (ack_done && bias_ready)
                    state_d = SEARCH;
                else if (ack_done)
                    state_d = BIAS;
            RETURN:
                if (!loss && changed)
                    state_d = SWITCH;
                else if (!loss && kept_q)
                    state_d = ACQUIRE;
                else if (!loss)
                    state_d = SEARCH;
        endcase

        if (changed && state_q != SWITCH && state_q != RETURN)
            state_d = SWITCH;

        // fb only runs, and lor can only be cleared, with the ring running
        if (loss && ring_running && (state_q == SEARCH || state_q == ACQUIRE
                                     || state_q == LOCKED || state_q == SWITCH))
            state_d = RETURN;
    end

    assign taken     = state_q == SWITCH && state_d != SWITCH && state_d != RETURN;
    assign searching = state_q == SEARCH;
    assign tracking  = state_q == ACQUIRE || state_q == LOCKED;

    // outputs
    always_ff @(posedge reference or negedge reset_n)
        if (!reset_n) begin
            state_q     <= BIAS;
            en          <= 1'b0;
            st          <= 1'b1;
            preset      <= 1'b1;
            hold        <= 1'b1;
            sel         <= 1'b1;
            win         <= 1'b0;
            modulator   <= 1'b0;
            lock        <= 1'b0;
            cal_fail    <= 1'b0;
            loss_ack    <= 1'b0;
            retry_q     <= 1'b0;
            kept_q      <= 1'b0;
            fractional  <= 1'b0;
            active_nint <= 4'd10;
            active_frac <= '0;
        end else begin
            state_q  <= state_d;
            sel      <= state_d != LOCKED;
            lock     <= state_d == LOCKED;
            cal_fail <= state_d == FAILED;
            loss_ack <= state_d == RETURN && loss;

            case (state_d)
                BIAS: begin
                    en        <= 1'b1;
                    st        <= 1'b1;
                    preset    <= 1'b1;
                    hold      <= 1'b1;
                    modulator <= 1'b0;
                    win       <= 1'b0;
                end
                SEARCH: begin
                    st        <= 1'b0;
                    preset    <= 1'b1;
                    hold      <= 1'b1;
                    modulator <= 1'b0;
                    win       <= 1'b0;
                end
                ACQUIRE, LOCKED: begin
                    st        <= 1'b0;
                    preset    <= 1'b0;
                    hold      <= 1'b0;
                    modulator <= fractional;
                    win       <= fractional;
                end
                // the ring stops only once the outputs are on bypass
                FAILED, BYPASSED: begin
                    preset    <= 1'b1;
                    hold      <= 1'b1;
                    modulator <= 1'b0;
                    win       <= 1'b0;
                    if (ack_done) begin
                        st <= 1'b1;
                        if (state_d == BYPASSED)
                            en <= 1'b0;
                    end
                end
                RETURN:
                    hold <= 1'b1;
                SWITCH: ;
            endcase

            if (taken) begin
                fractional  <= mode == FRACTIONAL;
                active_nint <= nint;
                active_frac <= frac;
            end

            if (state_d == ACQUIRE)
                kept_q <= 1'b1;
            else if (state_d == SEARCH || taken)
                kept_q <= 1'b0;

            if (state_d == LOCKED || taken)
                retry_q <= 1'b0;
            else if (state_q == ACQUIRE && state_d == SEARCH)
                retry_q <= 1'b1;
        end

endmodule
