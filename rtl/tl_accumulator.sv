// divider word of the bang-bang readout, stepped once on each READY rise, and the
// comparison order of the macro
module tl_accumulator #(
    parameter int WIDTH = 16,
    parameter logic [WIDTH-1:0] START = {1'b1, {(WIDTH - 1){1'b0}}}
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             ready,
    input  logic             dout,
    input  logic [1:0]       mode,
    input  logic             pd,
    output logic [WIDTH-1:0] word,
    output logic             order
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

    // power-down synchroniser
    // The second stage takes the falling clk edge, so ORDER moves one to two clk periods
    // after PD falls. The macro can take a PHI rise from AWAKE on, about 18 ns after PD
    // falls at the fast corner, and a third full stage would leave less than the 5 ns that
    // ORDER must keep from it. The stages reset low, so a PD already high at reset
    // release is counted when it falls, and a PD low is not counted.
    logic pd_sampled;
    logic pd_synced;
    logic pd_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_sampled <= 1'b0;
        end else begin
            pd_sampled <= pd;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_synced <= 1'b0;
        end else begin
            pd_synced <= pd_sampled;
        end
    end

    // count of PD falls
    logic [1:0] falls;
    logic [1:0] falls_next;

    always_comb begin
        if (pd_last && !pd_synced) begin
            falls_next = falls + 1'b1;
        end else begin
            falls_next = falls;
        end
    end

    // order: fixed 0, fixed 1, or 0 1 1 0 over the bursts
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_last <= 1'b0;
            falls   <= '0;
            order   <= 1'b0;
        end else begin
            pd_last <= pd_synced;
            falls   <= falls_next;
            order   <= mode[1] ? falls_next[1] ^ falls_next[0] : mode[0];
        end
    end

endmodule
