module hoira_sync #(
    parameter int               WIDTH       = 1,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0,
    parameter bit               FALLING     = 1'b0
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    // first_q can go metastable, and q gives it a whole cycle to resolve
    logic [WIDTH-1:0] first_q;

    if (FALLING) begin : falling_edge
        always_ff @(negedge clock or negedge reset_n)
            if (!reset_n) begin
                first_q <= RESET_VALUE;
                q       <= RESET_VALUE;
            end else begin
                first_q <= d;
                q       <= first_q;
            end
    end else begin : rising_edge
        always_ff @(posedge clock or negedge reset_n)
            if (!reset_n) begin
                first_q <= RESET_VALUE;
                q       <= RESET_VALUE;
            end else begin
                first_q <= d;
                q       <= first_q;
            end
    end

endmodule
