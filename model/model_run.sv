// Calibrates each sensor of a list in the model and prints the trimmed current 100 us after release
`timescale 1ns / 1ps

module model_run;

    // clock and reset as in the calib bench
    // The clock rises at 5 us and every 10 us after, and reset ends at 12 us.
    localparam real CLOCK_PERIOD_NS = 10000.0;
    localparam real RESET_END_NS = 12000.0;
    localparam real CHECK_AFTER_RELEASE_NS = 100000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    real        rsens = 2000.0;
    real        vr;
    real        i_out;
    logic [7:0] code;
    logic       half;
    logic       rst_sw;
    logic       cmp_clk;
    logic       cmp;
    logic       done;
    logic       monitor_open;
    logic       monitor_short;
    logic       sensor_open;
    logic       sensor_short;

    string  sensors;
    integer file;
    integer count;
    real    value;
    real    release_ns;
    bit     first;

    // model, parameters from the bench's include file
    sevlume_model #(
`include "model_params.svh"
    ) dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (start),
        .rsens         (rsens),
        .vr            (vr),
        .i_out         (i_out),
        .code          (code),
        .half          (half),
        .rst_sw        (rst_sw),
        .cmp_clk       (cmp_clk),
        .cmp           (cmp),
        .done          (done),
        .monitor_open  (monitor_open),
        .monitor_short (monitor_short),
        .sensor_open   (sensor_open),
        .sensor_short  (sensor_short)
    );

    initial begin
        #(CLOCK_PERIOD_NS / 2);
        forever begin
            clk = 1'b1;
            #(CLOCK_PERIOD_NS / 2);
            clk = 1'b0;
            #(CLOCK_PERIOD_NS / 2);
        end
    end

    // one calibration a sensor: reset for the first, a start pulse for the rest
    initial begin
        if (!$value$plusargs("sensors=%s", sensors)) begin
            $fatal(1, "model_run needs +sensors=FILE, one resistance in ohm a line");
        end
        file = $fopen(sensors, "r");
        if (file == 0) begin
            $fatal(1, "model_run cannot open %s", sensors);
        end

        first = 1'b1;
        while ($fscanf(file, "%f", value) == 1) begin
            rsens = value;
            if (first) begin
                #(RESET_END_NS);
                rst_n = 1'b1;
                first = 1'b0;
            end else begin
                @(negedge clk);
                start = 1'b1;
                @(negedge clk);
                start = 1'b0;
            end

            @(posedge done);
            release_ns = $realtime;
            #(CHECK_AFTER_RELEASE_NS);
            $display("model rsens=%0.4f code=%0d half=%0d vr=%0.9f i_out=%0.9e release_us=%0.3f open=%0d short=%0d",
                     rsens, code, half, vr, i_out, release_ns / 1000.0, sensor_open, sensor_short);
        end
        if (first) begin
            $fatal(1, "model_run found no sensor in %s", sensors);
        end
        $fclose(file);
        $finish;
    end

endmodule
