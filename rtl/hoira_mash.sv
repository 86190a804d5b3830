module hoira_mash (
    input  logic        fb,
    input  logic        rst_n,
    input  logic        en,
    input  logic [3:0]  nint,
    input  logic [15:0] frac,
    output logic [3:0]  p
);

    localparam logic [22:0] LFSR_SEED = 23'h5A5A5A;

    typedef struct packed {
        logic [15:0]       e1, e2, e3;   // residues
        logic [1:0]        c1, c2, c3;   // carries, [0] one cycle ago, [1] two
        logic [22:0]       lfsr;         // x^23 + x^18 + 1
        logic              d;
        logic signed [3:0] y;
    } state_t;

    localparam state_t CLEAR = {48'd0, 6'd0, LFSR_SEED, 1'b0, 4'sd0};

    state_t state_q;

    // The dither enters as d[n] - d[n-1], so its sum telescopes and the mean of N stays exact.
    // It is off at frac = 0, where the difference could take the first accumulator below zero.
    logic d;
    assign d = state_q.lfsr[0] & (frac != 16'd0);

    // frac >= 1 whenever d is on, so the 17-bit sum never wraps and bit 16 is the carry
    logic [16:0] s1;
    assign s1 = {1'b0, state_q.e1} + {1'b0, frac} + {16'd0, d} - {16'd0, state_q.d};

    // second and third stages on the registered residues
    logic [16:0] s2, s3;
    assign s2 = {1'b0, state_q.e2} + {1'b0, state_q.e1};
    assign s3 = {1'b0, state_q.e3} + {1'b0, state_q.e2};

    logic c1, c2, c3;
    assign c1 = s1[16];
    assign c2 = s2[16];
    assign c3 = s3[16];

    // y = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2], -3 .. +4
    logic signed [3:0] y;
    assign y = $signed({3'b000, state_q.c1[1]})
             + $signed({3'b000, state_q.c2[0]}) - $signed({3'b000, state_q.c2[1]})
             + $signed({3'b000, c3})
             - $signed({2'b00, state_q.c3[0], 1'b0})
             + $signed({3'b000, state_q.c3[1]});

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n)
            state_q <= CLEAR;
        else if (!en)
            state_q <= CLEAR;
        else begin
            state_q.e1   <= s1[15:0];
            state_q.e2   <= s2[15:0];
            state_q.e3   <= s3[15:0];
            state_q.c1   <= {state_q.c1[0], c1};
            state_q.c2   <= {state_q.c2[0], c2};
            state_q.c3   <= {state_q.c3[0], c3};
            state_q.lfsr <= {state_q.lfsr[21:0], state_q.lfsr[22] ^ state_q.lfsr[17]};
            state_q.d    <= d;
            state_q.y    <= y;
        end

    // 4-bit sum, 5 .. 15 for nint 8 .. 11
    assign p = nint + state_q.y;

endmodule
