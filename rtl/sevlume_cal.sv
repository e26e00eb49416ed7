// Start-up SAR calibration of the Sevlume bias current.
// After reset the reset switch stays closed and the code sits at zero, the smallest current, while the
// rails and the bias settle; TRIAL_CYCLES periods before the first strobe, SETTLE_CYCLES periods after
// reset, the code steps to mid-scale. Each bit then takes TRIAL_CYCLES + 1 periods: the trial bit is set,
// the comparator is strobed TRIAL_CYCLES periods later, and at the next edge the bit is cleared if the
// sensor drop was above the target.
// The edge that writes bit 0 also turns on the half-unit leg, and TRIAL_CYCLES periods later the switch
// opens and done rises. A start pulse runs the search again from code zero, as after reset.
`timescale 1ns / 1ps

module sevlume_cal #(
    parameter int SETTLE_CYCLES = 7,
    parameter int TRIAL_CYCLES  = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [7:0] code,
    output logic       half,
    output logic       rst_sw,
    output logic       cmp_clk,
    output logic       done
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

endmodule
