`timescale 1ns / 1ps

// one accumulator with its own clock, its comparator model, its stimulus and its checker
module accumulator_lane #(
    parameter string NAME = "lane",
    parameter int WIDTH = 16,
    parameter logic [WIDTH-1:0] START = {1'b1, {(WIDTH - 1){1'b0}}},
    parameter int BALANCE = 32768,
    parameter int UV_PER_LSB = 250,
    parameter int OFFSET_UV = 0,
    parameter int NOISE_UV = 370,
    parameter int SEED = 1,
    parameter bit FREE_CMP = 1'b1,
    parameter int CMP_PERIOD_PS = 20000,
    parameter int CMP_HIGH_PS = 5000,
    parameter int CLK_HALF_PS = 2500,
    parameter int CLK_START_PS = 1001,
    parameter logic [1:0] MODE = 2'b00,
    parameter string ORDERS = "0"
) ();

    localparam int TOP = (1 << WIDTH) - 1;
    localparam int HISTORY = 1024;

    // three synchroniser stages and the edge register, then the word steps
    localparam int STEP_EDGE = 4;
    localparam int SHOWN = 20;

    // ORDER follows a PD fall or a reset release within two clk periods
    localparam real ORDER_LATENCY_NS = 4 * (CLK_HALF_PS + 2) / 1000.0;

    logic clk;
    logic rst_n;
    logic phi;
    logic cmp;
    logic pd;
    logic dout;
    logic ready;
    logic order;
    logic [WIDTH-1:0] word;

    integer clock_seed = SEED + 1000;
    integer stimulus_seed = SEED + 2000;

    tl_comparator_model #(
        .WIDTH(WIDTH),
        .BALANCE(BALANCE),
        .UV_PER_LSB(UV_PER_LSB),
        .OFFSET_UV(OFFSET_UV),
        .NOISE_UV(NOISE_UV),
        .SEED(SEED)
    ) comparator (
        .phi(phi),
        .cmp(cmp),
        .pd(pd),
        .order(order),
        .word(word),
        .dout(dout),
        .ready(ready)
    );

    tl_accumulator #(
        .WIDTH(WIDTH),
        .START(START)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .ready(ready),
        .dout(dout),
        .mode(MODE),
        .pd(pd),
        .word(word),
        .order(order)
    );

    function automatic real ns(input int ps);
        return ps / 1000.0;
    endfunction

    function automatic int settled_word(input logic pair_order);
        int value;
        value = BALANCE + (pair_order ? -OFFSET_UV : OFFSET_UV) / UV_PER_LSB;
        return value > TOP ? TOP : value < 0 ? 0 : value;
    endfunction

    // even ps from min_ns to max_ns
    function automatic int pick_ps(input int min_ns, input int max_ns);
        return 2 * $dist_uniform(stimulus_seed, min_ns * 500, max_ns * 500);
    endfunction

    // clock
    // Edges fall on odd ps and every other event on even ps. Each half period moves by
    // up to 2 ps at random, so the phase to PHI drifts on top of the non-integer ratio.
    initial begin : clock
        clk = 1'b0;
        #(ns(CLK_START_PS));
        forever begin
            clk = !clk;
            #(ns(CLK_HALF_PS + 2 * $dist_uniform(clock_seed, -1, 1)));
        end
    end

    // phase and compare clocks
    bit skip_pulse;
    bit hold_rise;

    initial begin : stimulus
        phi = 1'b0;
        cmp = 1'b0;
        pd = 1'b0;
        if (FREE_CMP) begin
            // PHI is launched on a CMP fall, so the window sees CMP rise one low time later
            fork
                forever begin
                    #(ns(CMP_PERIOD_PS - CMP_HIGH_PS)) cmp = 1'b1;
                    #(ns(CMP_HIGH_PS)) cmp = 1'b0;
                end
                forever begin
                    repeat ($dist_uniform(stimulus_seed, (460000 + CMP_PERIOD_PS - 1) / CMP_PERIOD_PS,
                                          560000 / CMP_PERIOD_PS)) @(negedge cmp);
                    phi = !phi;
                end
            join
        end else begin
            forever begin
                if (hold_rise) begin
                    wait (!hold_rise);
                end else begin
                    #(ns(pick_ps(450, 550)));
                end
                phi = 1'b1;
                if (!skip_pulse) begin : pulse
                    int rise;
                    rise = pick_ps(8, 40);
                    cmp <= #(ns(rise)) 1'b1;
                    cmp <= #(ns(rise + pick_ps(4, 10))) 1'b0;
                end
                skip_pulse = 1'b0;
                #(ns(pick_ps(450, 550))) phi = 1'b0;
            end
        end
    end

    // reference model of the word
    int failures;
    int decisions;
    int steps;
    int reference;
    int history [HISTORY];
    bit checking;
    bit pending;
    bit pending_up;
    int pending_edges;
    bit seen_low;
    realtime ready_fell_at;
    realtime released_at;
    realtime shortest_low = 1.0e9;

    // reference model of the order
    int falls;
    logic order_at_arm;
    realtime order_settles_at;
    string orders_seen = "";
    int checked [2];

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN) begin
            $display("%s: %0.3f ns: %s", NAME, $realtime, message);
        end
    endtask

    function automatic int stepped(input int from, input bit up);
        if (up) begin
            return from == TOP ? from : from + 1;
        end
        return from == 0 ? 0 : from - 1;
    endfunction

    function automatic logic expected_order();
        if (rst_n !== 1'b1) begin
            return 1'b0;
        end
        return MODE[1] ? falls[1] ^ falls[0] : MODE[0];
    endfunction

    task automatic resolve();
        history[decisions % HISTORY] = reference;
        decisions++;
        pending = 1'b0;
    endtask

    // The first synchroniser stage samples READY on clk rises out of reset. A READY
    // rise is a decision only if such a sample saw READY low before it.
    always @(posedge clk) begin
        if (rst_n === 1'b1 && ready === 1'b0) begin
            seen_low = 1'b1;
        end
        if (pending) begin
            pending_edges++;
        end
    end

    always @(negedge ready) begin
        ready_fell_at = $realtime;
    end

    // every decision in the order of its pair, and DOUT 1 when the sensor sample is higher
    always @(comparator.window_armed) begin
        order_at_arm = expected_order();
    end

    always @(posedge ready) begin : meaning
        int difference;
        if (comparator.decision_order !== order_at_arm) begin
            fail($sformatf("pair decided in order %b, %b expected", comparator.decision_order, order_at_arm));
        end else begin
            difference = comparator.held_uv + (order_at_arm ? -1 : 1) * (OFFSET_UV + comparator.noise_uv);
            if (difference != 0 && dout !== (difference > 0)) begin
                fail($sformatf("dout %b in order %b on %0d uV held, %0d uV with offset and noise",
                               dout, order_at_arm, comparator.held_uv, difference));
            end
            checked[order_at_arm]++;
        end
    end

    always @(posedge ready) begin
        if (ready_fell_at > 0.0 && $realtime - ready_fell_at < shortest_low) begin
            shortest_low = $realtime - ready_fell_at;
        end
        if (rst_n === 1'b1 && seen_low) begin
            if (dout !== 1'b0 && dout !== 1'b1) begin
                fail("dout unknown when ready rose");
            end
            if (pending) begin
                fail("ready rose before the last decision was taken");
            end
            pending = 1'b1;
            pending_up = dout;
            pending_edges = 0;
        end else if (rst_n === 1'b1 && ready_fell_at > released_at) begin
            // a decision made wholly out of reset that no clk rise saw
            fail($sformatf("decision missed, READY low for %0.3f ns with no clk rise", $realtime - ready_fell_at));
        end
        seen_low = 1'b0;
    end

    always @(posedge rst_n) begin
        released_at = $realtime;
        order_settles_at = $realtime + ORDER_LATENCY_NS;
    end

    always @(negedge rst_n) begin
        checking = 1'b1;
        pending = 1'b0;
        seen_low = 1'b0;
        reference = START;
        falls = 0;
    end

    // count of PD falls, and the order of each burst at its end
    always @(negedge pd) begin
        if (rst_n === 1'b1) begin
            falls++;
            order_settles_at = $realtime + ORDER_LATENCY_NS;
        end
    end

    always @(posedge pd) begin
        orders_seen = {orders_seen, order === 1'b1 ? "1" : order === 1'b0 ? "0" : "x"};
    end

    // word checks, half a clock after each rise
    always @(negedge clk) begin : check
        int target;
        if (checking) begin
            if ($isunknown(word)) begin
                fail($sformatf("word unknown (%b)", word));
            end else if (rst_n !== 1'b1) begin
                if (word != START) begin
                    fail($sformatf("word %h in reset, %h expected", word, START));
                end
            end else if (pending) begin
                target = stepped(reference, pending_up);
                if (int'(word) != reference) begin
                    if (int'(word) != target) begin
                        fail($sformatf("word went from %0h to %h on a decision %s", reference, word, pending_up ? "up" : "down"));
                    end else if (pending_edges != STEP_EDGE) begin
                        fail($sformatf("step on clk rise %0d after ready rose", pending_edges));
                    end
                    steps++;
                    reference = int'(word);
                    resolve();
                end else if (pending_edges >= STEP_EDGE) begin
                    if (target != reference) begin
                        fail($sformatf("no step from %0h on a decision %s", reference, pending_up ? "up" : "down"));
                    end
                    resolve();
                end
            end else if (int'(word) != reference) begin
                fail($sformatf("word went from %0h to %h with no decision", reference, word));
                reference = int'(word);
            end
        end
    end

    // order checks, on the same clk falls
    always @(negedge clk) begin
        if (checking && rst_n !== 1'bx) begin
            if (order !== 1'b0 && order !== 1'b1) begin
                fail($sformatf("order unknown (%b)", order));
            end else if ((rst_n === 1'b0 || $realtime >= order_settles_at) && order !== expected_order()) begin
                fail($sformatf("order %b after %0d PD falls, %b expected", order, falls, expected_order()));
            end
        end
    end

    // scenario steps
    task automatic await_decisions(input int count);
        int goal;
        goal = decisions + count;
        wait (decisions >= goal);
    endtask

    // The window must arm (READY falls) before PD rises, and PD must rise before the
    // first CMP rise, at least 8 ns after PHI. The release comes 60 to 400 ns after a
    // PHI edge, so the wake-up decision lands before the next one.
    task automatic sleep_armed(input int edges, input bit reset_inside);
        @(negedge ready);
        #(ns(pick_ps(1, 4))) pd = 1'b1;
        repeat (edges) @(phi);
        if (reset_inside) begin
            #(ns(pick_ps(50, 100))) rst_n = 1'b0;
            #(ns(pick_ps(10, 30))) rst_n = 1'b1;
        end
        #(ns(pick_ps(60, 400))) pd = 1'b0;
    endtask

    // called just after a decision, while READY is high and no window is armed
    task automatic sleep_idle(input int edges);
        #(ns(pick_ps(50, 300))) pd = 1'b1;
        repeat (edges) @(phi);
        #(ns(pick_ps(60, 400))) pd = 1'b0;
    endtask

    // Single-pulse lanes only, called like sleep_idle. PHI is held low through the sleep
    // and rises 0.1 to 2 ns after the comparator wakes, the earliest PHI rise that it takes.
    task automatic sleep_to_rise();
        #(ns(pick_ps(50, 300))) pd = 1'b1;
        if (!phi) begin
            @(posedge phi);
        end
        hold_rise = 1'b1;
        @(negedge phi);
        #(ns(pick_ps(436, 500))) pd = 1'b0;
        wait (!comparator.frozen);
        #(ns(2 * $dist_uniform(stimulus_seed, 50, 1000))) hold_rise = 1'b0;
    endtask

    task automatic drop_window();
        skip_pulse = 1'b1;
    endtask

    task automatic reset_pulse(input int min_ns, input int max_ns);
        rst_n = 1'b0;
        #(ns(pick_ps(min_ns, max_ns))) rst_n = 1'b1;
    endtask

    // reset released in an armed window before its decision
    task automatic reset_in_window();
        @(negedge ready);
        #(ns(pick_ps(1, 2)));
        reset_pulse(2, 4);
    endtask

    // reset held across a READY rise, so that decision must not step
    task automatic reset_across_ready();
        @(negedge ready);
        #(ns(pick_ps(1, 4))) rst_n = 1'b0;
        @(posedge ready);
        #(ns(pick_ps(10, 30))) rst_n = 1'b1;
    endtask

    // reset while the step of a decision is still in the synchroniser
    task automatic reset_in_step();
        @(posedge ready);
        #(ns(pick_ps(2, 8)));
        reset_pulse(5, 15);
    endtask

    task automatic check_settled(input int count, input real mean_limit, input int spread_limit);
        real sum;
        real mean;
        int spread;
        int value;
        int settled;
        settled = settled_word(comparator.decision_order);
        sum = 0.0;
        spread = 0;
        for (int i = decisions - count; i < decisions; i++) begin
            value = history[i % HISTORY] - settled;
            sum += value;
            if (value > spread || -value > spread) begin
                spread = value < 0 ? -value : value;
            end
        end
        mean = sum / count;
        $display("%s: word %0.2f LSB from %0h on average over the last %0d decisions in order %b, at most %0d LSB",
                 NAME, mean, settled, count, comparator.decision_order, spread);
        if (mean > mean_limit || -mean > mean_limit) begin
            fail($sformatf("settled %0.2f LSB from %0h, limit %0.2f", mean, settled, mean_limit));
        end
        if (spread > spread_limit) begin
            fail($sformatf("settled word strays %0d LSB from %0h, limit %0d", spread, settled, spread_limit));
        end
    endtask

    // stops the clocks once the lane is done, to save run time
    task automatic halt();
        disable clock;
        disable stimulus;
    endtask

    task automatic summary();
        if (pending) begin
            fail("a decision is still waiting for its step at the end");
        end
        orders_seen = {orders_seen, order === 1'b1 ? "1" : order === 1'b0 ? "0" : "x"};
        if (orders_seen != ORDERS) begin
            fail($sformatf("order by burst %s, %s expected", orders_seen, ORDERS));
        end
        failures += comparator.violations;
        $display("%s: %0d decisions (%0d at AWAKE, %0d window(s) dropped), %0d steps, shortest READY low %0.2f ns, clk period %0.3f ns",
                 NAME, decisions, comparator.wakeups, comparator.dropped, steps, shortest_low, 2 * CLK_HALF_PS / 1000.0);
        $display("%s: mode %b, order by burst %s, DOUT checked on %0d pairs in order 0 and %0d in order 1, ORDER moved at least %0.2f ns from a PHI rise taken",
                 NAME, MODE, orders_seen, checked[0], checked[1], comparator.closest_order_ns);
    endtask

    initial begin
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        #(ns(pick_ps(20, 40))) rst_n = 1'b1;
    end

endmodule


module tl_accumulator_tb;

    localparam real TIMEOUT_NS = 2.0e6;

    // settled word: mean within 1.5 LSB, every word within 6 LSB
    localparam real MEAN_LIMIT = 1.5;
    localparam int SPREAD_LIMIT = 6;

    // decisions a burst, and the last of them that must sit at the settled word
    localparam int BURST = 56;
    localparam int SETTLING = 32;

    accumulator_lane #(
        .NAME("free_running"),
        .BALANCE(32768 + 40),
        .OFFSET_UV(1500),
        .SEED(11),
        .FREE_CMP(1'b1),
        .CMP_PERIOD_PS(20000),
        .CMP_HIGH_PS(5000),
        .CLK_HALF_PS(2498),
        .CLK_START_PS(1001),
        .MODE(2'b00),
        .ORDERS("00000")
    ) free_running ();

    accumulator_lane #(
        .NAME("single_pulse"),
        .BALANCE(32768 - 30),
        .OFFSET_UV(-2000),
        .SEED(23),
        .FREE_CMP(1'b0),
        .CLK_HALF_PS(2502),
        .CLK_START_PS(1703),
        .MODE(2'b01),
        .ORDERS("11111")
    ) single_pulse ();

    accumulator_lane #(
        .NAME("top_end"),
        .START(16'hfff0),
        .BALANCE(65535 + 60),
        .OFFSET_UV(500),
        .SEED(37),
        .FREE_CMP(1'b1),
        .CMP_PERIOD_PS(80000),
        .CMP_HIGH_PS(40000),
        .CLK_HALF_PS(2506),
        .CLK_START_PS(2405),
        .MODE(2'b11),
        .ORDERS("011")
    ) top_end ();

    accumulator_lane #(
        .NAME("bottom_end"),
        .START(16'h000c),
        .BALANCE(-60),
        .OFFSET_UV(-500),
        .SEED(41),
        .FREE_CMP(1'b0),
        .CLK_HALF_PS(2494),
        .CLK_START_PS(3107),
        .MODE(2'b01),
        .ORDERS("1")
    ) bottom_end ();

    // a reset inside the eighth sleep starts the count again
    accumulator_lane #(
        .NAME("bursts"),
        .BALANCE(32768 + 20),
        .OFFSET_UV(1500),
        .SEED(53),
        .FREE_CMP(1'b0),
        .CLK_HALF_PS(2506),
        .CLK_START_PS(811),
        .MODE(2'b10),
        .ORDERS("011001101100")
    ) bursts ();

    int failures;

    task automatic finish();
        free_running.summary();
        single_pulse.summary();
        top_end.summary();
        bottom_end.summary();
        bursts.summary();
        failures += free_running.failures + single_pulse.failures + top_end.failures + bottom_end.failures
                  + bursts.failures;
        $display("failures = %0d", failures);
        $finish(0);
    endtask

`include "ready_timing.svh"

    initial begin
        if (DOUT_TO_READY_MIN_NS < 0.1) begin
            failures++;
            $display("the whole-circuit runs give DOUT less than 0.1 ns before READY");
        end
    end

    initial begin
        fork
            begin
                free_running.await_decisions(20);
                free_running.sleep_armed(3, 1'b0);
                free_running.await_decisions(20);
                free_running.sleep_idle(4);
                free_running.await_decisions(20);
                free_running.sleep_armed(12, 1'b0);
                free_running.await_decisions(100);
                free_running.check_settled(64, MEAN_LIMIT, SPREAD_LIMIT);

                free_running.await_decisions(1);
                #150 free_running.reset_pulse(7, 17);
                free_running.await_decisions(5);
                free_running.reset_in_window();
                free_running.await_decisions(5);
                free_running.reset_across_ready();
                free_running.await_decisions(5);
                free_running.reset_in_step();
                free_running.await_decisions(5);
                free_running.sleep_armed(2, 1'b1);
                free_running.await_decisions(160);
                free_running.check_settled(64, MEAN_LIMIT, SPREAD_LIMIT);
                free_running.halt();
            end
            begin
                single_pulse.await_decisions(30);
                single_pulse.drop_window();
                single_pulse.await_decisions(30);
                single_pulse.sleep_armed(2, 1'b0);
                single_pulse.await_decisions(30);
                single_pulse.drop_window();
                single_pulse.await_decisions(10);
                single_pulse.sleep_idle(3);
                single_pulse.await_decisions(60);
                single_pulse.check_settled(64, MEAN_LIMIT, SPREAD_LIMIT);
                single_pulse.sleep_to_rise();
                single_pulse.await_decisions(20);
                single_pulse.sleep_armed(2, 1'b1);
                single_pulse.await_decisions(80);
                single_pulse.check_settled(64, MEAN_LIMIT, SPREAD_LIMIT);
                single_pulse.halt();
            end
            begin
                top_end.await_decisions(30);
                top_end.sleep_armed(2, 1'b0);
                top_end.await_decisions(20);
                top_end.sleep_idle(2);
                top_end.await_decisions(20);
                top_end.check_settled(16, 0.0, 0);
                top_end.halt();
            end
            begin
                bottom_end.await_decisions(30);
                bottom_end.drop_window();
                bottom_end.await_decisions(20);
                bottom_end.check_settled(16, 0.0, 0);
                bottom_end.halt();
            end
            begin
                bursts.await_decisions(BURST);
                bursts.check_settled(SETTLING, MEAN_LIMIT, SPREAD_LIMIT);
                for (int sleep = 1; sleep <= 11; sleep++) begin
                    case (sleep)
                        2: bursts.sleep_armed(2, 1'b0);
                        4: bursts.sleep_idle(3);
                        8: bursts.sleep_armed(2, 1'b1);
                        default: bursts.sleep_to_rise();
                    endcase
                    bursts.await_decisions(sleep == 8 ? 2 * BURST : BURST);
                    bursts.check_settled(SETTLING, MEAN_LIMIT, SPREAD_LIMIT);
                end
                bursts.halt();
            end
        join
        finish();
    end

    initial begin
        #(TIMEOUT_NS);
        failures++;
        $display("timed out at %0.0f ns", $realtime);
        finish();
    end

endmodule
