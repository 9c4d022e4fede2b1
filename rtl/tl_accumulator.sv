// divider word of the bang-bang readout, stepped once on each READY rise
module tl_accumulator #(
    parameter int WIDTH = 16,
    parameter logic [WIDTH-1:0] START = {1'b1, {(WIDTH - 1){1'b0}}}
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             ready,
    input  logic             dout,
    output logic [WIDTH-1:0] word
);

    // synchronisers
    // READY passes one stage more than DOUT, so DOUT is taken at least one clock period
    // after READY's first stage saw the rise. DOUT settles before READY rises and holds
    // while READY is high, so the sampled bit is never the one in flight. The READY
    // stages reset high, so a READY already high at reset release is not a new decision.
    logic [3:0] ready_stages;
    logic [1:0] dout_stages;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready_stages <= '1;
            dout_stages  <= '0;
        end else begin
            ready_stages <= {ready_stages[2:0], ready};
            dout_stages  <= {dout_stages[0], dout};
        end
    end

    logic decided;
    logic up;

    assign decided = ready_stages[2] && !ready_stages[3];
    assign up = dout_stages[1];

    // step with saturation at both ends
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word <= START;
        end else if (decided) begin
            if (up && word != '1) begin
                word <= word + 1'b1;
            end else if (!up && word != '0) begin
                word <= word - 1'b1;
            end
        end
    end

endmodule
