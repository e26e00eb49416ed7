// Start-up SAR calibration of the Sevlume bias current, with the sensor fault flags.
// After reset the reset switch stays closed and the code sits at zero, the smallest current, while the
// rails and the bias settle; TRIAL_CYCLES periods before the first strobe, SETTLE_CYCLES periods after
// reset, the code steps to mid-scale. Each bit then takes TRIAL_CYCLES + 1 periods: the trial bit is set,
// the comparator is strobed TRIAL_CYCLES periods later, and at the next edge the bit is cleared if the
// sensor drop was above the target.
// The edge that writes bit 0 also turns on the half-unit leg, and TRIAL_CYCLES periods later the switch
// opens and done rises. A start pulse runs the search again from code zero, as after reset.
// The monitor's OPEN and SHORT come from a clockless analog block and pass two flip-flops each. Once done
// is high, every edge takes the synchronised level, and FLAG_CYCLES high ones in a row set the flag, so
// the search's trial codes and short glitches raise nothing. The flags hold until reset or a start pulse.
`timescale 1ns / 1ps

module sevlume_cal #(
    parameter int SETTLE_CYCLES = 7,
    parameter int TRIAL_CYCLES  = 4,
    parameter int FLAG_CYCLES   = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic       monitor_open,
    input  logic       monitor_short,
    output logic [7:0] code,
    output logic       half,
    output logic       rst_sw,
    output logic       cmp_clk,
    output logic       done,
    output logic       sensor_open,
    output logic       sensor_short
);

    typedef enum logic [1:0] {
        WAIT,
        COMPARE,
        RELEASE,
        HOLD
    } state_t;

    // bit 7 is set while the settle count passes TRIAL_CYCLES, and both fit the 4-bit counter
    if (SETTLE_CYCLES <= TRIAL_CYCLES || TRIAL_CYCLES < 1 || SETTLE_CYCLES > 15) begin : check_cycles
        $error("sevlume_cal needs 1 <= TRIAL_CYCLES < SETTLE_CYCLES <= 15");
    end
    if (FLAG_CYCLES < 2 || FLAG_CYCLES > 16) begin : check_flag_cycles
        $error("sevlume_cal needs 2 <= FLAG_CYCLES <= 16");
    end

    state_t     state;
    logic [2:0] bit_index;
    logic [3:0] settle_count;
    logic       first_trial;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= WAIT;
            bit_index    <= 3'd7;
            settle_count <= 4'(SETTLE_CYCLES - 1);
            first_trial  <= 1'b1;
            code         <= 8'h00;
            half         <= 1'b0;
            rst_sw       <= 1'b1;
            cmp_clk      <= 1'b0;
            done         <= 1'b0;
        end else if (start) begin
            state        <= WAIT;
            bit_index    <= 3'd7;
            settle_count <= 4'(SETTLE_CYCLES - 1);
            first_trial  <= 1'b1;
            code         <= 8'h00;
            half         <= 1'b0;
            rst_sw       <= 1'b1;
            cmp_clk      <= 1'b0;
            done         <= 1'b0;
        end else begin
            case (state)

                // trial code settles: bit 7 after reset, the next bit after each decision
                // Four periods a bit, since RREF and the 200 pF of CF leave about 2 % of a step after two.
                // The rails ramp at code zero, so the bias cannot overshoot the mid-scale drop.
                WAIT: begin
                    if (settle_count == 4'd0) begin
                        cmp_clk <= 1'b1;
                        state   <= COMPARE;
                    end else begin
                        settle_count <= settle_count - 4'd1;
                    end
                    if (first_trial && settle_count == 4'(TRIAL_CYCLES)) begin
                        code[7]     <= 1'b1;
                        first_trial <= 1'b0;
                    end
                end

                // comparator was strobed at the last edge
                COMPARE: begin
                    cmp_clk <= 1'b0;
                    if (cmp) begin
                        code[bit_index] <= 1'b0;
                    end
                    if (bit_index == 3'd0) begin
                        half         <= 1'b1;
                        settle_count <= 4'(TRIAL_CYCLES - 1);
                        state        <= RELEASE;
                    end else begin
                        code[bit_index - 3'd1] <= 1'b1;
                        bit_index    <= bit_index - 3'd1;
                        settle_count <= 4'(TRIAL_CYCLES - 1);
                        state        <= WAIT;
                    end
                end

                // reference settles with the final code and the half-unit leg
                RELEASE: begin
                    if (settle_count == 4'd0) begin
                        rst_sw <= 1'b0;
                        done   <= 1'b1;
                        state  <= HOLD;
                    end else begin
                        settle_count <= settle_count - 4'd1;
                    end
                end

                default: begin
                    state <= HOLD;
                end

            endcase
        end
    end

    // monitor inputs, two flip-flops each against metastability
    logic [1:0] open_sync;
    logic [1:0] short_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            open_sync  <= 2'b00;
            short_sync <= 2'b00;
        end else begin
            open_sync  <= {open_sync[0], monitor_open};
            short_sync <= {short_sync[0], monitor_short};
        end
    end

    // fault filters: FLAG_CYCLES synchronised samples in a row while done is high
    localparam logic [3:0] FLAG_LAST = 4'(FLAG_CYCLES - 1);

    logic [3:0] open_count;
    logic [3:0] short_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            open_count   <= 4'd0;
            short_count  <= 4'd0;
            sensor_open  <= 1'b0;
            sensor_short <= 1'b0;
        end else if (start) begin
            open_count   <= 4'd0;
            short_count  <= 4'd0;
            sensor_open  <= 1'b0;
            sensor_short <= 1'b0;
        end else begin

            // open sensor, or the loop out of regulation
            if (!done || !open_sync[1]) begin
                open_count <= 4'd0;
            end else if (open_count == FLAG_LAST) begin
                sensor_open <= 1'b1;
            end else begin
                open_count <= open_count + 4'd1;
            end

            // shorted sensor
            if (!done || !short_sync[1]) begin
                short_count <= 4'd0;
            end else if (short_count == FLAG_LAST) begin
                sensor_short <= 1'b1;
            end else begin
                short_count <= short_count + 4'd1;
            end
        end
    end

endmodule
