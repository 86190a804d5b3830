// hoira_mash: third-order MASH 1-1-1 delta-sigma modulator for Hoira's fractional-N divider.
//
// Clocked by the divider output fb (rising edge). Each cycle it sets the ratio of the next
// division, p = nint + y, so that the mean of p over time is N = nint + frac / 2^16 exactly.
//
// Three first-order accumulators of M = 2^16 in cascade; stage k+1 takes the registered residue
// e_k of stage k (pipelined, one 16-bit adder per stage), and the carries c_k are recombined so
// that the residues of stages 1 and 2 cancel:
//
//     M c1 = x + d (1 - z^-1)        - (1 - z^-1) e1      x = frac, d = LSB dither
//     M c2 =        z^-1 e1          - (1 - z^-1) e2
//     M c3 =        z^-1 e2          - (1 - z^-1) e3
//
//     y    = z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3
//     M y  = z^-2 x  + z^-2 (1 - z^-1) d  - (1 - z^-1)^3 e3
//
// so the quantisation noise e3 / M is shaped by (1 - z^-1)^3 and the dither by (1 - z^-1);
// both have zero mean, and the mean of y is x / M exactly. In the time domain
//
//     y[n] = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2],   c_k in {0, 1}
//
// which spans -3 .. +4; with nint = 8 .. 11 the divider sees p = 5 .. 15.
//
// Dither: without it, the modulator's short limit cycles at simple fractions give tones near the
// 2 MHz loop bandwidth (tests/mash/spurs.py, behind a 2 MHz low-pass: 1/8 and 1/16 -27 dBc at
// 6.25 and 3.1 MHz, 64/65536 -43 dBc); with it no bin stands above the noise floor (about
// -59 dBc a bin). A pseudo-random bit d[n] from a 23-bit LFSR is added to the
// first accumulator's LSB as d[n] - d[n-1] (first-order shaped: its sum telescopes, so the
// mean of N stays exact). It is off when frac = 0, where there is nothing to dither and where
// d[n] - d[n-1] = -1 could take the first accumulator below zero.
//
// en = 0 (integer mode): the accumulators, carries and dither hold at their reset state and
// y = 0, so p = nint. en, nint and frac are static while the loop runs (the parent synchronises
// en to fb and changes nint or frac only with the outputs on bypass).
//
// p = nint + y, with y a register, so p changes right after fb's rising edge (the divider
// samples p at least 3 input periods later) and p = nint during and right after reset.

module hoira_mash (
    input  logic        fb,      // divider output: the modulator's clock
    input  logic        rst_n,   // asynchronous reset, active low
    input  logic        en,      // 1: fractional mode; 0: y = 0 and the state holds at reset
    input  logic [3:0]  nint,    // integer part of N, 8 .. 11
    input  logic [15:0] frac,    // fractional part of N, in units of 2^-16
    output logic [3:0]  p        // ratio for the divider: nint + y, 5 .. 15
);

    localparam logic [22:0] LFSR_SEED = 23'h5A5A5A;   // any non-zero state

    // state
    typedef struct packed {
        logic [15:0]       e1, e2, e3;   // residues of the three accumulators, e_k / M in [0, 1)
        logic [1:0]        c1, c2, c3;   // carry history, [0] c_k[n-1] and [1] c_k[n-2]
        logic [22:0]       lfsr;         // dither source, x^23 + x^18 + 1 (maximal length)
        logic              d;            // d[n-1]
        logic signed [3:0] y;            // modulator output, -3 .. +4
    } state_t;

    localparam state_t CLEAR = {48'd0, 6'd0, LFSR_SEED, 1'b0, 4'sd0};

    state_t state_q;

    // dither bit d[n], only where there is a fraction to dither
    logic d;
    assign d = state_q.lfsr[0] & (frac != 16'd0);

    // Stage 1: s1 = e1 + x + d[n] - d[n-1]. With frac >= 1 whenever d is on, s1 lies in
    // [0, 2M - 1], so the 17-bit sum is exact and its top bit is the carry c1 in {0, 1}.
    logic [16:0] s1;
    assign s1 = {1'b0, state_q.e1} + {1'b0, frac} + {16'd0, d} - {16'd0, state_q.d};

    // stages 2 and 3 on the previous stage's registered residue
    logic [16:0] s2, s3;
    assign s2 = {1'b0, state_q.e2} + {1'b0, state_q.e1};
    assign s3 = {1'b0, state_q.e3} + {1'b0, state_q.e2};

    logic c1, c2, c3;
    assign c1 = s1[16];
    assign c2 = s2[16];
    assign c3 = s3[16];

    // error cancellation
    logic signed [3:0] y;
    assign y = $signed({3'b000, state_q.c1[1]})                                 //  c1[n-2]
             + $signed({3'b000, state_q.c2[0]}) - $signed({3'b000, state_q.c2[1]})  // +c2[n-1] - c2[n-2]
             + $signed({3'b000, c3})                                            // +c3[n]
             - $signed({2'b00, state_q.c3[0], 1'b0})                            // -2 c3[n-1]
             + $signed({3'b000, state_q.c3[1]});                                // +c3[n-2]

    // integer mode holds the reset state, so y = 0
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

    // p = nint + y: 4-bit two's-complement sum, 5 .. 15 for nint = 8 .. 11 and y = -3 .. +4.
    assign p = nint + state_q.y;

endmodule
