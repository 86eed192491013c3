// ---------------------------------------------------------------------------
// tolrail_model.sv  real-number model of the rail monitor macro
// ---------------------------------------------------------------------------

// The defaults are the design values at typical. The model bench overrides
// every parameter with the figures of block runs at its corner.

`timescale 1ns / 1ps

module tolrail_model #(
    parameter real RatioHigh   = 35.0 / 63.0,  // upper tap over VDD, PGOOD high
    parameter real RatioLow    = 34.0 / 63.0,  // lower tap over VDD, PGOOD low
    parameter real OffsetFall  = 0.0,          // tap less VREF at the falling trip (V)
    parameter real OffsetRise  = 0.0,          // tap less VREF at the rising trip (V)
    parameter real DetectDelay = 410.0,        // tap below VREF to COMP low (ns)
    parameter real WakeTime    = 750.0,        // PD low to a settled comparator (ns)
    parameter real VddWork     = 0.70          // lowest VDD that holds the bias (V)
) (
    input  real  VDD,
    input  real  VREF,
    input  logic PD,
    input  logic CLK,
    output logic PGOOD
);

    real  tap;
    real  offset;
    logic above;
    logic powered;
    logic awake;
    logic comp_delayed;
    logic comp;
    logic done;

    // -----------------------------------------------------------------------
    // Divider and comparator
    // -----------------------------------------------------------------------

    // PGOOD selects the tap, which gives the hysteresis. The thresholds at
    // VDD are (VREF + OffsetFall) / RatioHigh and (VREF + OffsetRise) / RatioLow.
    assign tap    = (PGOOD ? RatioHigh : RatioLow) * VDD;
    assign offset = PGOOD ? OffsetFall : OffsetRise;
    assign above  = tap - VREF > offset;

    // Inertial delay, so a dip shorter than the detection delay is lost as it
    // is in the open-loop comparator
    assign #(DetectDelay) comp_delayed = above;

    // -----------------------------------------------------------------------
    // Bias and wake-up
    // -----------------------------------------------------------------------

    // The comparator reads low in power-down, below the working supply and
    // until the bias and sink filter have settled after either ends.
    always_comb powered = !PD && VDD >= VddWork;

    assign #(WakeTime, 0.0) awake = powered;

    always_comb comp = awake & comp_delayed;

    // -----------------------------------------------------------------------
    // Blanking and output
    // -----------------------------------------------------------------------

    tolrail_logic blanking (
        .clk  (CLK),
        .pd   (PD),
        .comp (comp),
        .done (done)
    );

    // Always-on gate
    always_comb PGOOD = comp & ~PD & done;

endmodule
