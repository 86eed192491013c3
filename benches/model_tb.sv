// ---------------------------------------------------------------------------
// model_tb.sv  trip ramp of the real-number model
// ---------------------------------------------------------------------------

// The supply follows the trip bench's ramp, so the model's falling trip
// is compared with the transistors' at the same rate. The model command
// sets every parameter of the model with -P.

`timescale 1ns / 1ps

module model_tb;

    parameter real Vref        = 0.600;
    parameter real RatioHigh   = 35.0 / 63.0;
    parameter real RatioLow    = 34.0 / 63.0;
    parameter real OffsetFall  = 0.0;
    parameter real OffsetRise  = 0.0;
    parameter real DetectDelay = 410.0;
    parameter real WakeTime    = 750.0;
    parameter real VddWork     = 0.70;

    // trip bench ramp (V, ns, V/ns)
    localparam real Rate     = 0.3e-6;
    localparam real RateOut  = 1.0e-6;
    localparam real Peak     = 1.16;
    localparam real FallTop  = 1.098;
    localparam real FallEnd  = 1.062;
    localparam real Floor    = 1.045;
    localparam real RiseLow  = 1.096;
    localparam real RiseEnd  = 1.132;
    localparam real Ceiling  = 1.155;
    localparam real TimeUp   = 10e3;
    localparam real Settle   = 20e3;
    localparam real FallAt   = Settle + 4e3;
    localparam real LowAt    = FallAt + (FallTop - FallEnd) / Rate;
    localparam real FloorAt  = LowAt + (FallEnd - Floor) / RateOut;
    localparam real RiseAt   = FloorAt + 4e3;
    localparam real TopAt    = RiseAt + (RiseEnd - RiseLow) / Rate;
    localparam real EndAt    = TopAt + (Ceiling - RiseEnd) / RateOut;
    localparam real Step     = 10.0;

    real  vdd;
    real  vref;
    logic pd;
    logic clk;
    logic pgood;
    real  fall_v;
    real  rise_v;

    tolrail_model #(
        .RatioHigh   (RatioHigh),
        .RatioLow    (RatioLow),
        .OffsetFall  (OffsetFall),
        .OffsetRise  (OffsetRise),
        .DetectDelay (DetectDelay),
        .WakeTime    (WakeTime),
        .VddWork     (VddWork)
    ) dut (
        .VDD   (vdd),
        .VREF  (vref),
        .PD    (pd),
        .CLK   (clk),
        .PGOOD (pgood)
    );

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    // Piecewise-linear supply, as the trip bench's PWL source
    function automatic real supply(input real t);
        if (t < TimeUp)  return Peak * t / TimeUp;
        if (t < Settle)  return Peak;
        if (t < FallAt)  return Peak + (FallTop - Peak) * (t - Settle) / (FallAt - Settle);
        if (t < LowAt)   return FallTop - Rate * (t - FallAt);
        if (t < FloorAt) return FallEnd - RateOut * (t - LowAt);
        if (t < RiseAt)  return Floor + (RiseLow - Floor) * (t - FloorAt) / (RiseAt - FloorAt);
        if (t < TopAt)   return RiseLow + Rate * (t - RiseAt);
        return RiseEnd + RateOut * (t - TopAt);
    endfunction

    initial clk = 1'b0;
    always #250 clk = ~clk;

    initial begin
        pd     = 1'b0;
        vref   = Vref;
        vdd    = 0.0;
        fall_v = -1.0;
        rise_v = -1.0;
        while ($realtime < EndAt) begin
            #(Step);
            vdd = supply($realtime);
        end
        if (fall_v < 0.0 || rise_v < 0.0) begin
            $display("error: model_tb: the model did not trip on both ramps");
            $fatal(1);
        end
        $display("fall_v = %.6f", fall_v);
        $display("rise_v = %.6f", rise_v);
        $finish;
    end

    // -----------------------------------------------------------------------
    // Trips
    // -----------------------------------------------------------------------

    // The trip bench holds DONE high, so its PGOOD follows the comparator.
    // The falling trip is PGOOD's fall and the rising trip the comparator's
    // rise, ahead of the blanking.
    always @(negedge pgood)
        if ($realtime > Settle && $realtime < FloorAt && fall_v < 0.0)
            fall_v = vdd;

    always @(posedge dut.comp)
        if ($realtime > FloorAt && rise_v < 0.0)
            rise_v = vdd;

endmodule
