// DEMICA conversion sequencer
//
// After PD falls a five-flop chain raises READY on the fifth CLK rising edge,
// and from that edge on the sequencer runs back-to-back conversions of twelve
// cycles. It drives the bit block's switch plan, registers one comparator
// decision per cycle and folds the ten digits into the corrected code, which
// it outputs with DONE at the edge that ends cycle 11. PD is the only reset.

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       pd,
    input  logic       cmp_hi,
    input  logic       cmp_lo,
    output logic       run,
    output logic       smp,
    output logic       xfer,
    output logic       sel_a,
    output logic       dac_up,
    output logic       dac_dn,
    output logic       ready,
    output logic       done,
    output logic [9:0] code
);

    localparam logic [3:0] LAST_CYCLE = 4'd11;

    logic [4:0]         wake;
    logic [3:0]         cycle;
    logic signed [10:0] sum;

    logic [3:0]         next_cycle;
    logic               running;
    logic               decision_up;
    logic               decision_down;
    logic               first_digit;
    logic               later_digit;
    logic               dac_cycle;
    logic signed [10:0] digit;

    // Wake chain
    // PD falling just before an edge counts that edge, so READY comes on the
    // fifth edge. A PD release inside the first flop's recovery time may or may
    // not count that edge, so READY can come one edge later, near 4.17 us.
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            wake <= '0;
        else
            wake <= {wake[3:0], 1'b1};
    end

    assign ready = wake[4];
    assign run   = wake[4];

    // Cycle counter
    // wake[3] tells that READY will be high after this edge, so every line
    // below is decoded from the cycle that this edge starts. The counter
    // stays at 0 until READY, which keeps DONE and the code quiet before it.
    assign running    = wake[3];
    assign next_cycle = (!ready || cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;

    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            cycle <= '0;
        else
            cycle <= next_cycle;
    end

    // Switch plan lines
    assign decision_up   = cmp_hi && !cmp_lo;
    assign decision_down = cmp_lo && !cmp_hi;
    assign first_digit   = running && next_cycle == 4'd2;
    assign later_digit   = running && next_cycle >= 4'd3 && next_cycle <= LAST_CYCLE;
    assign dac_cycle     = running && next_cycle >= 4'd2 && next_cycle <= 4'd10;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            smp    <= 1'b0;
            xfer   <= 1'b0;
            sel_a  <= 1'b0;
            dac_up <= 1'b0;
            dac_dn <= 1'b0;
        end else begin
            smp    <= running && (next_cycle == LAST_CYCLE || next_cycle == 4'd0);
            xfer   <= running && next_cycle == 4'd1;
            sel_a  <= running && next_cycle[0] && next_cycle <= 4'd9;
            dac_up <= dac_cycle && decision_up;
            dac_dn <= dac_cycle && decision_down;
        end
    end

    // Digit correction
    // D1 to D10 are taken at the edges that start cycles 2 to 11 and folded
    // in MSB first, so the sum ends as S = sum of D_i 2^(10-i).
    assign digit = decision_up ? 11'sd1 : decision_down ? -11'sd1 : 11'sd0;

    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            sum <= '0;
        else if (first_digit)
            sum <= digit;
        else if (later_digit)
            sum <= (sum <<< 1) + digit;
    end

    // Code and DONE
    // Adding 1024 to the 11-bit sum only inverts its sign bit. |S| is at most
    // 1023, so (S + 1024) / 2 always lies in 0..1023 and the clamp costs no logic.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            code <= '0;
            done <= 1'b0;
        end else begin
            done <= cycle == LAST_CYCLE;
            if (cycle == LAST_CYCLE)
                code <= {~sum[10], sum[9:1]};
        end
    end

endmodule
