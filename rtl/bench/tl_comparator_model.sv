`timescale 1ns / 1ps

// behavioural textor-latch around a divider model: the held difference falls by
// UV_PER_LSB (0.25 mV) for every LSB that the word stands above BALANCE
module tl_comparator_model #(
    parameter int WIDTH = 16,
    parameter int BALANCE = 32768,
    parameter int UV_PER_LSB = 250,
    parameter int OFFSET_UV = 0,
    parameter int NOISE_UV = 370,   // rms, near the input-referred noise estimate
    parameter int SEED = 1
) (
    input  logic             phi,
    input  logic             cmp,
    input  logic             pd,
    input  logic             order,
    input  logic [WIDTH-1:0] word,
    output logic             dout,
    output logic             ready
);

`include "ready_timing.svh"

    localparam real ORDER_HOLD_NS = 5.0;

    integer seed = SEED;

    // sequencer state
    bit armed;
    bit frozen;
    bit sensor_tracking;
    bit sensor_valid;
    bit reference_tracking;
    realtime armed_at;
    realtime sleep_at;

    int wakeups;
    int dropped;
    int violations;

    // order latch, and the last decision for the testbench's checks
    logic latched_order;
    logic decision_order;
    int held_uv;
    int noise_uv;
    event window_armed;

    realtime taken_rise_at = -1.0e9;
    realtime order_moved_at = -1.0e9;
    realtime closest_order_ns = 1.0e9;

    // Every delay is an even number of ps, as is every stimulus edge, so no edge of
    // the model ever meets a clk edge (odd ps) and no race decides a check.
    function automatic int pick_ps(input real min_ns, input real max_ns);
        return 2 * $dist_uniform(seed, $rtoi($ceil(min_ns * 500.0)), $rtoi($floor(max_ns * 500.0)));
    endfunction

    function automatic real ns(input int ps);
        return ps / 1000.0;
    endfunction

    // ORDER 1 swaps the held samples at the comparator inputs and its outputs back, so the
    // offset and the noise enter with the sign of the order and DOUT keeps its meaning
    task automatic decide(input int settle_ps, input int ready_ps);
        logic result;
        int at_inputs;
        held_uv = (BALANCE - int'(word)) * UV_PER_LSB;
        noise_uv = $dist_normal(seed, 0, NOISE_UV);
        decision_order = latched_order;
        at_inputs = (latched_order === 1'b1 ? -held_uv : held_uv) + OFFSET_UV + noise_uv;
        if (latched_order === 1'b0) begin
            result = at_inputs > 0;
        end else if (latched_order === 1'b1) begin
            result = !(at_inputs > 0);
        end else begin
            result = 1'bx;
        end
        armed = 1'b0;

        // the latch output is unknown while it resolves
        if (dout !== result) begin
            dout = 1'bx;
            dout <= #(ns(settle_ps)) result;
        end
        ready <= #(ns(ready_ps)) 1'b1;
    endtask

    // power-on reset, which clears the order latch too
    initial begin
        dout = 1'bx;
        ready = 1'bx;
        latched_order = 1'b0;
        #10 ready = 1'b0;
    end

    // ORDER must keep 5 ns from every PHI rise that the sequencer takes
    task automatic order_spacing(input realtime other_at, input string what);
        realtime spacing;
        spacing = $realtime - other_at;
        if (spacing < closest_order_ns) begin
            closest_order_ns = spacing;
        end
        if (spacing < ORDER_HOLD_NS) begin
            violations++;
            $display("%m: %0.3f ns: order and a phi rise taken %0.3f ns apart, %s last", $realtime, spacing, what);
        end
    endtask

    always @(order) begin
        order_moved_at = $realtime;
        order_spacing(taken_rise_at, "order");
    end

    // sensor sample
    always @(negedge phi) begin
        if (!frozen) begin
            sensor_valid = sensor_tracking;
            dropped += armed;
            armed = 1'b0;
            sensor_tracking = 1'b0;
            reference_tracking = 1'b1;
        end
    end

    // reference sample and window
    // C_S tracks from a PHI rise that arms no window or from a CMP decision. A wake-up
    // decision comes in mid-phase, so the pair after it is void.
    always @(posedge phi) begin
        if (!frozen) begin
            taken_rise_at = $realtime;
            order_spacing(order_moved_at, "phi");
            if (order !== 1'b0 && order !== 1'b1) begin
                violations++;
                $display("%m: %0.3f ns: order %b at a phi rise", $realtime, order);
            end
            latched_order = order;
            if (sensor_valid && reference_tracking) begin
                armed = 1'b1;
                armed_at = $realtime;
                -> window_armed;
                ready <= #(ns(pick_ps(PHI_TO_READY_FALL_MIN_NS, PHI_TO_READY_FALL_MAX_NS))) 1'b0;
            end else begin
                sensor_tracking = 1'b1;
            end
            sensor_valid = 1'b0;
            reference_tracking = 1'b0;
        end
    end

    // decision edge
    always @(posedge cmp) begin
        if (armed && !pd && !frozen) begin
            if ($realtime - armed_at < 8.0 || $realtime - armed_at > 40.0) begin
                violations++;
                $display("%m: %0.3f ns: cmp rise %0.3f ns after the window armed, outside 8 to 40 ns",
                         $realtime, $realtime - armed_at);
            end
            sensor_tracking = 1'b1;
            begin : cmp_decision
                int settle_ps;
                settle_ps = pick_ps(CMP_TO_DOUT_MIN_NS, CMP_TO_DOUT_MAX_NS);
                decide(settle_ps, settle_ps + pick_ps(DOUT_TO_READY_MIN_NS, DOUT_TO_READY_MAX_NS));
            end
        end
    end

    // power-down
    always @(posedge pd) begin
        frozen = 1'b1;
        sleep_at = $realtime;
        sensor_tracking = 1'b0;
        sensor_valid = 1'b0;
        reference_tracking = 1'b0;
        if (ready !== 1'b0) begin
            ready <= #(ns(pick_ps(PD_TO_READY_FALL_MIN_NS, PD_TO_READY_FALL_MAX_NS))) 1'b0;
        end
    end

    // wake-up: AWAKE decides an armed window at once
    always @(negedge pd) begin : wake
        int ready_ps;
        int settle_ps;
        int decision_ps;
        if (armed && $realtime - sleep_at > 20000.0) begin
            violations++;
            $display("%m: %0.3f ns: window armed through %0.1f us of power-down", $realtime, ($realtime - sleep_at) / 1000.0);
        end
        ready_ps = pick_ps(PD_TO_READY_MIN_NS, PD_TO_READY_MAX_NS);
        settle_ps = pick_ps(DOUT_TO_READY_MIN_NS, DOUT_TO_READY_MAX_NS);
        decision_ps = pick_ps(CMP_TO_DOUT_MIN_NS, CMP_TO_DOUT_MAX_NS);
        #(ns(ready_ps - settle_ps - decision_ps));
        if (!pd) begin
            if (armed) begin
                wakeups++;
                decide(decision_ps, decision_ps + settle_ps);
            end
            frozen = 1'b0;
        end
    end

endmodule
