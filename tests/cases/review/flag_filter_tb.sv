// Review case: the flag filter of sevlume_cal against open pulses of 7 and 8 periods and an intermittent open
`timescale 1ns / 1ps
module flag_filter_tb;
    logic clk = 0, rst_n = 0, start = 0, cmp = 0, mon_open = 0, mon_short = 0;
    logic [7:0] code;
    logic half, rst_sw, cmp_clk, done, sensor_open, sensor_short;
    sevlume_cal dut (.clk, .rst_n, .start, .cmp, .monitor_open(mon_open), .monitor_short(mon_short),
                     .code, .half, .rst_sw, .cmp_clk, .done, .sensor_open, .sensor_short);
    always #5000 clk = ~clk;  // 100 kHz

    // a monitor level change half a period away from the clock edge, held for n periods
    task automatic pulse_open(input int high_periods);
        @(negedge clk) mon_open = 1;
        repeat (high_periods) @(negedge clk);
        mon_open = 0;
    endtask

    task automatic settle(input int periods);
        repeat (periods) @(negedge clk);
    endtask

    initial begin
        #12000 rst_n = 1;
        wait (done);
        $display("done at %0.1f us, code %0d", $realtime / 1000.0, code);
        settle(20);

        pulse_open(7);  settle(20);
        $display("open high 7 periods: sensor_open = %0d", sensor_open);

        pulse_open(8);  settle(20);
        $display("open high 8 periods: sensor_open = %0d", sensor_open);

        // clear with a start pulse and run the search again
        @(negedge clk) start = 1; @(negedge clk) start = 0;
        wait (done); settle(20);
        $display("after start: sensor_open = %0d", sensor_open);

        // intermittent open: 7 periods open, 1 period closed, for 2 ms (87.5 % of the time open)
        repeat (25) begin pulse_open(7); settle(1); end
        settle(20);
        $display("open 87.5 %% of 2 ms in 7-period bursts: sensor_open = %0d", sensor_open);
        $finish;
    end
endmodule
