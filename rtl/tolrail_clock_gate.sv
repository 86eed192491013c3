// ---------------------------------------------------------------------------
// tolrail_clock_gate.sv  integrated clock gate of the blanking counter
// ---------------------------------------------------------------------------

// Synthesis defines SYNTHESIS and gets the kit cell. Simulation gets the
// equivalent latch and AND, so both views share one module name.

module tolrail_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

`ifdef SYNTHESIS

    sg13g2_lgcp_1 gate_cell (
        .GCLK (gclk),
        .CLK  (clk),
        .GATE (enable)
    );

`else

    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched = enable;

    assign gclk = clk & enable_latched;

`endif

endmodule
