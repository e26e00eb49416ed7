// One input and one output vector around sevlume_cal, since d_cosim's Icarus link orders ports by vector
`timescale 1ns / 1ps

module sevlume_cal_cosim (
    input  logic [5:0]  pins_in,
    output logic [13:0] pins_out
);

    sevlume_cal calibration (
        .clk           (pins_in[0]),
        .rst_n         (pins_in[1]),
        .start         (pins_in[2]),
        .cmp           (pins_in[3]),
        .monitor_open  (pins_in[4]),
        .monitor_short (pins_in[5]),
        .code          (pins_out[7:0]),
        .half          (pins_out[8]),
        .rst_sw        (pins_out[9]),
        .cmp_clk       (pins_out[10]),
        .done          (pins_out[11]),
        .sensor_open   (pins_out[12]),
        .sensor_short  (pins_out[13])
    );

endmodule
