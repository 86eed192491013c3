// ---------------------------------------------------------------------------
// model_tb.sv  trip ramp of the real-number model
// ---------------------------------------------------------------------------

// The supply replays the trip bench's VDD from RampFile (time in ns and
// VDD in V, one sample a line), so the model's falling trip is compared
// with the transistors' on the same ramp. The model command writes that
// file from the trip bench's table and sets every parameter with -P.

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

    // ramp samples, and the times after which each trip is taken (ns)
    parameter string RampFile = "";
    parameter real   FallFrom = 0.0;
    parameter real   RiseFrom = 0.0;

    localparam real Step = 10.0;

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

    initial clk = 1'b0;
    always #250 clk = ~clk;

    // Linear between samples, as ngspice's PWL source between its corners
    initial begin
        integer ramp;
        real    t0, v0, t1, v1;
        pd     = 1'b0;
        vref   = Vref;
        vdd    = 0.0;
        fall_v = -1.0;
        rise_v = -1.0;
        ramp = $fopen(RampFile, "r");
        if (ramp == 0) begin
            $display("error: model_tb: cannot read the ramp file '%s'", RampFile);
            $fatal(1);
        end
        t0 = 0.0;
        v0 = 0.0;
        while ($fscanf(ramp, "%f %f\n", t1, v1) == 2) begin
            if (t1 > t0) begin
                while ($realtime + Step <= t1) begin
                    #(Step);
                    vdd = v0 + (v1 - v0) * ($realtime - t0) / (t1 - t0);
                end
                #(t1 - $realtime);
            end
            vdd = v1;
            t0  = t1;
            v0  = v1;
        end
        $fclose(ramp);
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
        if ($realtime > FallFrom && $realtime < RiseFrom && fall_v < 0.0)
            fall_v = vdd;

    always @(posedge dut.comp)
        if ($realtime > RiseFrom && rise_v < 0.0)
            rise_v = vdd;

endmodule
