module hoira_gray #(
    parameter int WIDTH = 8
) (
    input  logic             clock,
    input  logic             reset_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary_q, next;

    assign next = binary_q + WIDTH'(1);

    // count is registered, so one bit moves at each clock edge
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            binary_q <= '0;
            count    <= '0;
        end else begin
            binary_q <= next;
            count    <= next ^ (next >> 1);
        end

endmodule
