// The ramp bench's vfb ramp, clock and reset applied to the real-number model.

`timescale 1ns/1ps

module ramp_tb;

    real  vfb;
    real  vset = 0.9;
    real  fclk = 1e8;
    real  power_up_ns = 3000.0;
    int   lead = 20;
    int   range_high = 0;
    logic clk = 1'b0;
    logic range;
    logic rst_n = 1'b0;
    logic [3:0] code;
    logic over;
    logic under;
    logic ready;

    real period_ns;
    real lsb;
    real ramp_start_ns;
    real ramp_end_ns;

    ravik_model dut (
        .vfb   (vfb),
        .vset  (vset),
        .clk   (clk),
        .range (range),
        .rst_n (rst_n),
        .code  (code),
        .over  (over),
        .under (under),
        .ready (ready)
    );

    // RAMP
    // Sample n is taken at the edge at ramp_start + n periods, where vfb = vset + (0.125 n - 8.4375) LSB.
    function automatic real ramp_at(real time_ns);
        real low;
        real high;
        low = vset - 8.4375 * lsb;
        high = vset + 7.5625 * lsb;
        if (time_ns <= ramp_start_ns)
            return low;
        if (time_ns >= ramp_end_ns)
            return high;
        return low + (high - low) * (time_ns - ramp_start_ns) / (ramp_end_ns - ramp_start_ns);
    endfunction

    initial begin
        void'($value$plusargs("vset=%f", vset));
        void'($value$plusargs("fclk=%f", fclk));
        void'($value$plusargs("power_up_ns=%f", power_up_ns));
        void'($value$plusargs("lead=%d", lead));
        void'($value$plusargs("range=%d", range_high));
        range = range_high != 0;
        period_ns = 1e9 / fclk;
        lsb = 0.01 * (1 + range_high);
        ramp_start_ns = power_up_ns + lead * period_ns;
        ramp_end_ns = ramp_start_ns + 128 * period_ns;
        vfb = ramp_at(0.0);
    end

    // CLOCK AND RESET
    // The clock is held low through power-up, and its first rising edge comes one period later.
    initial begin
        #0;
        #(power_up_ns + period_ns / 2);
        forever begin
            #(period_ns / 2);
            vfb = ramp_at($realtime);
            clk = 1'b1;
            #(period_ns / 2);
            clk = 1'b0;
        end
    end

    initial begin
        #0;
        #(power_up_ns + 2.2 * period_ns);
        rst_n = 1'b1;
    end

    // CODES
    // Cycle k is read 0.3 periods before the edge at ramp_start + (k + 1) periods.
    initial begin
        #0;
        #(ramp_start_ns + 0.7 * period_ns);
        for (int cycle = 0; cycle < 131; cycle++) begin
            $display("cycle %0d code %b over %b under %b ready %b", cycle, code, over, under, ready);
            #(period_ns);
        end
        $finish;
    end

endmodule
