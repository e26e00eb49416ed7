// Real-number model of the Sevlume bias IP around the calibration logic of the circuit.
// The DAC law sets the drop across RREF, and VF follows it through RREF CF while the switch is closed and
// through the pseudo-resistor after release, with the release step added as the switch opens. The bias is
// I = (VDD - VF - offset) GAIN/RREF, and the comparator decides VR > VCAL plus the decision offset at
// each strobe. MCS drops out once the sensor needs more than VS, so the current is then VDD/(RFB + rsens)
// and an open sensor reads near VDD. The monitor raises OPEN when the sensor would leave MCS less than
// OPEN_VSD_V and SHORT when VR is below SHORT_THRESHOLD_V. Every parameter defaults to its nominal value.
`timescale 1ns / 1ps

module sevlume_model #(
    // trim DAC law, IDAC = FIXED + sum of the legs that are on
    parameter real UNIT_A  = 75.0e-6 / 255.0,
    parameter real FIXED_A = 102.0 * UNIT_A,
    parameter real STEP0_A = 1.0 * UNIT_A,
    parameter real STEP1_A = 2.0 * UNIT_A,
    parameter real STEP2_A = 4.0 * UNIT_A,
    parameter real STEP3_A = 8.0 * UNIT_A,
    parameter real STEP4_A = 16.0 * UNIT_A,
    parameter real STEP5_A = 32.0 * UNIT_A,
    parameter real STEP6_A = 64.0 * UNIT_A,
    parameter real STEP7_A = 128.0 * UNIT_A,
    parameter real HALF_A  = 0.5 * UNIT_A,

    // current source core
    parameter real GAIN     = 10.0,      // RREF/RFB
    parameter real OFFSET_V = 0.0,       // op-amp input offset, VS - VF
    parameter real RREF_OHM = 25.0e3,
    parameter real CF_F     = 200.0e-12,
    parameter real TAU_FILTER_S = 0.5,   // pseudo-resistor onto CF, 0.3 to 0.8 s as built

    // rise of VF as the switch opens; the release bench gives a small negative step
    parameter real RELEASE_STEP_V = 0.0,

    // decision path
    parameter real VCAL_V = 1.0,
    parameter real DECISION_OFFSET_V = 0.0,

    // 5 V rail, for the headroom of MCS
    parameter real VDD_V = 5.0,

    // monitor: OPEN below this VSD of MCS, SHORT below this VR
    parameter real OPEN_VSD_V = 0.1,
    parameter real SHORT_THRESHOLD_V = 0.3,

    // output current noise at 10 kHz after release, reported only
    parameter real NOISE_PA = 3.3,

    parameter real TIME_STEP_NS = 100.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  real        rsens,
    output real        vr,
    output real        i_out,
    output logic [7:0] code,
    output logic       half,
    output logic       rst_sw,
    output logic       cmp_clk,
    output logic       cmp,
    output logic       done,
    output logic       monitor_open,
    output logic       monitor_short,
    output logic       sensor_open,
    output logic       sensor_short
);

    real idac;
    real drop_target;
    real drop;
    real decay;
    real decay_closed;
    real decay_open;

    // calibration logic, as in the circuit
    sevlume_cal calibration (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (start),
        .cmp           (cmp),
        .monitor_open  (monitor_open),
        .monitor_short (monitor_short),
        .code          (code),
        .half          (half),
        .rst_sw        (rst_sw),
        .cmp_clk       (cmp_clk),
        .done          (done),
        .sensor_open   (sensor_open),
        .sensor_short  (sensor_short)
    );

    // DAC law
    function automatic real law_current(input logic [7:0] trial, input logic half_on);
        real steps [8];
        steps = '{STEP0_A, STEP1_A, STEP2_A, STEP3_A, STEP4_A, STEP5_A, STEP6_A, STEP7_A};
        law_current = FIXED_A + (half_on === 1'b1 ? HALF_A : 0.0);
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            if (trial[bit_index] === 1'b1) law_current += steps[bit_index];
        end
    endfunction

    always @(code or half) begin
        idac        = law_current(code, half);
        drop_target = idac * RREF_OHM;
    end

    // VF settling, exact for a target held over one step
    // The rails ramp with VF at VDD, so the drop starts at zero.
    initial begin
        decay_closed = $exp(-TIME_STEP_NS * 1.0e-9 / (RREF_OHM * CF_F));
        decay_open   = $exp(-TIME_STEP_NS * 1.0e-9 / TAU_FILTER_S);
        idac         = law_current(code, half);
        drop_target  = idac * RREF_OHM;
        drop  = 0.0;
        vr    = 0.0;
        i_out = 0.0;
        cmp   = 1'b0;
        monitor_open  = 1'b0;
        monitor_short = 1'b1;
        forever begin
            #(TIME_STEP_NS);
            decay = (rst_sw === 1'b0) ? decay_open : decay_closed;
            drop  = drop_target + (drop - drop_target) * decay;
            update_outputs();
        end
    end

    // release step, charge of the opening switch onto CF
    always @(negedge rst_sw) begin
        drop = drop - RELEASE_STEP_V;
        update_outputs();
    end

    // trim report
    always @(posedge done) begin
        $display("sevlume_model: code %0d, half %0d, %0.4f mA, noise floor %0.2f pA/rtHz at 10 kHz",
                 code, half, i_out * 1.0e3, NOISE_PA);
    end

    // comparator, strobed on the rising edge
    always @(posedge cmp_clk) begin
        cmp <= (vr > VCAL_V + DECISION_OFFSET_V);
    end

    // the sensor acts at once, between the VF steps
    always @(rsens) begin
        update_outputs();
    end

    // Out of regulation MCS is a closed switch, so the sensor and RFB share the 5 V rail.
    task automatic update_outputs();
        real regulated;
        real dropout;
        regulated = (drop - OFFSET_V) * GAIN / RREF_OHM;
        if (regulated < 0.0) regulated = 0.0;
        dropout = VDD_V / (RREF_OHM / GAIN + rsens);
        i_out = (regulated < dropout) ? regulated : dropout;
        vr    = i_out * rsens;

        // monitor, continuous
        monitor_open  = (VDD_V - regulated * (RREF_OHM / GAIN + rsens) < OPEN_VSD_V);
        monitor_short = (vr < SHORT_THRESHOLD_V);
    endtask

endmodule
