// Behavioural delay chain and phase detector

`timescale 1ps / 1ps

module chain_detector #(
    parameter int STEP_PS = 1000,
    parameter int GAP_PS = 16000,
    parameter real GAIN = 0.5
) (
    input  logic       a_in,
    input  logic       a_ref,
    input  logic [3:0] trim,
    input  logic       cp_en,
    input  logic       hold,
    input  int         target,
    output logic       early,
    output real        error_ps
);

    real servo_ps;
    realtime tap_time;
    logic ref_seen, pump_on;

    // Delay of the chain through tap, in ps
    // Half a step over the target keeps the target code the highest one that is not early.
    function automatic real chain_delay();
        return GAP_PS + (target + 0.5 - real'(trim)) * STEP_PS + servo_ps;
    endfunction

    initial begin
        early = 1'b0;
        error_ps = 0.0;
        servo_ps = 0.0;
        tap_time = 1.0e12;
        ref_seen = 1'b0;
        pump_on = 1'b0;
    end

    // Close the pair and clear the detector
    // A complete pair moves the servo only if the pump was on when ref arrived. The rising edge of
    // a_in also overtakes a falling edge still in the chain, which then never reaches tap.
    always @(posedge a_in) begin
        if (ref_seen && tap_time <= $realtime && pump_on)
            servo_ps = servo_ps - GAIN * error_ps;
        tap_time = 1.0e12;
        ref_seen = 1'b0;
    end

    // Launch the falling edge down the chain
    always @(negedge a_in)
        tap_time = $realtime + chain_delay();

    // Latch early on the reference edge
    always @(posedge a_ref) begin
        early <= (tap_time <= $realtime);
        error_ps = tap_time - $realtime;
        ref_seen = 1'b1;
        pump_on = cp_en === 1'b1 && hold === 1'b0;
    end

    // Precharge vctrl while hold is high
    always @(hold)
        if (hold !== 1'b0)
            servo_ps = 0.0;

endmodule
