`timescale 1ns / 1ps

module tl_accumulator_reset_tb;

    localparam int WIDTH = 16;
    localparam int ROUNDS = 4;

    logic clk;
    logic rst_n;
    logic ready;
    logic dout;
    logic [1:0] mode;
    logic pd;
    logic [WIDTH-1:0] word;
    logic order;

    integer seed = 5;
    int unknowns;
    bit watching;

    tl_accumulator #(
        .WIDTH(WIDTH)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .ready(ready),
        .dout(dout),
        .mode(mode),
        .pd(pd),
        .word(word),
        .order(order)
    );

    function automatic real ns(input int ps);
        return ps / 1000.0;
    endfunction

    // even ps from min_ns to max_ns, never on a clk edge
    function automatic int pick_ps(input int min_ns, input int max_ns);
        return 2 * $dist_uniform(seed, min_ns * 500, max_ns * 500);
    endfunction

    // clock, edges on odd ps
    initial begin
        clk = 1'b0;
        #(ns(1001));
        forever begin
            clk = !clk;
            #(ns(2498 + 2 * $dist_uniform(seed, -1, 1)));
        end
    end

    // unknown outputs, from the first clk edge after reset is first asserted
    initial begin
        @(negedge rst_n);
        @(clk);
        watching = 1'b1;
    end

    always @(clk or word or order) begin
        if (watching && $isunknown({word, order})) begin
            unknowns++;
            if (unknowns <= 20) begin
                $display("%0.3f ns: word %b, order %b", $realtime, word, order);
            end
        end
    end

    task automatic decision(input bit up);
        ready = 1'b0;
        #(ns(pick_ps(11, 40))) dout = up;
        #(ns(pick_ps(2, 4))) ready = 1'b1;
        #(ns(pick_ps(40, 80)));
    endtask

    task automatic sleep();
        pd = 1'b1;
        #(ns(pick_ps(10, 40))) pd = 1'b0;
        #(ns(pick_ps(20, 40)));
    endtask

    // Inputs unknown, or at the opposite levels, until reset is asserted with them in the
    // given state. The mode is a static setting and changes only in reset.
    task automatic reset_case(input logic [1:0] reset_mode, input bit ready_state, input bit dout_state,
                              input bit pd_state, input bit unknown_before);
        ready = unknown_before ? 1'bx : !ready_state;
        dout = unknown_before ? 1'bx : !dout_state;
        pd = unknown_before ? 1'bx : !pd_state;
        #(ns(pick_ps(3, 20)));
        ready = ready_state;
        dout = dout_state;
        pd = pd_state;
        #(ns(pick_ps(0, 2))) rst_n = 1'b0;
        mode = reset_mode;
        #(ns(pick_ps(1, 20))) rst_n = 1'b1;
        #(ns(pick_ps(20, 60))) pd = 1'b0;
        decision(1'b1);
        sleep();
        decision(1'b0);
        sleep();
        decision(!dout_state);
    endtask

    initial begin
        rst_n = 1'bx;
        ready = 1'bx;
        dout = 1'bx;
        mode = 2'bxx;
        pd = 1'bx;
        #(ns(pick_ps(10, 30)));
        // one round in each mode encoding
        for (int round = 0; round < ROUNDS; round++) begin
            for (int state = 0; state < 16; state++) begin
                reset_case(round[1:0], state[0], state[1], state[2], state[3]);
            end
        end
        #50;
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
