// Thermometer-to-binary encoder of the Ravik flash ADC.

`timescale 1ns/1ps

module ravik_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ready_d,  // from the reference, asynchronous
    input  logic [15:1] therm,
    output logic [3:0]  code,     // two's complement, -8 to +7
    output logic        over,
    output logic        under,
    output logic        ready
);

    localparam logic [15:1] THERM_MID = 15'b000_0000_1111_1111;  // code 0

    logic [15:1] therm_latched;
    logic [16:0] therm_padded;
    logic [15:1] therm_corrected;
    logic [4:0]  sums;
    logic [4:0]  carries;
    logic        ones_sum, ones_carry, ones_half, ones_half_carry;
    logic        twos_a, twos_b, twos_c;
    logic        fours_a, fours_b, fours_c, fours_d, fours_sum;
    logic [3:0]  ones;
    logic        ready_meta;
    logic        ready_sync;
    logic [3:0]  settle_count;
    logic        ready_next;

    // BUBBLE CORRECTION
    // The majority acts on the comparators' outputs ahead of the falling-edge bank, so
    // that the count alone fills the half period before the output bank.
    assign therm_padded = {1'b0, therm, 1'b1};

    always_comb begin
        for (int k = 1; k <= 15; k++)
            therm_corrected[k] = (therm_padded[k-1] & therm_padded[k])
                               | (therm_padded[k] & therm_padded[k+1])
                               | (therm_padded[k-1] & therm_padded[k+1]);
    end

    // COMPARATOR CAPTURE
    // The comparators are sampled on the falling edge to give their latches
    // half a period to resolve before the rising-edge bank.
    always_ff @(negedge clk) begin
        if (!rst_n)
            therm_latched <= THERM_MID;
        else
            therm_latched <= therm_corrected;
    end

    // ONES COUNT
    // A carry-save tree of full adders, because the count has only the half period
    // that the falling-edge bank leaves at 200 MS/s.
    function automatic logic sum3(input logic x, y, z);
        return x ^ y ^ z;
    endfunction

    function automatic logic carry3(input logic x, y, z);
        return (x & y) | (x & z) | (y & z);
    endfunction

    generate
        for (genvar k = 0; k < 5; k++) begin : first_rank
            assign sums[k] = sum3(therm_latched[3*k+1], therm_latched[3*k+2], therm_latched[3*k+3]);
            assign carries[k] = carry3(therm_latched[3*k+1], therm_latched[3*k+2], therm_latched[3*k+3]);
        end
    endgenerate

    assign ones_sum = sum3(sums[0], sums[1], sums[2]);
    assign ones_carry = carry3(sums[0], sums[1], sums[2]);
    assign ones_half = sums[3] ^ sums[4];
    assign ones_half_carry = sums[3] & sums[4];
    assign ones[0] = ones_sum ^ ones_half;

    assign twos_a = sum3(carries[0], carries[1], carries[2]);
    assign fours_a = carry3(carries[0], carries[1], carries[2]);
    assign twos_b = sum3(carries[3], carries[4], ones_carry);
    assign fours_b = carry3(carries[3], carries[4], ones_carry);
    assign twos_c = ones_half_carry ^ (ones_sum & ones_half);
    assign fours_c = ones_half_carry & ones_sum & ones_half;
    assign ones[1] = sum3(twos_a, twos_b, twos_c);
    assign fours_d = carry3(twos_a, twos_b, twos_c);

    assign fours_sum = sum3(fours_a, fours_b, fours_c);
    assign ones[2] = fours_sum ^ fours_d;
    assign ones[3] = carry3(fours_a, fours_b, fours_c) | (fours_sum & fours_d);

    // READY SYNCHRONISER AND SETTLING COUNT
    // ready_d low clears both synchroniser stages at once, and ready_sync low clears the
    // settling count, ready and the output bank at once, so that no code sampled after the
    // reference was lost is presented with ready high, with the clock running or stopped.
    // The release goes through both stages: the first takes a constant one, so only the
    // second feeds logic and the first has a whole period to settle when ready_d rises near
    // an edge, and the count, ready and the bank leave their clear just after a rising edge,
    // where the flow checks recovery and removal.
    always_ff @(posedge clk or negedge ready_d) begin
        if (!ready_d) begin
            ready_meta <= 1'b0;
            ready_sync <= 1'b0;
        end else if (!rst_n) begin
            ready_meta <= 1'b0;
            ready_sync <= 1'b0;
        end else begin
            ready_meta <= 1'b1;
            ready_sync <= ready_meta;
        end
    end

    always_ff @(posedge clk or negedge ready_sync) begin
        if (!ready_sync)
            settle_count <= '0;
        else if (!rst_n)
            settle_count <= '0;
        else if (settle_count != 4'd15)
            settle_count <= settle_count + 4'd1;
    end

    // Ready is registered from its next state. The output bank is gated by the same term to
    // avoid one cycle of stale code at either end of a ready pulse.
    assign ready_next = rst_n && ready_sync && settle_count == 4'd15;

    always_ff @(posedge clk or negedge ready_sync) begin
        if (!ready_sync)
            ready <= 1'b0;
        else
            ready <= ready_next;
    end

    // OUTPUT BANK
    always_ff @(posedge clk or negedge ready_sync) begin
        if (!ready_sync) begin
            code  <= 4'd0;
            over  <= 1'b0;
            under <= 1'b0;
        end else if (!ready_next) begin
            code  <= 4'd0;
            over  <= 1'b0;
            under <= 1'b0;
        end else begin
            code  <= {~ones[3], ones[2:0]};
            over  <= &therm_latched;
            under <= ~|therm_latched;
        end
    end

endmodule
